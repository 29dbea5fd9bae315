* ----------------------------------------------------------------------------
* power_top_unknown.sp  Top level with a subcircuit of no block
* ----------------------------------------------------------------------------

.subckt clockgen ref_in osc leaf0 clk_ref vdd vss
Xrx   ref_in clk_ref vdd vss refrx
Xring c0 f0 osc vdd vss ring
Xspine osc leaf0 vdd vss spine
Xdc cn0 c0 vdd vss bankdrv
Xpre osc j1 j0 div4 vdd vss prescaler
Xbuf osc osc_b vdd vss BUFx2_ASAP7_75t_R
.ends clockgen
