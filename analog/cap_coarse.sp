* ----------------------------------------------------------------------------
* cap_coarse.sp  Coarse bank bit, bottom-plate switched
* ----------------------------------------------------------------------------
* fins is the switch width in unit fins (2^k for bit k) and step the effective
* capacitance the bit must add when it closes (2^k LSB). An open cell still
* holds C*Cx/(C+Cx), so C is solved from C^2/(C+Cx) = step, with Cx the
* bottom-plate wire and switch drain taken at their design values. The corner
* wire_ff and cap_scale then act on the built cell, so the wire study sees
* the weights move.

.subckt cap_coarse node code vdd vss fins=1 step=0.2f

* design values of the bottom plate
.param wire_design = 0.15f
.param drain_fin   = 0.0113f
.param cx          = {wire_design + fins*drain_fin}
.param cunit       = {(step + sqrt(step*step + 4*step*cx)) / 2}

Ctop  node bot {cunit*cap_scale}
Cbot  bot  vss {wire_ff*1f*cap_scale}
* 2^k fins keep R*C of every bit equal, about 1 ps at bit 7
Nsw   bot  code vss vss nmos_rvt l=20n nfin={fins}

.ends cap_coarse
