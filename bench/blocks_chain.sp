block bench, delays along the count path and the spine
* ----------------------------------------------------------------------------
* blocks_chain.sp  Count path and spine delays at one setting
* ----------------------------------------------------------------------------

.include corner.spi

* reference high level and stop time, set by blocks.py
.param ref_high=0.7
.param tstop=9.6000e-09

vdd vdd 0 {vdd}

* reference through 100 ohm and 30 fF, 40 ps edges
vref refs 0 pulse(0 {ref_high} 1.000e-09 40p 40p 1.960000e-09 4.000000e-09)
rref refs ref_in 100
cref ref_in 0 30f

* coarse lines of the five nodes at the setting, through 500 ohm
.include coarse0_0.spi
rc0_0 cs0_0 c0_0 500
cwc0_0 c0_0 0 {wire_ff*1f*cap_scale}
.include coarse0_1.spi
rc0_1 cs0_1 c0_1 500
cwc0_1 c0_1 0 {wire_ff*1f*cap_scale}
.include coarse0_2.spi
rc0_2 cs0_2 c0_2 500
cwc0_2 c0_2 0 {wire_ff*1f*cap_scale}
.include coarse0_3.spi
rc0_3 cs0_3 c0_3 500
cwc0_3 c0_3 0 {wire_ff*1f*cap_scale}
.include coarse0_4.spi
rc0_4 cs0_4 c0_4 500
cwc0_4 c0_4 0 {wire_ff*1f*cap_scale}
.include coarse0_5.spi
rc0_5 cs0_5 c0_5 500
cwc0_5 c0_5 0 {wire_ff*1f*cap_scale}
.include coarse0_6.spi
rc0_6 cs0_6 c0_6 500
cwc0_6 c0_6 0 {wire_ff*1f*cap_scale}
.include coarse0_7.spi
rc0_7 cs0_7 c0_7 500
cwc0_7 c0_7 0 {wire_ff*1f*cap_scale}
.include coarse1_0.spi
rc1_0 cs1_0 c1_0 500
cwc1_0 c1_0 0 {wire_ff*1f*cap_scale}
.include coarse1_1.spi
rc1_1 cs1_1 c1_1 500
cwc1_1 c1_1 0 {wire_ff*1f*cap_scale}
.include coarse1_2.spi
rc1_2 cs1_2 c1_2 500
cwc1_2 c1_2 0 {wire_ff*1f*cap_scale}
.include coarse1_3.spi
rc1_3 cs1_3 c1_3 500
cwc1_3 c1_3 0 {wire_ff*1f*cap_scale}
.include coarse1_4.spi
rc1_4 cs1_4 c1_4 500
cwc1_4 c1_4 0 {wire_ff*1f*cap_scale}
.include coarse1_5.spi
rc1_5 cs1_5 c1_5 500
cwc1_5 c1_5 0 {wire_ff*1f*cap_scale}
.include coarse1_6.spi
rc1_6 cs1_6 c1_6 500
cwc1_6 c1_6 0 {wire_ff*1f*cap_scale}
.include coarse1_7.spi
rc1_7 cs1_7 c1_7 500
cwc1_7 c1_7 0 {wire_ff*1f*cap_scale}
.include coarse2_0.spi
rc2_0 cs2_0 c2_0 500
cwc2_0 c2_0 0 {wire_ff*1f*cap_scale}
.include coarse2_1.spi
rc2_1 cs2_1 c2_1 500
cwc2_1 c2_1 0 {wire_ff*1f*cap_scale}
.include coarse2_2.spi
rc2_2 cs2_2 c2_2 500
cwc2_2 c2_2 0 {wire_ff*1f*cap_scale}
.include coarse2_3.spi
rc2_3 cs2_3 c2_3 500
cwc2_3 c2_3 0 {wire_ff*1f*cap_scale}
.include coarse2_4.spi
rc2_4 cs2_4 c2_4 500
cwc2_4 c2_4 0 {wire_ff*1f*cap_scale}
.include coarse2_5.spi
rc2_5 cs2_5 c2_5 500
cwc2_5 c2_5 0 {wire_ff*1f*cap_scale}
.include coarse2_6.spi
rc2_6 cs2_6 c2_6 500
cwc2_6 c2_6 0 {wire_ff*1f*cap_scale}
.include coarse2_7.spi
rc2_7 cs2_7 c2_7 500
cwc2_7 c2_7 0 {wire_ff*1f*cap_scale}
.include coarse3_0.spi
rc3_0 cs3_0 c3_0 500
cwc3_0 c3_0 0 {wire_ff*1f*cap_scale}
.include coarse3_1.spi
rc3_1 cs3_1 c3_1 500
cwc3_1 c3_1 0 {wire_ff*1f*cap_scale}
.include coarse3_2.spi
rc3_2 cs3_2 c3_2 500
cwc3_2 c3_2 0 {wire_ff*1f*cap_scale}
.include coarse3_3.spi
rc3_3 cs3_3 c3_3 500
cwc3_3 c3_3 0 {wire_ff*1f*cap_scale}
.include coarse3_4.spi
rc3_4 cs3_4 c3_4 500
cwc3_4 c3_4 0 {wire_ff*1f*cap_scale}
.include coarse3_5.spi
rc3_5 cs3_5 c3_5 500
cwc3_5 c3_5 0 {wire_ff*1f*cap_scale}
.include coarse3_6.spi
rc3_6 cs3_6 c3_6 500
cwc3_6 c3_6 0 {wire_ff*1f*cap_scale}
.include coarse3_7.spi
rc3_7 cs3_7 c3_7 500
cwc3_7 c3_7 0 {wire_ff*1f*cap_scale}
.include coarse4_0.spi
rc4_0 cs4_0 c4_0 500
cwc4_0 c4_0 0 {wire_ff*1f*cap_scale}
.include coarse4_1.spi
rc4_1 cs4_1 c4_1 500
cwc4_1 c4_1 0 {wire_ff*1f*cap_scale}
.include coarse4_2.spi
rc4_2 cs4_2 c4_2 500
cwc4_2 c4_2 0 {wire_ff*1f*cap_scale}
.include coarse4_3.spi
rc4_3 cs4_3 c4_3 500
cwc4_3 c4_3 0 {wire_ff*1f*cap_scale}
.include coarse4_4.spi
rc4_4 cs4_4 c4_4 500
cwc4_4 c4_4 0 {wire_ff*1f*cap_scale}
.include coarse4_5.spi
rc4_5 cs4_5 c4_5 500
cwc4_5 c4_5 0 {wire_ff*1f*cap_scale}
.include coarse4_6.spi
rc4_6 cs4_6 c4_6 500
cwc4_6 c4_6 0 {wire_ff*1f*cap_scale}
.include coarse4_7.spi
rc4_7 cs4_7 c4_7 500
cwc4_7 c4_7 0 {wire_ff*1f*cap_scale}

* fine lines, one a unit
.include fine0.spi
rf0 fs0 f0 1k
cwf0 f0 0 {wire_ff*1f*cap_scale}
.include fine1.spi
rf1 fs1 f1 1k
cwf1 f1 0 {wire_ff*1f*cap_scale}
.include fine2.spi
rf2 fs2 f2 1k
cwf2 f2 0 {wire_ff*1f*cap_scale}
.include fine3.spi
rf3 fs3 f3 1k
cwf3 f3 0 {wire_ff*1f*cap_scale}
.include fine4.spi
rf4 fs4 f4 1k
cwf4 f4 0 {wire_ff*1f*cap_scale}
.include fine5.spi
rf5 fs5 f5 1k
cwf5 f5 0 {wire_ff*1f*cap_scale}
.include fine6.spi
rf6 fs6 f6 1k
cwf6 f6 0 {wire_ff*1f*cap_scale}
.include fine7.spi
rf7 fs7 f7 1k
cwf7 f7 0 {wire_ff*1f*cap_scale}
.include fine8.spi
rf8 fs8 f8 1k
cwf8 f8 0 {wire_ff*1f*cap_scale}
.include fine9.spi
rf9 fs9 f9 1k
cwf9 f9 0 {wire_ff*1f*cap_scale}
.include fine10.spi
rf10 fs10 f10 1k
cwf10 f10 0 {wire_ff*1f*cap_scale}
.include fine11.spi
rf11 fs11 f11 1k
cwf11 f11 0 {wire_ff*1f*cap_scale}
.include fine12.spi
rf12 fs12 f12 1k
cwf12 f12 0 {wire_ff*1f*cap_scale}
.include fine13.spi
rf13 fs13 f13 1k
cwf13 f13 0 {wire_ff*1f*cap_scale}
.include fine14.spi
rf14 fs14 f14 1k
cwf14 f14 0 {wire_ff*1f*cap_scale}
.include fine15.spi
rf15 fs15 f15 1k
cwf15 f15 0 {wire_ff*1f*cap_scale}
.include fine16.spi
rf16 fs16 f16 1k
cwf16 f16 0 {wire_ff*1f*cap_scale}
.include fine17.spi
rf17 fs17 f17 1k
cwf17 f17 0 {wire_ff*1f*cap_scale}
.include fine18.spi
rf18 fs18 f18 1k
cwf18 f18 0 {wire_ff*1f*cap_scale}
.include fine19.spi
rf19 fs19 f19 1k
cwf19 f19 0 {wire_ff*1f*cap_scale}
.include fine20.spi
rf20 fs20 f20 1k
cwf20 f20 0 {wire_ff*1f*cap_scale}
.include fine21.spi
rf21 fs21 f21 1k
cwf21 f21 0 {wire_ff*1f*cap_scale}
.include fine22.spi
rf22 fs22 f22 1k
cwf22 f22 0 {wire_ff*1f*cap_scale}
.include fine23.spi
rf23 fs23 f23 1k
cwf23 f23 0 {wire_ff*1f*cap_scale}
.include fine24.spi
rf24 fs24 f24 1k
cwf24 f24 0 {wire_ff*1f*cap_scale}
.include fine25.spi
rf25 fs25 f25 1k
cwf25 f25 0 {wire_ff*1f*cap_scale}
.include fine26.spi
rf26 fs26 f26 1k
cwf26 f26 0 {wire_ff*1f*cap_scale}
.include fine27.spi
rf27 fs27 f27 1k
cwf27 f27 0 {wire_ff*1f*cap_scale}
.include fine28.spi
rf28 fs28 f28 1k
cwf28 f28 0 {wire_ff*1f*cap_scale}
.include fine29.spi
rf29 fs29 f29 1k
cwf29 f29 0 {wire_ff*1f*cap_scale}
.include fine30.spi
rf30 fs30 f30 1k
cwf30 f30 0 {wire_ff*1f*cap_scale}

xrx ref_in clk_ref vdd 0 refrx
xr c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc vdd 0 ring
xs osc leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0
+ vdd 0 spine
xpre osc j1 j0 div4 vdd 0 prescaler
xcnt div4 g2 g1 g0 vdd 0 graycnt
xshd div4 g2 g1 g0 h2 h1 h0 vdd 0 shadow
xsync clk_ref h2 h1 h0 g2 g1 g0 j1 j0 ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 vdd 0 sync2

* leaf loads
cl0 leaf0 0 {leaf_ff*1f*cap_scale}
cl1 leaf1 0 {leaf_ff*1f*cap_scale}
cl2 leaf2 0 {leaf_ff*1f*cap_scale}
cl3 leaf3 0 {leaf_ff*1f*cap_scale}
cl4 leaf4 0 {leaf_ff*1f*cap_scale}
cl5 leaf5 0 {leaf_ff*1f*cap_scale}
cl6 leaf6 0 {leaf_ff*1f*cap_scale}
cl7 leaf7 0 {leaf_ff*1f*cap_scale}
cl8 leaf8 0 {leaf_ff*1f*cap_scale}
cl9 leaf9 0 {leaf_ff*1f*cap_scale}
cl10 leaf10 0 {leaf_ff*1f*cap_scale}
cl11 leaf11 0 {leaf_ff*1f*cap_scale}
cl12 leaf12 0 {leaf_ff*1f*cap_scale}
cl13 leaf13 0 {leaf_ff*1f*cap_scale}
cl14 leaf14 0 {leaf_ff*1f*cap_scale}
cl15 leaf15 0 {leaf_ff*1f*cap_scale}

.ic v(xr.n0)=0 v(xr.n1)={vdd}
.save v(refs) v(clk_ref) v(osc) v(div4) v(j1) v(j0) v(g2) v(g1) v(g0) v(h2) v(h1) v(h0)
+ v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) v(leaf0)
.option klu method=trap
.tran 3.300e-12 {tstop} uic

.control
set wr_singlescale
set run = chain
run
wrdata {$run}.txt v(refs) v(clk_ref) v(osc) v(div4) v(j1) v(j0) v(g2) v(g1) v(g0) v(h2) v(h1) v(h0) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) v(leaf0)
echo DONE
.endc
.end
