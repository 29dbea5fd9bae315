* ----------------------------------------------------------------------------
* spine.sp  Tapered clock spine and 16-leaf tree
* ----------------------------------------------------------------------------
* Five inversions from osc to every leaf: a three-stage taper, four level-1
* drivers and sixteen leaf drivers. Stages are spaced near fanout 4 except the
* leaf drivers, which see 20 fF of fabric load at about fanout 11.

.subckt spine osc
+ l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ vdd vss

* ----------------------------------------------------------------------------
* Taper
* ----------------------------------------------------------------------------
* s1 is small to keep the tap buffer load light
Nn1 s1 osc vss vss nmos_rvt l=20n nfin=1
Np1 s1 osc vdd vdd pmos_rvt l=20n nfin=2
* fanout 4 from s1, skewed 3/9 to set the leaf duty. The weak s1 pull-down,
* the leaf drivers and the tap leave the leaves about 2.5% high with a
* balanced s2. A strong s2 pull-up and a weak pull-down move the falling leaf
* edge earlier and the rising one later, to 49.8-50.4% at the three corners.
* One-fin instances, so that mismatch averages over the fins.
Nn2_0 s2 s1  vss vss nmos_rvt l=20n nfin=1
Nn2_1 s2 s1  vss vss nmos_rvt l=20n nfin=1
Nn2_2 s2 s1  vss vss nmos_rvt l=20n nfin=1
Np2_0 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_1 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_2 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_3 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_4 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_5 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_6 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_7 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
Np2_8 s2 s1  vdd vdd pmos_rvt l=20n nfin=1
* fanout 4, drives the four level-1 inputs
Nn3 s3 s2  vss vss nmos_rvt l=20n nfin=16
Np3 s3 s2  vdd vdd pmos_rvt l=20n nfin=20
Cw1 s1 vss {wire_ff*1f*cap_scale}
Cw2 s2 vss {wire_ff*1f*cap_scale}
Cw3 s3 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Level 1, each drives four leaf drivers
* ----------------------------------------------------------------------------
* 16/20 fins, fanout 4
Nnb0 b0 s3 vss vss nmos_rvt l=20n nfin=16
Npb0 b0 s3 vdd vdd pmos_rvt l=20n nfin=20
Cwb0 b0 vss {wire_ff*1f*cap_scale}
Nnb1 b1 s3 vss vss nmos_rvt l=20n nfin=16
Npb1 b1 s3 vdd vdd pmos_rvt l=20n nfin=20
Cwb1 b1 vss {wire_ff*1f*cap_scale}
Nnb2 b2 s3 vss vss nmos_rvt l=20n nfin=16
Npb2 b2 s3 vdd vdd pmos_rvt l=20n nfin=20
Cwb2 b2 vss {wire_ff*1f*cap_scale}
Nnb3 b3 s3 vss vss nmos_rvt l=20n nfin=16
Npb3 b3 s3 vdd vdd pmos_rvt l=20n nfin=20
Cwb3 b3 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Leaf drivers
* ----------------------------------------------------------------------------
* 16/20 fins, fanout about 11 into 20 fF of fabric load
Nnl0 l0 b0 vss vss nmos_rvt l=20n nfin=16
Npl0 l0 b0 vdd vdd pmos_rvt l=20n nfin=20
Cwl0 l0 vss {wire_ff*1f*cap_scale}
Nnl1 l1 b0 vss vss nmos_rvt l=20n nfin=16
Npl1 l1 b0 vdd vdd pmos_rvt l=20n nfin=20
Cwl1 l1 vss {wire_ff*1f*cap_scale}
Nnl2 l2 b0 vss vss nmos_rvt l=20n nfin=16
Npl2 l2 b0 vdd vdd pmos_rvt l=20n nfin=20
Cwl2 l2 vss {wire_ff*1f*cap_scale}
Nnl3 l3 b0 vss vss nmos_rvt l=20n nfin=16
Npl3 l3 b0 vdd vdd pmos_rvt l=20n nfin=20
Cwl3 l3 vss {wire_ff*1f*cap_scale}
Nnl4 l4 b1 vss vss nmos_rvt l=20n nfin=16
Npl4 l4 b1 vdd vdd pmos_rvt l=20n nfin=20
Cwl4 l4 vss {wire_ff*1f*cap_scale}
Nnl5 l5 b1 vss vss nmos_rvt l=20n nfin=16
Npl5 l5 b1 vdd vdd pmos_rvt l=20n nfin=20
Cwl5 l5 vss {wire_ff*1f*cap_scale}
Nnl6 l6 b1 vss vss nmos_rvt l=20n nfin=16
Npl6 l6 b1 vdd vdd pmos_rvt l=20n nfin=20
Cwl6 l6 vss {wire_ff*1f*cap_scale}
Nnl7 l7 b1 vss vss nmos_rvt l=20n nfin=16
Npl7 l7 b1 vdd vdd pmos_rvt l=20n nfin=20
Cwl7 l7 vss {wire_ff*1f*cap_scale}
Nnl8 l8 b2 vss vss nmos_rvt l=20n nfin=16
Npl8 l8 b2 vdd vdd pmos_rvt l=20n nfin=20
Cwl8 l8 vss {wire_ff*1f*cap_scale}
Nnl9 l9 b2 vss vss nmos_rvt l=20n nfin=16
Npl9 l9 b2 vdd vdd pmos_rvt l=20n nfin=20
Cwl9 l9 vss {wire_ff*1f*cap_scale}
Nnl10 l10 b2 vss vss nmos_rvt l=20n nfin=16
Npl10 l10 b2 vdd vdd pmos_rvt l=20n nfin=20
Cwl10 l10 vss {wire_ff*1f*cap_scale}
Nnl11 l11 b2 vss vss nmos_rvt l=20n nfin=16
Npl11 l11 b2 vdd vdd pmos_rvt l=20n nfin=20
Cwl11 l11 vss {wire_ff*1f*cap_scale}
Nnl12 l12 b3 vss vss nmos_rvt l=20n nfin=16
Npl12 l12 b3 vdd vdd pmos_rvt l=20n nfin=20
Cwl12 l12 vss {wire_ff*1f*cap_scale}
Nnl13 l13 b3 vss vss nmos_rvt l=20n nfin=16
Npl13 l13 b3 vdd vdd pmos_rvt l=20n nfin=20
Cwl13 l13 vss {wire_ff*1f*cap_scale}
Nnl14 l14 b3 vss vss nmos_rvt l=20n nfin=16
Npl14 l14 b3 vdd vdd pmos_rvt l=20n nfin=20
Cwl14 l14 vss {wire_ff*1f*cap_scale}
Nnl15 l15 b3 vss vss nmos_rvt l=20n nfin=16
Npl15 l15 b3 vdd vdd pmos_rvt l=20n nfin=20
Cwl15 l15 vss {wire_ff*1f*cap_scale}

.ends spine
