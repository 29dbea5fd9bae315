* ----------------------------------------------------------------------------
* prescaler.sp  TSPC divide-by-4, two toggle stages
* ----------------------------------------------------------------------------
* Each stage is a nine-device TSPC flop with its inverted output fed back as
* data. It must toggle at the fast-corner top of the ring, near 7.6 GHz.

.subckt prescaler osc div4 vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
* The clock gates of a TSPC stage load their clock differently on alternate
* cycles, because their channels and the nodes they couple to differ with
* the stored state. On osc that alternation moved every other leaf edge by
* 1.25 ps rms, so two inverters isolate osc and keep its polarity.
Nni1 ck1 osc vss vss nmos_rvt l=20n nfin=1
Npi1 ck1 osc vdd vdd pmos_rvt l=20n nfin=2
* fanout near 3 into the eight fins of stage A clock gates
Nni2 cka ck1 vss vss nmos_rvt l=20n nfin=2
Npi2 cka ck1 vdd vdd pmos_rvt l=20n nfin=3

* ----------------------------------------------------------------------------
* Stage A, clocked by cka
* ----------------------------------------------------------------------------
* two fins on every clocked device, for the top of the fast corner
NpA1 aa1 qa   vdd vdd pmos_rvt l=20n nfin=2
NpA2 xa  cka  aa1 vdd pmos_rvt l=20n nfin=2
NnA3 xa  qa   vss vss nmos_rvt l=20n nfin=1
NpA4 ya  cka  vdd vdd pmos_rvt l=20n nfin=2
NnA5 ya  xa   ba1 vss nmos_rvt l=20n nfin=2
NnA6 ba1 cka  vss vss nmos_rvt l=20n nfin=2
NpA7 qa  ya   vdd vdd pmos_rvt l=20n nfin=2
NnA8 qa  cka  ca1 vss nmos_rvt l=20n nfin=2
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
Cwi1 ck1 vss {wire_ff*1f*cap_scale}
Cwi2 cka vss {wire_ff*1f*cap_scale}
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
