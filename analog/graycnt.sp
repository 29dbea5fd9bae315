* ----------------------------------------------------------------------------
* graycnt.sp  Three-bit TSPC Gray counter on the prescaled clock
* ----------------------------------------------------------------------------
* Each flop's third stage gives the complement of its next state, and a
* static inverter restores the true bit. Next state, with g the present code:
*   d0 = g2 xnor g1
*   d1 = g2 ? g1&!g0 : g1|g0
*   d2 = g2 ? g1|g0  : g1&!g0

.subckt graycnt div4 g2 g1 g0 vdd vss

* ----------------------------------------------------------------------------
* Next-state logic, kit cells
* ----------------------------------------------------------------------------
Xand  vss vdd g1 g0b  tand  AND2x2_ASAP7_75t_R
Xor   vss vdd g1 g0   tor   OR2x2_ASAP7_75t_R
Xd1   vss vdd g2 tand tor g2b d1 AO22x1_ASAP7_75t_R
Xd2   vss vdd g2 tor tand g2b d2 AO22x1_ASAP7_75t_R
Xd0   vss vdd g2 g1   d0    XNOR2xp5_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Flops
* ----------------------------------------------------------------------------
* one-fin TSPC at 1.9 GHz worst, clocked devices two fins for the edge rate
Np01 a01 d0   vdd vdd pmos_rvt l=20n nfin=1
Np02 x0  div4 a01 vdd pmos_rvt l=20n nfin=2
Nn03 x0  d0   vss vss nmos_rvt l=20n nfin=1
Np04 y0  div4 vdd vdd pmos_rvt l=20n nfin=2
Nn05 y0  x0   b01 vss nmos_rvt l=20n nfin=1
Nn06 b01 div4 vss vss nmos_rvt l=20n nfin=2
Np07 g0b y0   vdd vdd pmos_rvt l=20n nfin=1
Nn08 g0b div4 c01 vss nmos_rvt l=20n nfin=2
Nn09 c01 y0   vss vss nmos_rvt l=20n nfin=1

Np11 a11 d1   vdd vdd pmos_rvt l=20n nfin=1
Np12 x1  div4 a11 vdd pmos_rvt l=20n nfin=2
Nn13 x1  d1   vss vss nmos_rvt l=20n nfin=1
Np14 y1  div4 vdd vdd pmos_rvt l=20n nfin=2
Nn15 y1  x1   b11 vss nmos_rvt l=20n nfin=1
Nn16 b11 div4 vss vss nmos_rvt l=20n nfin=2
Np17 g1b y1   vdd vdd pmos_rvt l=20n nfin=1
Nn18 g1b div4 c11 vss nmos_rvt l=20n nfin=2
Nn19 c11 y1   vss vss nmos_rvt l=20n nfin=1

Np21 a21 d2   vdd vdd pmos_rvt l=20n nfin=1
Np22 x2  div4 a21 vdd pmos_rvt l=20n nfin=2
Nn23 x2  d2   vss vss nmos_rvt l=20n nfin=1
Np24 y2  div4 vdd vdd pmos_rvt l=20n nfin=2
Nn25 y2  x2   b21 vss nmos_rvt l=20n nfin=1
Nn26 b21 div4 vss vss nmos_rvt l=20n nfin=2
Np27 g2b y2   vdd vdd pmos_rvt l=20n nfin=1
Nn28 g2b div4 c21 vss nmos_rvt l=20n nfin=2
Nn29 c21 y2   vss vss nmos_rvt l=20n nfin=1

* true outputs, each drives logic gates and two synchroniser inputs
Nn0i g0 g0b vss vss nmos_rvt l=20n nfin=2
Np0i g0 g0b vdd vdd pmos_rvt l=20n nfin=2
Nn1i g1 g1b vss vss nmos_rvt l=20n nfin=2
Np1i g1 g1b vdd vdd pmos_rvt l=20n nfin=2
Nn2i g2 g2b vss vss nmos_rvt l=20n nfin=2
Np2i g2 g2b vdd vdd pmos_rvt l=20n nfin=2

* local wire
Cw01 d0  vss {wire_ff*1f*cap_scale}
Cw02 x0  vss {wire_ff*1f*cap_scale}
Cw03 y0  vss {wire_ff*1f*cap_scale}
Cw04 g0b vss {wire_ff*1f*cap_scale}
Cw05 g0  vss {wire_ff*1f*cap_scale}
Cw11 d1  vss {wire_ff*1f*cap_scale}
Cw12 x1  vss {wire_ff*1f*cap_scale}
Cw13 y1  vss {wire_ff*1f*cap_scale}
Cw14 g1b vss {wire_ff*1f*cap_scale}
Cw15 g1  vss {wire_ff*1f*cap_scale}
Cw21 d2  vss {wire_ff*1f*cap_scale}
Cw22 x2  vss {wire_ff*1f*cap_scale}
Cw23 y2  vss {wire_ff*1f*cap_scale}
Cw24 g2b vss {wire_ff*1f*cap_scale}
Cw25 g2  vss {wire_ff*1f*cap_scale}
Cw31 tand vss {wire_ff*1f*cap_scale}
Cw32 tor  vss {wire_ff*1f*cap_scale}
Cs01 a01 vss {wire_ff*1f*cap_scale}
Cs02 b01 vss {wire_ff*1f*cap_scale}
Cs03 c01 vss {wire_ff*1f*cap_scale}
Cs11 a11 vss {wire_ff*1f*cap_scale}
Cs12 b11 vss {wire_ff*1f*cap_scale}
Cs13 c11 vss {wire_ff*1f*cap_scale}
Cs21 a21 vss {wire_ff*1f*cap_scale}
Cs22 b21 vss {wire_ff*1f*cap_scale}
Cs23 c21 vss {wire_ff*1f*cap_scale}

* kit cell stack wire
* The kit netlists of AO22x1 and XNOR2xp5 carry no capacitance on their
* series-stack nodes (noxref), so these are reached through the instances.
* Left bare, the p-stack node of xd2 floated below ground between two off
* pairs and stopped Newton at ff when a falling tor turned one on (failure
* note 39).
Ck11 xd1.noxref_8  vss {wire_ff*1f*cap_scale}
Ck12 xd1.noxref_10 vss {wire_ff*1f*cap_scale}
Ck13 xd1.noxref_11 vss {wire_ff*1f*cap_scale}
Ck21 xd2.noxref_8  vss {wire_ff*1f*cap_scale}
Ck22 xd2.noxref_10 vss {wire_ff*1f*cap_scale}
Ck23 xd2.noxref_11 vss {wire_ff*1f*cap_scale}
Ck01 xd0.noxref_6  vss {wire_ff*1f*cap_scale}
Ck02 xd0.noxref_9  vss {wire_ff*1f*cap_scale}

.ends graycnt
