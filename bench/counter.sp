counter bench, ring-cycle count at the ring's highest code
* ----------------------------------------------------------------------------
* counter.sp  Ring-cycle count path at the ring's top code
* ----------------------------------------------------------------------------

.include corner.spi

* reference, step and stop time, set by counter.py
.param ref_delay=1.000e-09
.param ref_period=4.000e-10
.param ref_width=1.800e-10
.param tstep=2.400e-12
.param tstop=2.000e-08

vdd vdd 0 {vdd}

* every switch open
vcode code 0 0
rc0_7 code c0_7 500
cwc0_7 c0_7 0 {wire_ff*1f*cap_scale}
rc0_6 code c0_6 500
cwc0_6 c0_6 0 {wire_ff*1f*cap_scale}
rc0_5 code c0_5 500
cwc0_5 c0_5 0 {wire_ff*1f*cap_scale}
rc0_4 code c0_4 500
cwc0_4 c0_4 0 {wire_ff*1f*cap_scale}
rc0_3 code c0_3 500
cwc0_3 c0_3 0 {wire_ff*1f*cap_scale}
rc0_2 code c0_2 500
cwc0_2 c0_2 0 {wire_ff*1f*cap_scale}
rc0_1 code c0_1 500
cwc0_1 c0_1 0 {wire_ff*1f*cap_scale}
rc0_0 code c0_0 500
cwc0_0 c0_0 0 {wire_ff*1f*cap_scale}
rc1_7 code c1_7 500
cwc1_7 c1_7 0 {wire_ff*1f*cap_scale}
rc1_6 code c1_6 500
cwc1_6 c1_6 0 {wire_ff*1f*cap_scale}
rc1_5 code c1_5 500
cwc1_5 c1_5 0 {wire_ff*1f*cap_scale}
rc1_4 code c1_4 500
cwc1_4 c1_4 0 {wire_ff*1f*cap_scale}
rc1_3 code c1_3 500
cwc1_3 c1_3 0 {wire_ff*1f*cap_scale}
rc1_2 code c1_2 500
cwc1_2 c1_2 0 {wire_ff*1f*cap_scale}
rc1_1 code c1_1 500
cwc1_1 c1_1 0 {wire_ff*1f*cap_scale}
rc1_0 code c1_0 500
cwc1_0 c1_0 0 {wire_ff*1f*cap_scale}
rc2_7 code c2_7 500
cwc2_7 c2_7 0 {wire_ff*1f*cap_scale}
rc2_6 code c2_6 500
cwc2_6 c2_6 0 {wire_ff*1f*cap_scale}
rc2_5 code c2_5 500
cwc2_5 c2_5 0 {wire_ff*1f*cap_scale}
rc2_4 code c2_4 500
cwc2_4 c2_4 0 {wire_ff*1f*cap_scale}
rc2_3 code c2_3 500
cwc2_3 c2_3 0 {wire_ff*1f*cap_scale}
rc2_2 code c2_2 500
cwc2_2 c2_2 0 {wire_ff*1f*cap_scale}
rc2_1 code c2_1 500
cwc2_1 c2_1 0 {wire_ff*1f*cap_scale}
rc2_0 code c2_0 500
cwc2_0 c2_0 0 {wire_ff*1f*cap_scale}
rc3_7 code c3_7 500
cwc3_7 c3_7 0 {wire_ff*1f*cap_scale}
rc3_6 code c3_6 500
cwc3_6 c3_6 0 {wire_ff*1f*cap_scale}
rc3_5 code c3_5 500
cwc3_5 c3_5 0 {wire_ff*1f*cap_scale}
rc3_4 code c3_4 500
cwc3_4 c3_4 0 {wire_ff*1f*cap_scale}
rc3_3 code c3_3 500
cwc3_3 c3_3 0 {wire_ff*1f*cap_scale}
rc3_2 code c3_2 500
cwc3_2 c3_2 0 {wire_ff*1f*cap_scale}
rc3_1 code c3_1 500
cwc3_1 c3_1 0 {wire_ff*1f*cap_scale}
rc3_0 code c3_0 500
cwc3_0 c3_0 0 {wire_ff*1f*cap_scale}
rc4_7 code c4_7 500
cwc4_7 c4_7 0 {wire_ff*1f*cap_scale}
rc4_6 code c4_6 500
cwc4_6 c4_6 0 {wire_ff*1f*cap_scale}
rc4_5 code c4_5 500
cwc4_5 c4_5 0 {wire_ff*1f*cap_scale}
rc4_4 code c4_4 500
cwc4_4 c4_4 0 {wire_ff*1f*cap_scale}
rc4_3 code c4_3 500
cwc4_3 c4_3 0 {wire_ff*1f*cap_scale}
rc4_2 code c4_2 500
cwc4_2 c4_2 0 {wire_ff*1f*cap_scale}
rc4_1 code c4_1 500
cwc4_1 c4_1 0 {wire_ff*1f*cap_scale}
rc4_0 code c4_0 500
cwc4_0 c4_0 0 {wire_ff*1f*cap_scale}
rf0 code f0 1k
cwf0 f0 0 {wire_ff*1f*cap_scale}
rf1 code f1 1k
cwf1 f1 0 {wire_ff*1f*cap_scale}
rf2 code f2 1k
cwf2 f2 0 {wire_ff*1f*cap_scale}
rf3 code f3 1k
cwf3 f3 0 {wire_ff*1f*cap_scale}
rf4 code f4 1k
cwf4 f4 0 {wire_ff*1f*cap_scale}
rf5 code f5 1k
cwf5 f5 0 {wire_ff*1f*cap_scale}
rf6 code f6 1k
cwf6 f6 0 {wire_ff*1f*cap_scale}
rf7 code f7 1k
cwf7 f7 0 {wire_ff*1f*cap_scale}
rf8 code f8 1k
cwf8 f8 0 {wire_ff*1f*cap_scale}
rf9 code f9 1k
cwf9 f9 0 {wire_ff*1f*cap_scale}
rf10 code f10 1k
cwf10 f10 0 {wire_ff*1f*cap_scale}
rf11 code f11 1k
cwf11 f11 0 {wire_ff*1f*cap_scale}
rf12 code f12 1k
cwf12 f12 0 {wire_ff*1f*cap_scale}
rf13 code f13 1k
cwf13 f13 0 {wire_ff*1f*cap_scale}
rf14 code f14 1k
cwf14 f14 0 {wire_ff*1f*cap_scale}
rf15 code f15 1k
cwf15 f15 0 {wire_ff*1f*cap_scale}
rf16 code f16 1k
cwf16 f16 0 {wire_ff*1f*cap_scale}
rf17 code f17 1k
cwf17 f17 0 {wire_ff*1f*cap_scale}
rf18 code f18 1k
cwf18 f18 0 {wire_ff*1f*cap_scale}
rf19 code f19 1k
cwf19 f19 0 {wire_ff*1f*cap_scale}
rf20 code f20 1k
cwf20 f20 0 {wire_ff*1f*cap_scale}
rf21 code f21 1k
cwf21 f21 0 {wire_ff*1f*cap_scale}
rf22 code f22 1k
cwf22 f22 0 {wire_ff*1f*cap_scale}
rf23 code f23 1k
cwf23 f23 0 {wire_ff*1f*cap_scale}
rf24 code f24 1k
cwf24 f24 0 {wire_ff*1f*cap_scale}
rf25 code f25 1k
cwf25 f25 0 {wire_ff*1f*cap_scale}
rf26 code f26 1k
cwf26 f26 0 {wire_ff*1f*cap_scale}
rf27 code f27 1k
cwf27 f27 0 {wire_ff*1f*cap_scale}
rf28 code f28 1k
cwf28 f28 0 {wire_ff*1f*cap_scale}
rf29 code f29 1k
cwf29 f29 0 {wire_ff*1f*cap_scale}
rf30 code f30 1k
cwf30 f30 0 {wire_ff*1f*cap_scale}

* reference through 100 ohm and 30 fF, 40 ps edges
vref refs 0 pulse(0 {vdd} {ref_delay} 40p 40p {ref_width} {ref_period})
rref refs ref_in 100
cref ref_in 0 30f

* ring and count path
xr
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc vdd 0 ring
xrx ref_in clk_ref vdd 0 refrx
xpre osc j1 j0 div4 vdd 0 prescaler
xcnt div4 g2 g1 g0 vdd 0 graycnt
xshd div4 g2 g1 g0 h2 h1 h0 vdd 0 shadow
xsync clk_ref h2 h1 h0 g2 g1 g0 j1 j0 ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 vdd 0 sync2

* spine input stage as load
Nns1 s1 osc 0 0 nmos_rvt l=20n nfin=4
Nps1 s1 osc vdd vdd pmos_rvt l=20n nfin=8
Cs2 s1 0 {0.8f*cap_scale}

* power-up state of every flop, set by counter.py
.ic v(xr.n0)=0 v(xr.n1)={vdd}
.include powerup.spi

.save v(osc) v(refs) v(clk_ref) v(div4) v(j1) v(j0) v(g2) v(g1) v(g0) v(h2) v(h1) v(h0)
+ v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0)
.option klu
.tran {tstep} {tstop} uic

.control
set wr_singlescale
set run = count0
run
wrdata {$run}.txt v(osc) v(refs) v(clk_ref) v(div4) v(j1) v(j0) v(g2) v(g1) v(g0) v(h2) v(h1) v(h0) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0)
echo DONE
.endc
.end
