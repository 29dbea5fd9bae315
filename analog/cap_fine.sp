* ----------------------------------------------------------------------------
* cap_fine.sp  Unary fine bank unit on ring node 0
* ----------------------------------------------------------------------------
* Sized like a coarse bit on its effective step. step is the capacitance one
* unit adds on node 0 when it closes.

.subckt cap_fine node code vdd vss step=0.08f

* design values of the bottom plate
.param wire_design = 0.15f
.param drain_fin   = 0.0113f
.param cx          = {wire_design + drain_fin}
.param cunit       = {(step + sqrt(step*step + 4*step*cx)) / 2}

Ctop  node bot {cunit*cap_scale}
Cbot  bot  vss {wire_ff*1f*cap_scale}
* one fin is ample, R*C under 2 fs
Nsw   bot  code vss vss nmos_rvt l=20n nfin=1

.ends cap_fine
