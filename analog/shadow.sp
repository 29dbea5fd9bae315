* ----------------------------------------------------------------------------
* shadow.sp  Shadow register B, loads counter A on falling div4
* ----------------------------------------------------------------------------
* The flops are the rising-edge TSPC of graycnt behind a local clock
* inverter. A negative-edge TSPC would hang its twelve clock fins on div4 and
* evaluate through its slower p devices, while the inverter loads div4 with
* three fins and adds its delay to B's clock-to-output, which the count
* margin wants long. As in graycnt, each flop gives the complement of its
* data and a static inverter restores the true bit.

.subckt shadow div4 g2 g1 g0 h2 h1 h0 vdd vss

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* fanout 4 into the twelve clock fins below
Nnk sck div4 vss vss nmos_rvt l=20n nfin=1
Npk sck div4 vdd vdd pmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Flops
* ----------------------------------------------------------------------------
* one fin throughout: data waits two ring cycles, so speed is not needed
Np01 a01 g0  vdd vdd pmos_rvt l=20n nfin=1
Np02 x0  sck a01 vdd pmos_rvt l=20n nfin=1
Nn03 x0  g0  vss vss nmos_rvt l=20n nfin=1
Np04 y0  sck vdd vdd pmos_rvt l=20n nfin=1
Nn05 y0  x0  b01 vss nmos_rvt l=20n nfin=1
Nn06 b01 sck vss vss nmos_rvt l=20n nfin=1
Np07 h0b y0  vdd vdd pmos_rvt l=20n nfin=1
Nn08 h0b sck c01 vss nmos_rvt l=20n nfin=1
Nn09 c01 y0  vss vss nmos_rvt l=20n nfin=1

Np11 a11 g1  vdd vdd pmos_rvt l=20n nfin=1
Np12 x1  sck a11 vdd pmos_rvt l=20n nfin=1
Nn13 x1  g1  vss vss nmos_rvt l=20n nfin=1
Np14 y1  sck vdd vdd pmos_rvt l=20n nfin=1
Nn15 y1  x1  b11 vss nmos_rvt l=20n nfin=1
Nn16 b11 sck vss vss nmos_rvt l=20n nfin=1
Np17 h1b y1  vdd vdd pmos_rvt l=20n nfin=1
Nn18 h1b sck c11 vss nmos_rvt l=20n nfin=1
Nn19 c11 y1  vss vss nmos_rvt l=20n nfin=1

Np21 a21 g2  vdd vdd pmos_rvt l=20n nfin=1
Np22 x2  sck a21 vdd pmos_rvt l=20n nfin=1
Nn23 x2  g2  vss vss nmos_rvt l=20n nfin=1
Np24 y2  sck vdd vdd pmos_rvt l=20n nfin=1
Nn25 y2  x2  b21 vss nmos_rvt l=20n nfin=1
Nn26 b21 sck vss vss nmos_rvt l=20n nfin=1
Np27 h2b y2  vdd vdd pmos_rvt l=20n nfin=1
Nn28 h2b sck c21 vss nmos_rvt l=20n nfin=1
Nn29 c21 y2  vss vss nmos_rvt l=20n nfin=1

* true outputs, each drives one synchroniser input
Nn0i h0 h0b vss vss nmos_rvt l=20n nfin=1
Np0i h0 h0b vdd vdd pmos_rvt l=20n nfin=1
Nn1i h1 h1b vss vss nmos_rvt l=20n nfin=1
Np1i h1 h1b vdd vdd pmos_rvt l=20n nfin=1
Nn2i h2 h2b vss vss nmos_rvt l=20n nfin=1
Np2i h2 h2b vdd vdd pmos_rvt l=20n nfin=1

* local wire
Cwk  sck vss {wire_ff*1f*cap_scale}
Cw02 x0  vss {wire_ff*1f*cap_scale}
Cw03 y0  vss {wire_ff*1f*cap_scale}
Cw04 h0b vss {wire_ff*1f*cap_scale}
Cw05 h0  vss {wire_ff*1f*cap_scale}
Cw12 x1  vss {wire_ff*1f*cap_scale}
Cw13 y1  vss {wire_ff*1f*cap_scale}
Cw14 h1b vss {wire_ff*1f*cap_scale}
Cw15 h1  vss {wire_ff*1f*cap_scale}
Cw22 x2  vss {wire_ff*1f*cap_scale}
Cw23 y2  vss {wire_ff*1f*cap_scale}
Cw24 h2b vss {wire_ff*1f*cap_scale}
Cw25 h2  vss {wire_ff*1f*cap_scale}
Cs01 a01 vss {wire_ff*1f*cap_scale}
Cs02 b01 vss {wire_ff*1f*cap_scale}
Cs03 c01 vss {wire_ff*1f*cap_scale}
Cs11 a11 vss {wire_ff*1f*cap_scale}
Cs12 b11 vss {wire_ff*1f*cap_scale}
Cs13 c11 vss {wire_ff*1f*cap_scale}
Cs21 a21 vss {wire_ff*1f*cap_scale}
Cs22 b21 vss {wire_ff*1f*cap_scale}
Cs23 c21 vss {wire_ff*1f*cap_scale}

.ends shadow
