* ----------------------------------------------------------------------------
* refrx.sp  Reference receiver, two-inverter squarer
* ----------------------------------------------------------------------------
* The input arrives through 100 ohm and 30 fF with 40 ps edges, so the first
* stage stays small to keep its load off that RC.

.subckt refrx ref_in clk_ref vdd vss

* input squarer, P/N near the switching midpoint
Nn1 mid ref_in vss vss nmos_rvt l=20n nfin=2
Np1 mid ref_in vdd vdd pmos_rvt l=20n nfin=2
Cw1 mid vss {wire_ff*1f*cap_scale}

* output stage, drives the synchroniser's 16 clock fins and the logic input
Nn2 clk_ref mid vss vss nmos_rvt l=20n nfin=4
Np2 clk_ref mid vdd vdd pmos_rvt l=20n nfin=5
Cw2 clk_ref vss {wire_ff*1f*cap_scale}

.ends refrx
