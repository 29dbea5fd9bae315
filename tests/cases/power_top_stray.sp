* ----------------------------------------------------------------------------
* power_top_stray.sp  Top level with a capacitor on vdd
* ----------------------------------------------------------------------------

.subckt clockgen ref_in osc leaf0 clk_ref vdd vss
Xrx   ref_in clk_ref vdd vss refrx
Xring c0 f0 osc vdd vss ring
Xspine osc leaf0 vdd vss spine
Xdc cn0 c0 vdd vss bankdrv
Xpre osc j1 j0 div4 vdd vss prescaler
Cdecap vdd vss 1p
.ends clockgen
