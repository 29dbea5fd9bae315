* ----------------------------------------------------------------------------
* prescaler.sp  TSPC divide-by-4, two toggle stages
* ----------------------------------------------------------------------------
* Each stage is a nine-device TSPC flop with its inverted output fed back as
* data. It must toggle at the fast-corner top of the ring, near 7.6 GHz.

.subckt prescaler osc div4 vdd vss

* ----------------------------------------------------------------------------
* Stage A, clocked by osc
* ----------------------------------------------------------------------------
* two fins on every clocked device: the tap buffer drives these four gates
NpA1 aa1 qa   vdd vdd pmos_rvt l=20n nfin=2
NpA2 xa  osc  aa1 vdd pmos_rvt l=20n nfin=2
NnA3 xa  qa   vss vss nmos_rvt l=20n nfin=1
NpA4 ya  osc  vdd vdd pmos_rvt l=20n nfin=2
NnA5 ya  xa   ba1 vss nmos_rvt l=20n nfin=2
NnA6 ba1 osc  vss vss nmos_rvt l=20n nfin=2
NpA7 qa  ya   vdd vdd pmos_rvt l=20n nfin=2
NnA8 qa  osc  ca1 vss nmos_rvt l=20n nfin=2
NnA9 ca1 ya   vss vss nmos_rvt l=20n nfin=2

* buffer to the second stage clock
NnAb d2 qa vss vss nmos_rvt l=20n nfin=2
NpAb d2 qa vdd vdd pmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Stage B, clocked by d2
* ----------------------------------------------------------------------------
* half the rate, minimum devices
NpB1 bb1 qb   vdd vdd pmos_rvt l=20n nfin=1
NpB2 xb  d2   bb1 vdd pmos_rvt l=20n nfin=1
NnB3 xb  qb   vss vss nmos_rvt l=20n nfin=1
NpB4 yb  d2   vdd vdd pmos_rvt l=20n nfin=1
NnB5 yb  xb   bb2 vss nmos_rvt l=20n nfin=1
NnB6 bb2 d2   vss vss nmos_rvt l=20n nfin=1
NpB7 qb  yb   vdd vdd pmos_rvt l=20n nfin=1
NnB8 qb  d2   cb1 vss nmos_rvt l=20n nfin=1
NnB9 cb1 yb   vss vss nmos_rvt l=20n nfin=1

* output buffer, drives twelve counter clock gates
NnBb div4 qb vss vss nmos_rvt l=20n nfin=3
NpBb div4 qb vdd vdd pmos_rvt l=20n nfin=3

* local wire, stack nodes too
Cw1 qa   vss {wire_ff*1f*cap_scale}
Cw2 xa   vss {wire_ff*1f*cap_scale}
Cw3 ya   vss {wire_ff*1f*cap_scale}
Cw4 d2   vss {wire_ff*1f*cap_scale}
Cw5 qb   vss {wire_ff*1f*cap_scale}
Cw6 xb   vss {wire_ff*1f*cap_scale}
Cw7 yb   vss {wire_ff*1f*cap_scale}
Cw8 div4 vss {wire_ff*1f*cap_scale}
Cs1 aa1  vss {wire_ff*1f*cap_scale}
Cs2 ba1  vss {wire_ff*1f*cap_scale}
Cs3 ca1  vss {wire_ff*1f*cap_scale}
Cs4 bb1  vss {wire_ff*1f*cap_scale}
Cs5 bb2  vss {wire_ff*1f*cap_scale}
Cs6 cb1  vss {wire_ff*1f*cap_scale}

.ends prescaler
