loop bench, whole transistor loop with the logic in d_cosim
* ----------------------------------------------------------------------------
* loop_top.sp  Whole transistor loop with the logic in d_cosim
* ----------------------------------------------------------------------------

.include corner.spi

* reference half period and period, and stop time, set by loop.py
.param ref_width=1.960000e-09
.param ref_period=4.000000e-09
.param tstop=1.048000e-06

vdd vdd 0 {vdd}

* reference through 100 ohm and 30 fF, 40 ps edges
vref refs 0 pulse(0 {vdd} 1n 40p 40p {ref_width} {ref_period})
rref refs ref_in 100
cref ref_in 0 30f

xdut ref_in
+ cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23 fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ leaf15 leaf14 leaf13 leaf12 leaf11 leaf10 leaf9 leaf8 leaf7 leaf6 leaf5 leaf4 leaf3 leaf2 leaf1 leaf0
+ ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 clk_ref vdd 0 clockgen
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

* logic through d_cosim, codes back through 200 ohm to the kit inverters
aref [clk_ref ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0] [dclk dh2 dh1 dh0 dg2 dg1 dg0 dj1 dj0] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [dclk dh2 dh1 dh0 dg2 dg1 dg0 dj1 dj0]
+ [dcn7 dcn6 dcn5 dcn4 dcn3 dcn2 dcn1 dcn0
+ dfn30 dfn29 dfn28 dfn27 dfn26 dfn25 dfn24 dfn23 dfn22 dfn21 dfn20 dfn19 dfn18 dfn17 dfn16 dfn15 dfn14 dfn13 dfn12 dfn11 dfn10 dfn9 dfn8 dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0
+ dlocked ddone] ctrl
* logic model, with the log name and preset settings of the run
.include cosim.spi
adrive [dcn7 dcn6 dcn5 dcn4 dcn3 dcn2 dcn1 dcn0
+ dfn30 dfn29 dfn28 dfn27 dfn26 dfn25 dfn24 dfn23 dfn22 dfn21 dfn20 dfn19 dfn18 dfn17 dfn16 dfn15 dfn14 dfn13 dfn12 dfn11 dfn10 dfn9 dfn8 dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0
+ dlocked ddone]
+ [acn7 acn6 acn5 acn4 acn3 acn2 acn1 acn0
+ afn30 afn29 afn28 afn27 afn26 afn25 afn24 afn23 afn22 afn21 afn20 afn19 afn18 afn17 afn16 afn15 afn14 afn13 afn12 afn11 afn10 afn9 afn8 afn7 afn6 afn5 afn4 afn3 afn2 afn1 afn0
+ locked done] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
rcn7 acn7 cn7 200
rcn6 acn6 cn6 200
rcn5 acn5 cn5 200
rcn4 acn4 cn4 200
rcn3 acn3 cn3 200
rcn2 acn2 cn2 200
rcn1 acn1 cn1 200
rcn0 acn0 cn0 200
rfn30 afn30 fn30 200
rfn29 afn29 fn29 200
rfn28 afn28 fn28 200
rfn27 afn27 fn27 200
rfn26 afn26 fn26 200
rfn25 afn25 fn25 200
rfn24 afn24 fn24 200
rfn23 afn23 fn23 200
rfn22 afn22 fn22 200
rfn21 afn21 fn21 200
rfn20 afn20 fn20 200
rfn19 afn19 fn19 200
rfn18 afn18 fn18 200
rfn17 afn17 fn17 200
rfn16 afn16 fn16 200
rfn15 afn15 fn15 200
rfn14 afn14 fn14 200
rfn13 afn13 fn13 200
rfn12 afn12 fn12 200
rfn11 afn11 fn11 200
rfn10 afn10 fn10 200
rfn9 afn9 fn9 200
rfn8 afn8 fn8 200
rfn7 afn7 fn7 200
rfn6 afn6 fn6 200
rfn5 afn5 fn5 200
rfn4 afn4 fn4 200
rfn3 afn3 fn3 200
rfn2 afn2 fn2 200
rfn1 afn1 fn1 200
rfn0 afn0 fn0 200

.ic v(xdut.xring.n0)=0 v(xdut.xring.n1)={vdd}
.save v(clk_ref) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) v(xdut.osc) v(locked) v(done)
+ v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7)
+ v(xdut.f0) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.f8) v(xdut.f9) v(xdut.f10) v(xdut.f11) v(xdut.f12) v(xdut.f13) v(xdut.f14) v(xdut.f15) v(xdut.f16) v(xdut.f17) v(xdut.f18) v(xdut.f19) v(xdut.f20) v(xdut.f21) v(xdut.f22) v(xdut.f23) v(xdut.f24) v(xdut.f25) v(xdut.f26) v(xdut.f27) v(xdut.f28) v(xdut.f29) v(xdut.f30)
.option klu
* 100 steps a 3 GHz cycle, see doc/failures.rst
.param tstep=3.300e-12
.tran {tstep} {tstop} uic

.control
set wr_singlescale
set run = whole_log.txt
stop when v(done) > 0.35
run
wrdata {$run}.waves v(clk_ref) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) v(xdut.osc) v(locked) v(done) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.f0) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.f8) v(xdut.f9) v(xdut.f10) v(xdut.f11) v(xdut.f12) v(xdut.f13) v(xdut.f14) v(xdut.f15) v(xdut.f16) v(xdut.f17) v(xdut.f18) v(xdut.f19) v(xdut.f20) v(xdut.f21) v(xdut.f22) v(xdut.f23) v(xdut.f24) v(xdut.f25) v(xdut.f26) v(xdut.f27) v(xdut.f28) v(xdut.f29) v(xdut.f30)
echo DONE
.endc
.end
