* ----------------------------------------------------------------------------
* clockgen.sp  Clock generator top level
* ----------------------------------------------------------------------------
* cn0_7..cn4_0 and fn30..fn0 are the logic's bank codes, active low, so a 0
* here closes a switch. cn{i}_{k} is bit k of ring node i's coarse code.

.subckt clockgen ref_in
+ cn0_7 cn0_6 cn0_5 cn0_4 cn0_3 cn0_2 cn0_1 cn0_0
+ cn1_7 cn1_6 cn1_5 cn1_4 cn1_3 cn1_2 cn1_1 cn1_0
+ cn2_7 cn2_6 cn2_5 cn2_4 cn2_3 cn2_2 cn2_1 cn2_0
+ cn3_7 cn3_6 cn3_5 cn3_4 cn3_3 cn3_2 cn3_1 cn3_0
+ cn4_7 cn4_6 cn4_5 cn4_4 cn4_3 cn4_2 cn4_1 cn4_0
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16
+ fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0
+ ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 clk_ref vdd vss

* ----------------------------------------------------------------------------
* Reference and count path
* ----------------------------------------------------------------------------
Xrx   ref_in clk_ref vdd vss refrx
Xpre  osc j1 j0 div4 vdd vss prescaler
Xcnt  div4 g2 g1 g0 vdd vss graycnt
Xshd  div4 g2 g1 g0 h2 h1 h0 vdd vss shadow
Xsync clk_ref h2 h1 h0 g2 g1 g0 j1 j0 ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 vdd vss sync2

* ----------------------------------------------------------------------------
* Ring and spine
* ----------------------------------------------------------------------------
Xring
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ osc vdd vss ring
Xspine osc leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0 vdd vss spine

* ----------------------------------------------------------------------------
* Bank drivers
* ----------------------------------------------------------------------------
* One coarse driver per ring node. The coarse bits close at once and open
* late, so a carry cannot shorten a period. The fine units move one at a time
* and keep one INVx1 each.
Xdc0 cn0_7 cn0_6 cn0_5 cn0_4 cn0_3 cn0_2 cn0_1 cn0_0 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vdd vss bankdrv
Xdc1 cn1_7 cn1_6 cn1_5 cn1_4 cn1_3 cn1_2 cn1_1 cn1_0 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 vdd vss bankdrv
Xdc2 cn2_7 cn2_6 cn2_5 cn2_4 cn2_3 cn2_2 cn2_1 cn2_0 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vdd vss bankdrv
Xdc3 cn3_7 cn3_6 cn3_5 cn3_4 cn3_3 cn3_2 cn3_1 cn3_0 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 vdd vss bankdrv
Xdc4 cn4_7 cn4_6 cn4_5 cn4_4 cn4_3 cn4_2 cn4_1 cn4_0 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 vdd vss bankdrv
Xdf30 vss vdd fn30 f30 INVx1_ASAP7_75t_R
Xdf29 vss vdd fn29 f29 INVx1_ASAP7_75t_R
Xdf28 vss vdd fn28 f28 INVx1_ASAP7_75t_R
Xdf27 vss vdd fn27 f27 INVx1_ASAP7_75t_R
Xdf26 vss vdd fn26 f26 INVx1_ASAP7_75t_R
Xdf25 vss vdd fn25 f25 INVx1_ASAP7_75t_R
Xdf24 vss vdd fn24 f24 INVx1_ASAP7_75t_R
Xdf23 vss vdd fn23 f23 INVx1_ASAP7_75t_R
Xdf22 vss vdd fn22 f22 INVx1_ASAP7_75t_R
Xdf21 vss vdd fn21 f21 INVx1_ASAP7_75t_R
Xdf20 vss vdd fn20 f20 INVx1_ASAP7_75t_R
Xdf19 vss vdd fn19 f19 INVx1_ASAP7_75t_R
Xdf18 vss vdd fn18 f18 INVx1_ASAP7_75t_R
Xdf17 vss vdd fn17 f17 INVx1_ASAP7_75t_R
Xdf16 vss vdd fn16 f16 INVx1_ASAP7_75t_R
Xdf15 vss vdd fn15 f15 INVx1_ASAP7_75t_R
Xdf14 vss vdd fn14 f14 INVx1_ASAP7_75t_R
Xdf13 vss vdd fn13 f13 INVx1_ASAP7_75t_R
Xdf12 vss vdd fn12 f12 INVx1_ASAP7_75t_R
Xdf11 vss vdd fn11 f11 INVx1_ASAP7_75t_R
Xdf10 vss vdd fn10 f10 INVx1_ASAP7_75t_R
Xdf9 vss vdd fn9 f9 INVx1_ASAP7_75t_R
Xdf8 vss vdd fn8 f8 INVx1_ASAP7_75t_R
Xdf7 vss vdd fn7 f7 INVx1_ASAP7_75t_R
Xdf6 vss vdd fn6 f6 INVx1_ASAP7_75t_R
Xdf5 vss vdd fn5 f5 INVx1_ASAP7_75t_R
Xdf4 vss vdd fn4 f4 INVx1_ASAP7_75t_R
Xdf3 vss vdd fn3 f3 INVx1_ASAP7_75t_R
Xdf2 vss vdd fn2 f2 INVx1_ASAP7_75t_R
Xdf1 vss vdd fn1 f1 INVx1_ASAP7_75t_R
Xdf0 vss vdd fn0 f0 INVx1_ASAP7_75t_R

* code wires
Cwc0_7 c0_7 vss {wire_ff*1f*cap_scale}
Cwc0_6 c0_6 vss {wire_ff*1f*cap_scale}
Cwc0_5 c0_5 vss {wire_ff*1f*cap_scale}
Cwc0_4 c0_4 vss {wire_ff*1f*cap_scale}
Cwc0_3 c0_3 vss {wire_ff*1f*cap_scale}
Cwc0_2 c0_2 vss {wire_ff*1f*cap_scale}
Cwc0_1 c0_1 vss {wire_ff*1f*cap_scale}
Cwc0_0 c0_0 vss {wire_ff*1f*cap_scale}
Cwc1_7 c1_7 vss {wire_ff*1f*cap_scale}
Cwc1_6 c1_6 vss {wire_ff*1f*cap_scale}
Cwc1_5 c1_5 vss {wire_ff*1f*cap_scale}
Cwc1_4 c1_4 vss {wire_ff*1f*cap_scale}
Cwc1_3 c1_3 vss {wire_ff*1f*cap_scale}
Cwc1_2 c1_2 vss {wire_ff*1f*cap_scale}
Cwc1_1 c1_1 vss {wire_ff*1f*cap_scale}
Cwc1_0 c1_0 vss {wire_ff*1f*cap_scale}
Cwc2_7 c2_7 vss {wire_ff*1f*cap_scale}
Cwc2_6 c2_6 vss {wire_ff*1f*cap_scale}
Cwc2_5 c2_5 vss {wire_ff*1f*cap_scale}
Cwc2_4 c2_4 vss {wire_ff*1f*cap_scale}
Cwc2_3 c2_3 vss {wire_ff*1f*cap_scale}
Cwc2_2 c2_2 vss {wire_ff*1f*cap_scale}
Cwc2_1 c2_1 vss {wire_ff*1f*cap_scale}
Cwc2_0 c2_0 vss {wire_ff*1f*cap_scale}
Cwc3_7 c3_7 vss {wire_ff*1f*cap_scale}
Cwc3_6 c3_6 vss {wire_ff*1f*cap_scale}
Cwc3_5 c3_5 vss {wire_ff*1f*cap_scale}
Cwc3_4 c3_4 vss {wire_ff*1f*cap_scale}
Cwc3_3 c3_3 vss {wire_ff*1f*cap_scale}
Cwc3_2 c3_2 vss {wire_ff*1f*cap_scale}
Cwc3_1 c3_1 vss {wire_ff*1f*cap_scale}
Cwc3_0 c3_0 vss {wire_ff*1f*cap_scale}
Cwc4_7 c4_7 vss {wire_ff*1f*cap_scale}
Cwc4_6 c4_6 vss {wire_ff*1f*cap_scale}
Cwc4_5 c4_5 vss {wire_ff*1f*cap_scale}
Cwc4_4 c4_4 vss {wire_ff*1f*cap_scale}
Cwc4_3 c4_3 vss {wire_ff*1f*cap_scale}
Cwc4_2 c4_2 vss {wire_ff*1f*cap_scale}
Cwc4_1 c4_1 vss {wire_ff*1f*cap_scale}
Cwc4_0 c4_0 vss {wire_ff*1f*cap_scale}
Cwf30 f30 vss {wire_ff*1f*cap_scale}
Cwf29 f29 vss {wire_ff*1f*cap_scale}
Cwf28 f28 vss {wire_ff*1f*cap_scale}
Cwf27 f27 vss {wire_ff*1f*cap_scale}
Cwf26 f26 vss {wire_ff*1f*cap_scale}
Cwf25 f25 vss {wire_ff*1f*cap_scale}
Cwf24 f24 vss {wire_ff*1f*cap_scale}
Cwf23 f23 vss {wire_ff*1f*cap_scale}
Cwf22 f22 vss {wire_ff*1f*cap_scale}
Cwf21 f21 vss {wire_ff*1f*cap_scale}
Cwf20 f20 vss {wire_ff*1f*cap_scale}
Cwf19 f19 vss {wire_ff*1f*cap_scale}
Cwf18 f18 vss {wire_ff*1f*cap_scale}
Cwf17 f17 vss {wire_ff*1f*cap_scale}
Cwf16 f16 vss {wire_ff*1f*cap_scale}
Cwf15 f15 vss {wire_ff*1f*cap_scale}
Cwf14 f14 vss {wire_ff*1f*cap_scale}
Cwf13 f13 vss {wire_ff*1f*cap_scale}
Cwf12 f12 vss {wire_ff*1f*cap_scale}
Cwf11 f11 vss {wire_ff*1f*cap_scale}
Cwf10 f10 vss {wire_ff*1f*cap_scale}
Cwf9 f9 vss {wire_ff*1f*cap_scale}
Cwf8 f8 vss {wire_ff*1f*cap_scale}
Cwf7 f7 vss {wire_ff*1f*cap_scale}
Cwf6 f6 vss {wire_ff*1f*cap_scale}
Cwf5 f5 vss {wire_ff*1f*cap_scale}
Cwf4 f4 vss {wire_ff*1f*cap_scale}
Cwf3 f3 vss {wire_ff*1f*cap_scale}
Cwf2 f2 vss {wire_ff*1f*cap_scale}
Cwf1 f1 vss {wire_ff*1f*cap_scale}
Cwf0 f0 vss {wire_ff*1f*cap_scale}

.ends clockgen
