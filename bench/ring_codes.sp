ring bench over a schedule of codes
* ----------------------------------------------------------------------------
* ring_codes.sp  Ring and its loads through a schedule of codes
* ----------------------------------------------------------------------------

.include corner.spi

* step and stop time, set from the schedule
.param tstep=3.3000e-12
.param tstop=2.0000e-08

vdd vdd 0 {vdd}

* code lines of every node (sources vc0_7..vc4_0 on cs0_7..cs4_0), 20 ps
* edges through 500 ohm
.include coarse.spi
rc0_7 cs0_7 c0_7 500
cwc0_7 c0_7 0 {wire_ff*1f*cap_scale}
rc0_6 cs0_6 c0_6 500
cwc0_6 c0_6 0 {wire_ff*1f*cap_scale}
rc0_5 cs0_5 c0_5 500
cwc0_5 c0_5 0 {wire_ff*1f*cap_scale}
rc0_4 cs0_4 c0_4 500
cwc0_4 c0_4 0 {wire_ff*1f*cap_scale}
rc0_3 cs0_3 c0_3 500
cwc0_3 c0_3 0 {wire_ff*1f*cap_scale}
rc0_2 cs0_2 c0_2 500
cwc0_2 c0_2 0 {wire_ff*1f*cap_scale}
rc0_1 cs0_1 c0_1 500
cwc0_1 c0_1 0 {wire_ff*1f*cap_scale}
rc0_0 cs0_0 c0_0 500
cwc0_0 c0_0 0 {wire_ff*1f*cap_scale}
rc1_7 cs1_7 c1_7 500
cwc1_7 c1_7 0 {wire_ff*1f*cap_scale}
rc1_6 cs1_6 c1_6 500
cwc1_6 c1_6 0 {wire_ff*1f*cap_scale}
rc1_5 cs1_5 c1_5 500
cwc1_5 c1_5 0 {wire_ff*1f*cap_scale}
rc1_4 cs1_4 c1_4 500
cwc1_4 c1_4 0 {wire_ff*1f*cap_scale}
rc1_3 cs1_3 c1_3 500
cwc1_3 c1_3 0 {wire_ff*1f*cap_scale}
rc1_2 cs1_2 c1_2 500
cwc1_2 c1_2 0 {wire_ff*1f*cap_scale}
rc1_1 cs1_1 c1_1 500
cwc1_1 c1_1 0 {wire_ff*1f*cap_scale}
rc1_0 cs1_0 c1_0 500
cwc1_0 c1_0 0 {wire_ff*1f*cap_scale}
rc2_7 cs2_7 c2_7 500
cwc2_7 c2_7 0 {wire_ff*1f*cap_scale}
rc2_6 cs2_6 c2_6 500
cwc2_6 c2_6 0 {wire_ff*1f*cap_scale}
rc2_5 cs2_5 c2_5 500
cwc2_5 c2_5 0 {wire_ff*1f*cap_scale}
rc2_4 cs2_4 c2_4 500
cwc2_4 c2_4 0 {wire_ff*1f*cap_scale}
rc2_3 cs2_3 c2_3 500
cwc2_3 c2_3 0 {wire_ff*1f*cap_scale}
rc2_2 cs2_2 c2_2 500
cwc2_2 c2_2 0 {wire_ff*1f*cap_scale}
rc2_1 cs2_1 c2_1 500
cwc2_1 c2_1 0 {wire_ff*1f*cap_scale}
rc2_0 cs2_0 c2_0 500
cwc2_0 c2_0 0 {wire_ff*1f*cap_scale}
rc3_7 cs3_7 c3_7 500
cwc3_7 c3_7 0 {wire_ff*1f*cap_scale}
rc3_6 cs3_6 c3_6 500
cwc3_6 c3_6 0 {wire_ff*1f*cap_scale}
rc3_5 cs3_5 c3_5 500
cwc3_5 c3_5 0 {wire_ff*1f*cap_scale}
rc3_4 cs3_4 c3_4 500
cwc3_4 c3_4 0 {wire_ff*1f*cap_scale}
rc3_3 cs3_3 c3_3 500
cwc3_3 c3_3 0 {wire_ff*1f*cap_scale}
rc3_2 cs3_2 c3_2 500
cwc3_2 c3_2 0 {wire_ff*1f*cap_scale}
rc3_1 cs3_1 c3_1 500
cwc3_1 c3_1 0 {wire_ff*1f*cap_scale}
rc3_0 cs3_0 c3_0 500
cwc3_0 c3_0 0 {wire_ff*1f*cap_scale}
rc4_7 cs4_7 c4_7 500
cwc4_7 c4_7 0 {wire_ff*1f*cap_scale}
rc4_6 cs4_6 c4_6 500
cwc4_6 c4_6 0 {wire_ff*1f*cap_scale}
rc4_5 cs4_5 c4_5 500
cwc4_5 c4_5 0 {wire_ff*1f*cap_scale}
rc4_4 cs4_4 c4_4 500
cwc4_4 c4_4 0 {wire_ff*1f*cap_scale}
rc4_3 cs4_3 c4_3 500
cwc4_3 c4_3 0 {wire_ff*1f*cap_scale}
rc4_2 cs4_2 c4_2 500
cwc4_2 c4_2 0 {wire_ff*1f*cap_scale}
rc4_1 cs4_1 c4_1 500
cwc4_1 c4_1 0 {wire_ff*1f*cap_scale}
rc4_0 cs4_0 c4_0 500
cwc4_0 c4_0 0 {wire_ff*1f*cap_scale}

* one line drives every fine unit
.include fine.spi
rf0 fs f0 1k
cwf0 f0 0 {wire_ff*1f*cap_scale}
rf1 fs f1 1k
cwf1 f1 0 {wire_ff*1f*cap_scale}
rf2 fs f2 1k
cwf2 f2 0 {wire_ff*1f*cap_scale}
rf3 fs f3 1k
cwf3 f3 0 {wire_ff*1f*cap_scale}
rf4 fs f4 1k
cwf4 f4 0 {wire_ff*1f*cap_scale}
rf5 fs f5 1k
cwf5 f5 0 {wire_ff*1f*cap_scale}
rf6 fs f6 1k
cwf6 f6 0 {wire_ff*1f*cap_scale}
rf7 fs f7 1k
cwf7 f7 0 {wire_ff*1f*cap_scale}
rf8 fs f8 1k
cwf8 f8 0 {wire_ff*1f*cap_scale}
rf9 fs f9 1k
cwf9 f9 0 {wire_ff*1f*cap_scale}
rf10 fs f10 1k
cwf10 f10 0 {wire_ff*1f*cap_scale}
rf11 fs f11 1k
cwf11 f11 0 {wire_ff*1f*cap_scale}
rf12 fs f12 1k
cwf12 f12 0 {wire_ff*1f*cap_scale}
rf13 fs f13 1k
cwf13 f13 0 {wire_ff*1f*cap_scale}
rf14 fs f14 1k
cwf14 f14 0 {wire_ff*1f*cap_scale}
rf15 fs f15 1k
cwf15 f15 0 {wire_ff*1f*cap_scale}
rf16 fs f16 1k
cwf16 f16 0 {wire_ff*1f*cap_scale}
rf17 fs f17 1k
cwf17 f17 0 {wire_ff*1f*cap_scale}
rf18 fs f18 1k
cwf18 f18 0 {wire_ff*1f*cap_scale}
rf19 fs f19 1k
cwf19 f19 0 {wire_ff*1f*cap_scale}
rf20 fs f20 1k
cwf20 f20 0 {wire_ff*1f*cap_scale}
rf21 fs f21 1k
cwf21 f21 0 {wire_ff*1f*cap_scale}
rf22 fs f22 1k
cwf22 f22 0 {wire_ff*1f*cap_scale}
rf23 fs f23 1k
cwf23 f23 0 {wire_ff*1f*cap_scale}
rf24 fs f24 1k
cwf24 f24 0 {wire_ff*1f*cap_scale}
rf25 fs f25 1k
cwf25 f25 0 {wire_ff*1f*cap_scale}
rf26 fs f26 1k
cwf26 f26 0 {wire_ff*1f*cap_scale}
rf27 fs f27 1k
cwf27 f27 0 {wire_ff*1f*cap_scale}
rf28 fs f28 1k
cwf28 f28 0 {wire_ff*1f*cap_scale}
rf29 fs f29 1k
cwf29 f29 0 {wire_ff*1f*cap_scale}
rf30 fs f30 1k
cwf30 f30 0 {wire_ff*1f*cap_scale}

xr
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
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

.ic v(xr.n0)=0 v(xr.n1)={vdd}
.save v(osc) v(xr.n0) v(xr.n1) v(xr.n2) v(xr.n3) v(xr.n4)
.option klu
.tran {tstep} {tstop} uic

.control
set wr_singlescale
set run = ring
run
wrdata {$run}.ring.txt v(osc) v(xr.n0) v(xr.n1) v(xr.n2) v(xr.n3) v(xr.n4)
echo DONE
.endc
.end
