ring and spine at one code
* ----------------------------------------------------------------------------
* tune_ring.sp  Ring, spine, leaves and prescaler at one code
* ----------------------------------------------------------------------------

.include corner.spi

* stop time
.param tstop=5.0000e-09

* fine unit levels, vdd for a closed unit and 0 for an open one
.param fine0={vdd}
.param fine1={vdd}
.param fine2={vdd}
.param fine3={vdd}
.param fine4={vdd}
.param fine5={vdd}
.param fine6={vdd}
.param fine7={vdd}
.param fine8={vdd}
.param fine9={vdd}
.param fine10={vdd}
.param fine11={vdd}
.param fine12={vdd}
.param fine13={vdd}
.param fine14={vdd}
.param fine15={vdd}
.param fine16=0
.param fine17=0
.param fine18=0
.param fine19=0
.param fine20=0
.param fine21=0
.param fine22=0
.param fine23=0
.param fine24=0
.param fine25=0
.param fine26=0
.param fine27=0
.param fine28=0
.param fine29=0
.param fine30=0

* ring and spine supply, steady or with a droop
.include supply.spi

* code lines from a quiet supply, with their wire
vdd vdd 0 {vdd}

* coarse code of every node (nets c0_7..c4_0) held by sources, or the bank
* drivers of clockgen
.include coarse.spi

* fine code
vf0 fs0 0 {fine0}
rf0 fs0 f0 1k
cwf0 f0 0 {wire_ff*1f*cap_scale}
vf1 fs1 0 {fine1}
rf1 fs1 f1 1k
cwf1 f1 0 {wire_ff*1f*cap_scale}
vf2 fs2 0 {fine2}
rf2 fs2 f2 1k
cwf2 f2 0 {wire_ff*1f*cap_scale}
vf3 fs3 0 {fine3}
rf3 fs3 f3 1k
cwf3 f3 0 {wire_ff*1f*cap_scale}
vf4 fs4 0 {fine4}
rf4 fs4 f4 1k
cwf4 f4 0 {wire_ff*1f*cap_scale}
vf5 fs5 0 {fine5}
rf5 fs5 f5 1k
cwf5 f5 0 {wire_ff*1f*cap_scale}
vf6 fs6 0 {fine6}
rf6 fs6 f6 1k
cwf6 f6 0 {wire_ff*1f*cap_scale}
vf7 fs7 0 {fine7}
rf7 fs7 f7 1k
cwf7 f7 0 {wire_ff*1f*cap_scale}
vf8 fs8 0 {fine8}
rf8 fs8 f8 1k
cwf8 f8 0 {wire_ff*1f*cap_scale}
vf9 fs9 0 {fine9}
rf9 fs9 f9 1k
cwf9 f9 0 {wire_ff*1f*cap_scale}
vf10 fs10 0 {fine10}
rf10 fs10 f10 1k
cwf10 f10 0 {wire_ff*1f*cap_scale}
vf11 fs11 0 {fine11}
rf11 fs11 f11 1k
cwf11 f11 0 {wire_ff*1f*cap_scale}
vf12 fs12 0 {fine12}
rf12 fs12 f12 1k
cwf12 f12 0 {wire_ff*1f*cap_scale}
vf13 fs13 0 {fine13}
rf13 fs13 f13 1k
cwf13 f13 0 {wire_ff*1f*cap_scale}
vf14 fs14 0 {fine14}
rf14 fs14 f14 1k
cwf14 f14 0 {wire_ff*1f*cap_scale}
vf15 fs15 0 {fine15}
rf15 fs15 f15 1k
cwf15 f15 0 {wire_ff*1f*cap_scale}
vf16 fs16 0 {fine16}
rf16 fs16 f16 1k
cwf16 f16 0 {wire_ff*1f*cap_scale}
vf17 fs17 0 {fine17}
rf17 fs17 f17 1k
cwf17 f17 0 {wire_ff*1f*cap_scale}
vf18 fs18 0 {fine18}
rf18 fs18 f18 1k
cwf18 f18 0 {wire_ff*1f*cap_scale}
vf19 fs19 0 {fine19}
rf19 fs19 f19 1k
cwf19 f19 0 {wire_ff*1f*cap_scale}
vf20 fs20 0 {fine20}
rf20 fs20 f20 1k
cwf20 f20 0 {wire_ff*1f*cap_scale}
vf21 fs21 0 {fine21}
rf21 fs21 f21 1k
cwf21 f21 0 {wire_ff*1f*cap_scale}
vf22 fs22 0 {fine22}
rf22 fs22 f22 1k
cwf22 f22 0 {wire_ff*1f*cap_scale}
vf23 fs23 0 {fine23}
rf23 fs23 f23 1k
cwf23 f23 0 {wire_ff*1f*cap_scale}
vf24 fs24 0 {fine24}
rf24 fs24 f24 1k
cwf24 f24 0 {wire_ff*1f*cap_scale}
vf25 fs25 0 {fine25}
rf25 fs25 f25 1k
cwf25 f25 0 {wire_ff*1f*cap_scale}
vf26 fs26 0 {fine26}
rf26 fs26 f26 1k
cwf26 f26 0 {wire_ff*1f*cap_scale}
vf27 fs27 0 {fine27}
rf27 fs27 f27 1k
cwf27 f27 0 {wire_ff*1f*cap_scale}
vf28 fs28 0 {fine28}
rf28 fs28 f28 1k
cwf28 f28 0 {wire_ff*1f*cap_scale}
vf29 fs29 0 {fine29}
rf29 fs29 f29 1k
cwf29 f29 0 {wire_ff*1f*cap_scale}
vf30 fs30 0 {fine30}
rf30 fs30 f30 1k
cwf30 f30 0 {wire_ff*1f*cap_scale}

* ring, spine and prescaler on the supply under test
xr
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc fab 0 ring
xs osc leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0 fab 0 spine
xpre osc j1 j0 div4 fab 0 prescaler
* j outputs: a synchroniser transmission gate and the master node of its
* flop each, about 0.3 fF beside the wire in the prescaler. Bare, the
* three-fin j edges stalled Newton at 2.9 ps steps at ff.
cj1 j1 0 {0.3f*cap_scale}
cj0 j0 0 {0.3f*cap_scale}
* clock gates on div4, 27 fins of graycnt and shadow
cd4 div4 0 {1.5f*cap_scale}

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
.save v(osc) v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7) v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15) v(fab)
.option klu
.tran 3.3e-12 {tstop} uic

.control
set run = tune_ring
run
wrdata {$run}.txt v(osc) v(leaf0) v(leaf15) v(fab)
wrdata {$run}.leaves.txt v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7) v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
echo DONE
.endc
.end
