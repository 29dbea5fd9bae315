* ----------------------------------------------------------------------------
* spine.sp  Tapered clock spine and 16-leaf tree
* ----------------------------------------------------------------------------
* Five inversions from osc to every leaf: a three-stage taper, four level-1
* drivers and sixteen leaf drivers. The level-1 drivers run at fanout 4 and
* the leaf drivers at about fanout 7 into 20 fF of fabric load.
* Every device draws its own threshold offset, so wide devices are built from
* several instances whose offsets average as the fins of one device do. An
* offset in the taper moves the duty of every leaf of a chip, so the taper
* carries more fins than its fanout asks.

.subckt spine osc
+ l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ vdd vss

* ----------------------------------------------------------------------------
* Taper
* ----------------------------------------------------------------------------
* 4/8 one-fin instances, because its offsets and its input edge from the tap
* shift every leaf as the tap's offsets do
Nn1_0 s1 osc vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_1 s1 osc vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_2 s1 osc vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn1_3 s1 osc vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_0 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_1 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_2 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_3 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_4 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_5 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_6 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np1_7 s1 osc vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
* skewed 6/14 to centre the leaf duty with no mismatch at the three corners
* and at slow and cold; each added p-fin lowers it by about 0.15% at ss.
* One-fin instances, so that mismatch averages over the fins.
Nn2_0 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_1 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_2 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_3 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_4 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn2_5 s2 s1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_0 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_1 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_2 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_3 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_4 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_5 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_6 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_7 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_8 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_9 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_10 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_11 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_12 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np2_13 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,vt_sigma,1)}
* fanout 4, drives the four level-1 inputs, as four-fin instances
Nn3_0 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_1 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_2 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_3 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_4 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nn3_5 s3 s2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_0 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_1 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_2 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_3 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_4 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_5 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Np3_6 s3 s2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cw1 s1 vss {wire_ff*1f*cap_scale}
Cw2 s2 vss {wire_ff*1f*cap_scale}
Cw3 s3 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Level 1, each drives four leaf drivers
* ----------------------------------------------------------------------------
* 24/30 fins, fanout 4, each device in three 8/10-fin instances
Nnb0_0 b0 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb0_1 b0 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb0_2 b0 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb0_0 b0 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb0_1 b0 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb0_2 b0 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwb0 b0 vss {wire_ff*1f*cap_scale}
Nnb1_0 b1 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb1_1 b1 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb1_2 b1 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb1_0 b1 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb1_1 b1 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb1_2 b1 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwb1 b1 vss {wire_ff*1f*cap_scale}
Nnb2_0 b2 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb2_1 b2 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb2_2 b2 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb2_0 b2 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb2_1 b2 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb2_2 b2 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwb2 b2 vss {wire_ff*1f*cap_scale}
Nnb3_0 b3 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb3_1 b3 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnb3_2 b3 s3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb3_0 b3 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb3_1 b3 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npb3_2 b3 s3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwb3 b3 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Leaf drivers
* ----------------------------------------------------------------------------
* 24/30 fins into 20 fF, each device in three 8/10-fin instances. A leaf
* driver's offsets move its own leaf alone, and the wider, faster driver
* takes about 40% off their rms against two halves of 16/20 fins.
Nnl0_0 l0 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl0_1 l0 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl0_2 l0 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl0_0 l0 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl0_1 l0 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl0_2 l0 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl0 l0 vss {wire_ff*1f*cap_scale}
Nnl1_0 l1 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl1_1 l1 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl1_2 l1 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl1_0 l1 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl1_1 l1 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl1_2 l1 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl1 l1 vss {wire_ff*1f*cap_scale}
Nnl2_0 l2 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl2_1 l2 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl2_2 l2 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl2_0 l2 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl2_1 l2 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl2_2 l2 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl2 l2 vss {wire_ff*1f*cap_scale}
Nnl3_0 l3 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl3_1 l3 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl3_2 l3 b0 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl3_0 l3 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl3_1 l3 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl3_2 l3 b0 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl3 l3 vss {wire_ff*1f*cap_scale}
Nnl4_0 l4 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl4_1 l4 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl4_2 l4 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl4_0 l4 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl4_1 l4 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl4_2 l4 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl4 l4 vss {wire_ff*1f*cap_scale}
Nnl5_0 l5 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl5_1 l5 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl5_2 l5 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl5_0 l5 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl5_1 l5 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl5_2 l5 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl5 l5 vss {wire_ff*1f*cap_scale}
Nnl6_0 l6 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl6_1 l6 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl6_2 l6 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl6_0 l6 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl6_1 l6 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl6_2 l6 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl6 l6 vss {wire_ff*1f*cap_scale}
Nnl7_0 l7 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl7_1 l7 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl7_2 l7 b1 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl7_0 l7 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl7_1 l7 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl7_2 l7 b1 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl7 l7 vss {wire_ff*1f*cap_scale}
Nnl8_0 l8 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl8_1 l8 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl8_2 l8 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl8_0 l8 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl8_1 l8 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl8_2 l8 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl8 l8 vss {wire_ff*1f*cap_scale}
Nnl9_0 l9 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl9_1 l9 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl9_2 l9 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl9_0 l9 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl9_1 l9 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl9_2 l9 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl9 l9 vss {wire_ff*1f*cap_scale}
Nnl10_0 l10 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl10_1 l10 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl10_2 l10 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl10_0 l10 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl10_1 l10 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl10_2 l10 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl10 l10 vss {wire_ff*1f*cap_scale}
Nnl11_0 l11 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl11_1 l11 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl11_2 l11 b2 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl11_0 l11 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl11_1 l11 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl11_2 l11 b2 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl11 l11 vss {wire_ff*1f*cap_scale}
Nnl12_0 l12 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl12_1 l12 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl12_2 l12 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl12_0 l12 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl12_1 l12 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl12_2 l12 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl12 l12 vss {wire_ff*1f*cap_scale}
Nnl13_0 l13 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl13_1 l13 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl13_2 l13 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl13_0 l13 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl13_1 l13 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl13_2 l13 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl13 l13 vss {wire_ff*1f*cap_scale}
Nnl14_0 l14 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl14_1 l14 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl14_2 l14 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl14_0 l14 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl14_1 l14 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl14_2 l14 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl14 l14 vss {wire_ff*1f*cap_scale}
Nnl15_0 l15 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl15_1 l15 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Nnl15_2 l15 b3 vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl15_0 l15 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl15_1 l15 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Npl15_2 l15 b3 vdd vdd pmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,vt_sigma,1)}
Cwl15 l15 vss {wire_ff*1f*cap_scale}

.ends spine
