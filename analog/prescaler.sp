* ----------------------------------------------------------------------------
* prescaler.sp  Johnson divide-by-4 of two TSPC flops
* ----------------------------------------------------------------------------
* A TSPC flop here gives the complement of its data, so flop j0 takes the raw
* j1 and flop j1 takes the inverted j0. The state j1 j0 then runs 00, 01, 11,
* 10 on osc rises, near 7.6 GHz at the fast-corner top of the ring.

.subckt prescaler osc j1 j0 div4 vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
* The clock gates of a TSPC stage load their clock differently from cycle to
* cycle, because their channels and the nodes they couple to differ with
* the stored state. On osc that alternation moved every other leaf edge by
* 1.25 ps rms, so two inverters isolate osc and keep its polarity.
Nni1 ck1 osc vss vss nmos_rvt l=20n nfin=1
Npi1 ck1 osc vdd vdd pmos_rvt l=20n nfin=2
* fanout near 2.3 into the sixteen clock fins of both flops
Nni2 cka ck1 vss vss nmos_rvt l=20n nfin=3
Npi2 cka ck1 vdd vdd pmos_rvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Flop j0, data j1 raw
* ----------------------------------------------------------------------------
* two fins on every clocked device, for the top of the fast corner; with an
* ideal 12 ps clock the pair divides correctly up to 11 GHz at ff and at ss
NpA1 aa1 qb   vdd vdd pmos_rvt l=20n nfin=2
NpA2 xa  cka  aa1 vdd pmos_rvt l=20n nfin=2
NnA3 xa  qb   vss vss nmos_rvt l=20n nfin=1
NpA4 ya  cka  vdd vdd pmos_rvt l=20n nfin=2
NnA5 ya  xa   ba1 vss nmos_rvt l=20n nfin=2
NnA6 ba1 cka  vss vss nmos_rvt l=20n nfin=2
NpA7 qa  ya   vdd vdd pmos_rvt l=20n nfin=2
NnA8 qa  cka  ca1 vss nmos_rvt l=20n nfin=2
NnA9 ca1 ya   vss vss nmos_rvt l=20n nfin=2

* inverted j0, nine fins of flop j1 data and the j0 output stage
NnAi ja qa vss vss nmos_rvt l=20n nfin=2
NpAi ja qa vdd vdd pmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Flop j1, data j0 inverted
* ----------------------------------------------------------------------------
* full rate like flop j0, so the same sizes
NpB1 bb1 ja   vdd vdd pmos_rvt l=20n nfin=2
NpB2 xb  cka  bb1 vdd pmos_rvt l=20n nfin=2
NnB3 xb  ja   vss vss nmos_rvt l=20n nfin=1
NpB4 yb  cka  vdd vdd pmos_rvt l=20n nfin=2
NnB5 yb  xb   bb2 vss nmos_rvt l=20n nfin=2
NnB6 bb2 cka  vss vss nmos_rvt l=20n nfin=2
NpB7 qb  yb   vdd vdd pmos_rvt l=20n nfin=2
NnB8 qb  cka  cb1 vss nmos_rvt l=20n nfin=2
NnB9 cb1 yb   vss vss nmos_rvt l=20n nfin=2

* inverted j1, eight fins of the j1 output and the div4 chain
NnBi jb qb vss vss nmos_rvt l=20n nfin=2
NpBi jb qb vdd vdd pmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Each j output drives one synchroniser transmission gate and, through it,
* the master node of the first flop. Three fins keep a j edge at the
* synchroniser as stiff as the 1 kohm source of the setup bench, whose
* brackets set the count's either-side window. With one fin and the wires
* doubled, a falling j0 needed 2.3 ps more setup than that source gave and
* was missed 9.1 ps before clk_ref at tt.
NnJ1 j1 jb vss vss nmos_rvt l=20n nfin=3
NpJ1 j1 jb vdd vdd pmos_rvt l=20n nfin=3
NnJ0 j0 ja vss vss nmos_rvt l=20n nfin=3
NpJ0 j0 ja vdd vdd pmos_rvt l=20n nfin=3

* The div4 chain is two inverters longer than the j1 output, so A and B
* move later than j1 at the synchroniser by the count margin. Fanout 2, 2
* and 3.4 into the 24 clock fins of graycnt and the shadow clock inverter.
NnD1 dv   jb  vss vss nmos_rvt l=20n nfin=1
NpD1 dv   jb  vdd vdd pmos_rvt l=20n nfin=1
NnD2 dvb  dv  vss vss nmos_rvt l=20n nfin=2
NpD2 dvb  dv  vdd vdd pmos_rvt l=20n nfin=2
NnBb div4 dvb vss vss nmos_rvt l=20n nfin=4
NpBb div4 dvb vdd vdd pmos_rvt l=20n nfin=4

* local wire, stack nodes too
Cwi1 ck1  vss {wire_ff*1f*cap_scale}
Cwi2 cka  vss {wire_ff*1f*cap_scale}
Cw1  qa   vss {wire_ff*1f*cap_scale}
Cw2  xa   vss {wire_ff*1f*cap_scale}
Cw3  ya   vss {wire_ff*1f*cap_scale}
Cw4  ja   vss {wire_ff*1f*cap_scale}
Cw5  qb   vss {wire_ff*1f*cap_scale}
Cw6  xb   vss {wire_ff*1f*cap_scale}
Cw7  yb   vss {wire_ff*1f*cap_scale}
Cw8  jb   vss {wire_ff*1f*cap_scale}
Cw9  dv   vss {wire_ff*1f*cap_scale}
Cw10 dvb  vss {wire_ff*1f*cap_scale}
Cw11 div4 vss {wire_ff*1f*cap_scale}
Cw12 j1   vss {wire_ff*1f*cap_scale}
Cw13 j0   vss {wire_ff*1f*cap_scale}
Cs1  aa1  vss {wire_ff*1f*cap_scale}
Cs2  ba1  vss {wire_ff*1f*cap_scale}
Cs3  ca1  vss {wire_ff*1f*cap_scale}
Cs4  bb1  vss {wire_ff*1f*cap_scale}
Cs5  bb2  vss {wire_ff*1f*cap_scale}
Cs6  cb1  vss {wire_ff*1f*cap_scale}

.ends prescaler
