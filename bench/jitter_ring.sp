jitter bench, ring, spine and leaves at fine code 16
* ----------------------------------------------------------------------------
* jitter_ring.sp  Ring, spine and leaves with charge kicks
* ----------------------------------------------------------------------------

.include corner.spi

* stop time, set by jitter.py
.param tstop=7.1667e-09

* the ring's supply through a 0 V source, so its current can be read
vfab fab 0 dc {vdd}
vring fab rvdd 0

* coarse code lines of every node (nets c0_7..c4_0) from a quiet supply,
* with their wire, set by jitter.py
.include coarse.spi

* fine code 16
vf0 fs0 0 {vdd}
rf0 fs0 f0 1k
cwf0 f0 0 {wire_ff*1f*cap_scale}
vf1 fs1 0 {vdd}
rf1 fs1 f1 1k
cwf1 f1 0 {wire_ff*1f*cap_scale}
vf2 fs2 0 {vdd}
rf2 fs2 f2 1k
cwf2 f2 0 {wire_ff*1f*cap_scale}
vf3 fs3 0 {vdd}
rf3 fs3 f3 1k
cwf3 f3 0 {wire_ff*1f*cap_scale}
vf4 fs4 0 {vdd}
rf4 fs4 f4 1k
cwf4 f4 0 {wire_ff*1f*cap_scale}
vf5 fs5 0 {vdd}
rf5 fs5 f5 1k
cwf5 f5 0 {wire_ff*1f*cap_scale}
vf6 fs6 0 {vdd}
rf6 fs6 f6 1k
cwf6 f6 0 {wire_ff*1f*cap_scale}
vf7 fs7 0 {vdd}
rf7 fs7 f7 1k
cwf7 f7 0 {wire_ff*1f*cap_scale}
vf8 fs8 0 {vdd}
rf8 fs8 f8 1k
cwf8 f8 0 {wire_ff*1f*cap_scale}
vf9 fs9 0 {vdd}
rf9 fs9 f9 1k
cwf9 f9 0 {wire_ff*1f*cap_scale}
vf10 fs10 0 {vdd}
rf10 fs10 f10 1k
cwf10 f10 0 {wire_ff*1f*cap_scale}
vf11 fs11 0 {vdd}
rf11 fs11 f11 1k
cwf11 f11 0 {wire_ff*1f*cap_scale}
vf12 fs12 0 {vdd}
rf12 fs12 f12 1k
cwf12 f12 0 {wire_ff*1f*cap_scale}
vf13 fs13 0 {vdd}
rf13 fs13 f13 1k
cwf13 f13 0 {wire_ff*1f*cap_scale}
vf14 fs14 0 {vdd}
rf14 fs14 f14 1k
cwf14 f14 0 {wire_ff*1f*cap_scale}
vf15 fs15 0 {vdd}
rf15 fs15 f15 1k
cwf15 f15 0 {wire_ff*1f*cap_scale}
vf16 fs16 0 0
rf16 fs16 f16 1k
cwf16 f16 0 {wire_ff*1f*cap_scale}
vf17 fs17 0 0
rf17 fs17 f17 1k
cwf17 f17 0 {wire_ff*1f*cap_scale}
vf18 fs18 0 0
rf18 fs18 f18 1k
cwf18 f18 0 {wire_ff*1f*cap_scale}
vf19 fs19 0 0
rf19 fs19 f19 1k
cwf19 f19 0 {wire_ff*1f*cap_scale}
vf20 fs20 0 0
rf20 fs20 f20 1k
cwf20 f20 0 {wire_ff*1f*cap_scale}
vf21 fs21 0 0
rf21 fs21 f21 1k
cwf21 f21 0 {wire_ff*1f*cap_scale}
vf22 fs22 0 0
rf22 fs22 f22 1k
cwf22 f22 0 {wire_ff*1f*cap_scale}
vf23 fs23 0 0
rf23 fs23 f23 1k
cwf23 f23 0 {wire_ff*1f*cap_scale}
vf24 fs24 0 0
rf24 fs24 f24 1k
cwf24 f24 0 {wire_ff*1f*cap_scale}
vf25 fs25 0 0
rf25 fs25 f25 1k
cwf25 f25 0 {wire_ff*1f*cap_scale}
vf26 fs26 0 0
rf26 fs26 f26 1k
cwf26 f26 0 {wire_ff*1f*cap_scale}
vf27 fs27 0 0
rf27 fs27 f27 1k
cwf27 f27 0 {wire_ff*1f*cap_scale}
vf28 fs28 0 0
rf28 fs28 f28 1k
cwf28 f28 0 {wire_ff*1f*cap_scale}
vf29 fs29 0 0
rf29 fs29 f29 1k
cwf29 f29 0 {wire_ff*1f*cap_scale}
vf30 fs30 0 0
rf30 fs30 f30 1k
cwf30 f30 0 {wire_ff*1f*cap_scale}

* ring, spine, leaves and prescaler
xr
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc rvdd 0 ring
xs osc leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0
+ fab 0 spine
xpre osc j1 j0 div4 fab 0 prescaler
* j outputs: a synchroniser transmission gate and the master node of its
* flop each, about 0.3 fF beside the wire in the prescaler. Bare, the
* three-fin j edges stalled Newton at 2.9 ps steps at ff.
cj1 j1 0 {0.3f*cap_scale}
cj0 j0 0 {0.3f*cap_scale}
* clock gates on div4, 27 fins of graycnt and shadow
cd4 div4 0 {1.5f*cap_scale}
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

* charge kicks
.include kicks.spi

.include ic.spi
.include save.spi
.option klu
* 200 steps a period at 3.0 GHz
.tran 1.650e-12 {tstop} uic

.control
set run = bias
run
set wr_singlescale
.include write.spi
echo DONE
.endc
.end
