* ----------------------------------------------------------------------------
* ring.sp  Five-stage ring with coarse and fine banks
* ----------------------------------------------------------------------------
* Every node carries one coarse cell per bit, each node on its own 8-bit
* code, so the five node codes can be staggered by one. The fine bank sits on
* node 0 alone, where a unit moves the period a fifth as much as on every node.

.subckt ring
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15
+ f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc vdd vss

* lsb      effective coarse step on each node, 255 of them give the 5x
*          closed-to-open ratio over the fixed node load
* fine_u   31 units on node 0 span 2.0 all-node steps, about 7.5 steps
*          of the staggered code
.param lsb    = 0.2f
.param fine_u = {2.0*5*lsb/31}

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* 8 n-fins against 10 p-fins balance rise and fall. The stage is wider than
* the range needs, and a fixed gate load takes up the rest, because a larger
* node charge lowers thermal jitter at little power.
* Each stage is built from two-fin instances with their own threshold
* offsets, which average as the fins of one wide device do and halve the tap
* duty spread of single devices. One-fin instances would lower it only from
* 0.38% to 0.31% rms at typical, for 40% more ring simulation time.

* stage 0, n0 to n1
Nn0_0 n1 n0 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn0_1 n1 n0 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn0_2 n1 n0 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn0_3 n1 n0 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np0_0 n1 n0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np0_1 n1 n0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np0_2 n1 n0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np0_3 n1 n0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np0_4 n1 n0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* stage 1, n1 to n2
Nn1_0 n2 n1 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_1 n2 n1 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_2 n2 n1 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_3 n2 n1 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_0 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_1 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_2 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_3 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_4 n2 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* stage 2, n2 to n3
Nn2_0 n3 n2 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_1 n3 n2 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_2 n3 n2 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_3 n3 n2 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_0 n3 n2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_1 n3 n2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_2 n3 n2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_3 n3 n2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_4 n3 n2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* stage 3, n3 to n4
Nn3_0 n4 n3 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_1 n4 n3 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_2 n4 n3 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_3 n4 n3 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_0 n4 n3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_1 n4 n3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_2 n4 n3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_3 n4 n3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_4 n4 n3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* stage 4, n4 to n0
Nn4_0 n0 n4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn4_1 n0 n4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn4_2 n0 n4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn4_3 n0 n4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4_0 n0 n4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4_1 n0 n4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4_2 n0 n4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4_3 n0 n4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np4_4 n0 n4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,vt_sigma,1)}

* node wire and fixed load
* The fixed load is the gates of n and p devices with their channels on
* the rails, in place of a capacitor. Gate charge rises at the fast corner and
* falls at the slow one, while the bank and wires follow the capacitor
* spread the other way, so the load narrows the spread of the top frequency.
* That keeps the fast corner under the count's 31 edges a reference cycle
* (7.75 GHz) while the slow corner with doubled wires still reaches 3 GHz.
* Equal n and p fins hold the load near constant over the swing, and 29 of
* each put fmax near 7.5 GHz at the fast corner. Node 0 gets none, because
* its open fine units and the 12-fin tap buffer load it in their place.
Nl1n vss n1 vss vss nmos_rvt l=20n nfin=29
Nl1p vdd n1 vdd vdd pmos_rvt l=20n nfin=29
Nl2n vss n2 vss vss nmos_rvt l=20n nfin=29
Nl2p vdd n2 vdd vdd pmos_rvt l=20n nfin=29
Nl3n vss n3 vss vss nmos_rvt l=20n nfin=29
Nl3p vdd n3 vdd vdd pmos_rvt l=20n nfin=29
Nl4n vss n4 vss vss nmos_rvt l=20n nfin=29
Nl4p vdd n4 vdd vdd pmos_rvt l=20n nfin=29
Cw0 n0 vss {wire_ff*1f*cap_scale}
Cw1 n1 vss {wire_ff*1f*cap_scale}
Cw2 n2 vss {wire_ff*1f*cap_scale}
Cw3 n3 vss {wire_ff*1f*cap_scale}
Cw4 n4 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Tap buffer
* ----------------------------------------------------------------------------
* drives the prescaler and spine inputs. The slow ring edge at its input
* turns each offset here into a shift of every leaf's duty, so the buffer is
* built of six one-fin instances a side, whose offsets average, rather than
* sized for its load.
Nnt_0 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnt_1 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnt_2 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnt_3 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnt_4 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnt_5 osc n0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_0 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_1 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_2 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_3 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_4 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npt_5 osc n0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwt osc vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Coarse bank, bit k: 2^k fins, 2^k LSB
* ----------------------------------------------------------------------------
* Bits 4 to 7 close only while their node is low (coarse_low). On one
* node alone their bottom plates would otherwise kick the node early when
* they close while it is high.
* node 0
Xc0_7 n0 c0_7 vdd vss coarse_low fins=128 step={128*lsb} pull=8 hold=4
Xc0_6 n0 c0_6 vdd vss coarse_low fins=64 step={64*lsb} pull=4 hold=2
Xc0_5 n0 c0_5 vdd vss coarse_low fins=32 step={32*lsb} pull=2 hold=1
Xc0_4 n0 c0_4 vdd vss coarse_low fins=16 step={16*lsb} pull=1 hold=1
Xc0_3 n0 c0_3 vdd vss cap_coarse fins=8 step={8*lsb}
Xc0_2 n0 c0_2 vdd vss cap_coarse fins=4 step={4*lsb}
Xc0_1 n0 c0_1 vdd vss cap_coarse fins=2 step={2*lsb}
Xc0_0 n0 c0_0 vdd vss cap_coarse fins=1 step={1*lsb}
* node 1
Xc1_7 n1 c1_7 vdd vss coarse_low fins=128 step={128*lsb} pull=8 hold=4
Xc1_6 n1 c1_6 vdd vss coarse_low fins=64 step={64*lsb} pull=4 hold=2
Xc1_5 n1 c1_5 vdd vss coarse_low fins=32 step={32*lsb} pull=2 hold=1
Xc1_4 n1 c1_4 vdd vss coarse_low fins=16 step={16*lsb} pull=1 hold=1
Xc1_3 n1 c1_3 vdd vss cap_coarse fins=8 step={8*lsb}
Xc1_2 n1 c1_2 vdd vss cap_coarse fins=4 step={4*lsb}
Xc1_1 n1 c1_1 vdd vss cap_coarse fins=2 step={2*lsb}
Xc1_0 n1 c1_0 vdd vss cap_coarse fins=1 step={1*lsb}
* node 2
Xc2_7 n2 c2_7 vdd vss coarse_low fins=128 step={128*lsb} pull=8 hold=4
Xc2_6 n2 c2_6 vdd vss coarse_low fins=64 step={64*lsb} pull=4 hold=2
Xc2_5 n2 c2_5 vdd vss coarse_low fins=32 step={32*lsb} pull=2 hold=1
Xc2_4 n2 c2_4 vdd vss coarse_low fins=16 step={16*lsb} pull=1 hold=1
Xc2_3 n2 c2_3 vdd vss cap_coarse fins=8 step={8*lsb}
Xc2_2 n2 c2_2 vdd vss cap_coarse fins=4 step={4*lsb}
Xc2_1 n2 c2_1 vdd vss cap_coarse fins=2 step={2*lsb}
Xc2_0 n2 c2_0 vdd vss cap_coarse fins=1 step={1*lsb}
* node 3
Xc3_7 n3 c3_7 vdd vss coarse_low fins=128 step={128*lsb} pull=8 hold=4
Xc3_6 n3 c3_6 vdd vss coarse_low fins=64 step={64*lsb} pull=4 hold=2
Xc3_5 n3 c3_5 vdd vss coarse_low fins=32 step={32*lsb} pull=2 hold=1
Xc3_4 n3 c3_4 vdd vss coarse_low fins=16 step={16*lsb} pull=1 hold=1
Xc3_3 n3 c3_3 vdd vss cap_coarse fins=8 step={8*lsb}
Xc3_2 n3 c3_2 vdd vss cap_coarse fins=4 step={4*lsb}
Xc3_1 n3 c3_1 vdd vss cap_coarse fins=2 step={2*lsb}
Xc3_0 n3 c3_0 vdd vss cap_coarse fins=1 step={1*lsb}
* node 4
Xc4_7 n4 c4_7 vdd vss coarse_low fins=128 step={128*lsb} pull=8 hold=4
Xc4_6 n4 c4_6 vdd vss coarse_low fins=64 step={64*lsb} pull=4 hold=2
Xc4_5 n4 c4_5 vdd vss coarse_low fins=32 step={32*lsb} pull=2 hold=1
Xc4_4 n4 c4_4 vdd vss coarse_low fins=16 step={16*lsb} pull=1 hold=1
Xc4_3 n4 c4_3 vdd vss cap_coarse fins=8 step={8*lsb}
Xc4_2 n4 c4_2 vdd vss cap_coarse fins=4 step={4*lsb}
Xc4_1 n4 c4_1 vdd vss cap_coarse fins=2 step={2*lsb}
Xc4_0 n4 c4_0 vdd vss cap_coarse fins=1 step={1*lsb}

* ----------------------------------------------------------------------------
* Fine bank on node 0
* ----------------------------------------------------------------------------
Xf30 n0 f30 vdd vss cap_fine step={fine_u}
Xf29 n0 f29 vdd vss cap_fine step={fine_u}
Xf28 n0 f28 vdd vss cap_fine step={fine_u}
Xf27 n0 f27 vdd vss cap_fine step={fine_u}
Xf26 n0 f26 vdd vss cap_fine step={fine_u}
Xf25 n0 f25 vdd vss cap_fine step={fine_u}
Xf24 n0 f24 vdd vss cap_fine step={fine_u}
Xf23 n0 f23 vdd vss cap_fine step={fine_u}
Xf22 n0 f22 vdd vss cap_fine step={fine_u}
Xf21 n0 f21 vdd vss cap_fine step={fine_u}
Xf20 n0 f20 vdd vss cap_fine step={fine_u}
Xf19 n0 f19 vdd vss cap_fine step={fine_u}
Xf18 n0 f18 vdd vss cap_fine step={fine_u}
Xf17 n0 f17 vdd vss cap_fine step={fine_u}
Xf16 n0 f16 vdd vss cap_fine step={fine_u}
Xf15 n0 f15 vdd vss cap_fine step={fine_u}
Xf14 n0 f14 vdd vss cap_fine step={fine_u}
Xf13 n0 f13 vdd vss cap_fine step={fine_u}
Xf12 n0 f12 vdd vss cap_fine step={fine_u}
Xf11 n0 f11 vdd vss cap_fine step={fine_u}
Xf10 n0 f10 vdd vss cap_fine step={fine_u}
Xf9 n0 f9 vdd vss cap_fine step={fine_u}
Xf8 n0 f8 vdd vss cap_fine step={fine_u}
Xf7 n0 f7 vdd vss cap_fine step={fine_u}
Xf6 n0 f6 vdd vss cap_fine step={fine_u}
Xf5 n0 f5 vdd vss cap_fine step={fine_u}
Xf4 n0 f4 vdd vss cap_fine step={fine_u}
Xf3 n0 f3 vdd vss cap_fine step={fine_u}
Xf2 n0 f2 vdd vss cap_fine step={fine_u}
Xf1 n0 f1 vdd vss cap_fine step={fine_u}
Xf0 n0 f0 vdd vss cap_fine step={fine_u}

.ends ring
