power bench, clock generator on split supplies in lock
* ----------------------------------------------------------------------------
* power_top.sp  Clock generator with a sense source per block
* ----------------------------------------------------------------------------

.include corner.spi

* top level with each block on its own supply
.include top.spi

* stop time and reference timing, set by power.py
.param tstop=1.2100e-08
.param ref_delay=1.0000e-09
.param ref_width=1.960000e-09
.param ref_period=4.000000e-09

* one supply, a sense source for each block
vdd        vdd 0 {vdd}
vs_ring    vdd vdd_ring    0
vs_bankdrv vdd vdd_bankdrv 0
vs_spine   vdd vdd_spine   0
vs_counter vdd vdd_counter 0
vs_sync    vdd vdd_sync    0

* reference through 100 ohm and 30 fF, 40 ps edges
vref refs 0 pulse(0 {vdd} {ref_delay} 40p 40p {ref_width} {ref_period})
rref refs ref_in 100
cref ref_in 0 30f

* codes as the logic holds them, active low, from a quiet supply
vquiet quiet 0 {vdd}
.include codes.spi

* count_gray into the logic's flop inputs, a kit cell for each flop
xload0 0 quiet cj0 load0 INVx1_ASAP7_75t_R
xload1 0 quiet cj1 load1 INVx1_ASAP7_75t_R
xload2 0 quiet cg0 load2 INVx1_ASAP7_75t_R
xload3 0 quiet cg1 load3 INVx1_ASAP7_75t_R
xload4 0 quiet cg2 load4 INVx1_ASAP7_75t_R
xload5 0 quiet ch0 load5 INVx1_ASAP7_75t_R
xload6 0 quiet ch1 load6 INVx1_ASAP7_75t_R
xload7 0 quiet ch2 load7 INVx1_ASAP7_75t_R

.include dut.spi
cl0 leaf0 0 {leaf_ff*1f*cap_scale}
cl1 leaf1 0 {leaf_ff*1f*cap_scale}
cl2 leaf2 0 {leaf_ff*1f*cap_scale}
cl3 leaf3 0 {leaf_ff*1f*cap_scale}
cl4 leaf4 0 {leaf_ff*1f*cap_scale}
cl5 leaf5 0 {leaf_ff*1f*cap_scale}
cl6 leaf6 0 {leaf_ff*1f*cap_scale}
cl7 leaf7 0 {leaf_ff*1f*cap_scale}
cl8 leaf8 0 {leaf_ff*1f*cap_scale}
cl9 leaf9 0 {leaf_ff*1f*cap_scale}
cl10 leaf10 0 {leaf_ff*1f*cap_scale}
cl11 leaf11 0 {leaf_ff*1f*cap_scale}
cl12 leaf12 0 {leaf_ff*1f*cap_scale}
cl13 leaf13 0 {leaf_ff*1f*cap_scale}
cl14 leaf14 0 {leaf_ff*1f*cap_scale}
cl15 leaf15 0 {leaf_ff*1f*cap_scale}

.ic v(xdut.xring.n0)=0 v(xdut.xring.n1)={vdd}
.save v(xdut.osc) v(leaf0) v(clk_ref) v(xdut.div4) v(xdut.j1) v(xdut.j0)
+ v(xdut.g2) v(xdut.g1) v(xdut.g0) v(xdut.h2) v(xdut.h1) v(xdut.h0)
+ v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0)
+ i(vdd) i(vs_ring) i(vs_bankdrv) i(vs_spine) i(vs_counter) i(vs_sync)
.option klu
.tran 3.3e-12 {tstop} uic

.control
set wr_singlescale
run
wrdata power.txt v(xdut.osc) v(leaf0) v(clk_ref) v(xdut.div4) v(xdut.j1) v(xdut.j0) v(xdut.g2) v(xdut.g1) v(xdut.g0) v(xdut.h2) v(xdut.h1) v(xdut.h0) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) i(vdd) i(vs_ring) i(vs_bankdrv) i(vs_spine) i(vs_counter) i(vs_sync)
echo DONE
.endc
.end
