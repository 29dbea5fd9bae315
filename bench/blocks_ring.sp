block bench, ring periods at stepped settings
* ----------------------------------------------------------------------------
* blocks_ring.sp  Ring periods for the model fit
* ----------------------------------------------------------------------------

.include corner.spi

* supply, step and stop time, set by blocks.py
.param supply=0.7
.param tstep=3.300e-12
.param tstop=2.0000e-08

vdd vdd 0 {supply}

* coarse lines of the five nodes, written by blocks.py: 20 ps edges through
* 500 ohm onto the switch gates, or active low through 200 ohm into one bank
* driver a node as clockgen has them
.include coarse.spi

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

xr c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc vdd 0 ring

* loads: prescaler and the spine's first two stages
xpre osc j1 j0 div4 vdd 0 prescaler
* j outputs: a synchroniser transmission gate and the master node of its
* flop each, about 0.3 fF beside the wire in the prescaler. Bare, the
* three-fin j edges stalled Newton at 2.9 ps steps at ff.
Cj1 j1 0 {0.3f*cap_scale}
Cj0 j0 0 {0.3f*cap_scale}
* clock gates on div4, 27 fins of graycnt and shadow
Cd4 div4 0 {1.5f*cap_scale}
Nns1 s1 osc 0 0 nmos_rvt l=20n nfin=4
Nps1 s1 osc vdd vdd pmos_rvt l=20n nfin=8
Nns2 s2 s1 0 0 nmos_rvt l=20n nfin=6
Nps2 s2 s1 vdd vdd pmos_rvt l=20n nfin=14
Cws1 s1 0 {wire_ff*1f*cap_scale}
* gate of the spine's third stage, 52 fins
Cs3 s2 0 {2.9f*cap_scale}

.ic v(xr.n0)=0 v(xr.n1)={supply}
.save v(osc)
.option klu method=trap
.tran {tstep} {tstop} uic

.control
set run = ring_fit
run
wrdata {$run}.txt v(osc)
echo DONE
.endc
.end
