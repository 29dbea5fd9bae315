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
+ cn0_7 cn0_6 cn0_5 cn0_4 cn0_3 cn0_2 cn0_1 cn0_0
+ cn1_7 cn1_6 cn1_5 cn1_4 cn1_3 cn1_2 cn1_1 cn1_0
+ cn2_7 cn2_6 cn2_5 cn2_4 cn2_3 cn2_2 cn2_1 cn2_0
+ cn3_7 cn3_6 cn3_5 cn3_4 cn3_3 cn3_2 cn3_1 cn3_0
+ cn4_7 cn4_6 cn4_5 cn4_4 cn4_3 cn4_2 cn4_1 cn4_0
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

* logic through d_cosim, codes back through 200 ohm to the bank drivers and
* the fine units' kit inverters; d_cosim lists coarse_n from bit 39 down,
* which is node 4 bit 7
aref [clk_ref ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0] [dclk dh2 dh1 dh0 dg2 dg1 dg0 dj1 dj0] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [dclk dh2 dh1 dh0 dg2 dg1 dg0 dj1 dj0]
+ [
+ dcn4_7 dcn4_6 dcn4_5 dcn4_4 dcn4_3 dcn4_2 dcn4_1 dcn4_0
+ dcn3_7 dcn3_6 dcn3_5 dcn3_4 dcn3_3 dcn3_2 dcn3_1 dcn3_0
+ dcn2_7 dcn2_6 dcn2_5 dcn2_4 dcn2_3 dcn2_2 dcn2_1 dcn2_0
+ dcn1_7 dcn1_6 dcn1_5 dcn1_4 dcn1_3 dcn1_2 dcn1_1 dcn1_0
+ dcn0_7 dcn0_6 dcn0_5 dcn0_4 dcn0_3 dcn0_2 dcn0_1 dcn0_0
+ dfn30 dfn29 dfn28 dfn27 dfn26 dfn25 dfn24 dfn23 dfn22 dfn21 dfn20 dfn19 dfn18 dfn17 dfn16 dfn15 dfn14 dfn13 dfn12 dfn11 dfn10 dfn9 dfn8 dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0
+ dlocked ddone] ctrl
* logic model, with the log name and preset settings of the run
.include cosim.spi
adrive [
+ dcn4_7 dcn4_6 dcn4_5 dcn4_4 dcn4_3 dcn4_2 dcn4_1 dcn4_0
+ dcn3_7 dcn3_6 dcn3_5 dcn3_4 dcn3_3 dcn3_2 dcn3_1 dcn3_0
+ dcn2_7 dcn2_6 dcn2_5 dcn2_4 dcn2_3 dcn2_2 dcn2_1 dcn2_0
+ dcn1_7 dcn1_6 dcn1_5 dcn1_4 dcn1_3 dcn1_2 dcn1_1 dcn1_0
+ dcn0_7 dcn0_6 dcn0_5 dcn0_4 dcn0_3 dcn0_2 dcn0_1 dcn0_0
+ dfn30 dfn29 dfn28 dfn27 dfn26 dfn25 dfn24 dfn23 dfn22 dfn21 dfn20 dfn19 dfn18 dfn17 dfn16 dfn15 dfn14 dfn13 dfn12 dfn11 dfn10 dfn9 dfn8 dfn7 dfn6 dfn5 dfn4 dfn3 dfn2 dfn1 dfn0
+ dlocked ddone]
+ [
+ acn4_7 acn4_6 acn4_5 acn4_4 acn4_3 acn4_2 acn4_1 acn4_0
+ acn3_7 acn3_6 acn3_5 acn3_4 acn3_3 acn3_2 acn3_1 acn3_0
+ acn2_7 acn2_6 acn2_5 acn2_4 acn2_3 acn2_2 acn2_1 acn2_0
+ acn1_7 acn1_6 acn1_5 acn1_4 acn1_3 acn1_2 acn1_1 acn1_0
+ acn0_7 acn0_6 acn0_5 acn0_4 acn0_3 acn0_2 acn0_1 acn0_0
+ afn30 afn29 afn28 afn27 afn26 afn25 afn24 afn23 afn22 afn21 afn20 afn19 afn18 afn17 afn16 afn15 afn14 afn13 afn12 afn11 afn10 afn9 afn8 afn7 afn6 afn5 afn4 afn3 afn2 afn1 afn0
+ locked done] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
rcn0_7 acn0_7 cn0_7 200
rcn0_6 acn0_6 cn0_6 200
rcn0_5 acn0_5 cn0_5 200
rcn0_4 acn0_4 cn0_4 200
rcn0_3 acn0_3 cn0_3 200
rcn0_2 acn0_2 cn0_2 200
rcn0_1 acn0_1 cn0_1 200
rcn0_0 acn0_0 cn0_0 200
rcn1_7 acn1_7 cn1_7 200
rcn1_6 acn1_6 cn1_6 200
rcn1_5 acn1_5 cn1_5 200
rcn1_4 acn1_4 cn1_4 200
rcn1_3 acn1_3 cn1_3 200
rcn1_2 acn1_2 cn1_2 200
rcn1_1 acn1_1 cn1_1 200
rcn1_0 acn1_0 cn1_0 200
rcn2_7 acn2_7 cn2_7 200
rcn2_6 acn2_6 cn2_6 200
rcn2_5 acn2_5 cn2_5 200
rcn2_4 acn2_4 cn2_4 200
rcn2_3 acn2_3 cn2_3 200
rcn2_2 acn2_2 cn2_2 200
rcn2_1 acn2_1 cn2_1 200
rcn2_0 acn2_0 cn2_0 200
rcn3_7 acn3_7 cn3_7 200
rcn3_6 acn3_6 cn3_6 200
rcn3_5 acn3_5 cn3_5 200
rcn3_4 acn3_4 cn3_4 200
rcn3_3 acn3_3 cn3_3 200
rcn3_2 acn3_2 cn3_2 200
rcn3_1 acn3_1 cn3_1 200
rcn3_0 acn3_0 cn3_0 200
rcn4_7 acn4_7 cn4_7 200
rcn4_6 acn4_6 cn4_6 200
rcn4_5 acn4_5 cn4_5 200
rcn4_4 acn4_4 cn4_4 200
rcn4_3 acn4_3 cn4_3 200
rcn4_2 acn4_2 cn4_2 200
rcn4_1 acn4_1 cn4_1 200
rcn4_0 acn4_0 cn4_0 200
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
+ v(xdut.c0_0) v(xdut.c0_1) v(xdut.c0_2) v(xdut.c0_3) v(xdut.c0_4) v(xdut.c0_5) v(xdut.c0_6) v(xdut.c0_7)
+ v(xdut.c1_0) v(xdut.c1_1) v(xdut.c1_2) v(xdut.c1_3) v(xdut.c1_4) v(xdut.c1_5) v(xdut.c1_6) v(xdut.c1_7)
+ v(xdut.c2_0) v(xdut.c2_1) v(xdut.c2_2) v(xdut.c2_3) v(xdut.c2_4) v(xdut.c2_5) v(xdut.c2_6) v(xdut.c2_7)
+ v(xdut.c3_0) v(xdut.c3_1) v(xdut.c3_2) v(xdut.c3_3) v(xdut.c3_4) v(xdut.c3_5) v(xdut.c3_6) v(xdut.c3_7)
+ v(xdut.c4_0) v(xdut.c4_1) v(xdut.c4_2) v(xdut.c4_3) v(xdut.c4_4) v(xdut.c4_5) v(xdut.c4_6) v(xdut.c4_7)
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
wrdata {$run}.waves v(clk_ref) v(ch2) v(ch1) v(ch0) v(cg2) v(cg1) v(cg0) v(cj1) v(cj0) v(xdut.osc) v(locked) v(done) v(xdut.c0_0) v(xdut.c0_1) v(xdut.c0_2) v(xdut.c0_3) v(xdut.c0_4) v(xdut.c0_5) v(xdut.c0_6) v(xdut.c0_7) v(xdut.c1_0) v(xdut.c1_1) v(xdut.c1_2) v(xdut.c1_3) v(xdut.c1_4) v(xdut.c1_5) v(xdut.c1_6) v(xdut.c1_7) v(xdut.c2_0) v(xdut.c2_1) v(xdut.c2_2) v(xdut.c2_3) v(xdut.c2_4) v(xdut.c2_5) v(xdut.c2_6) v(xdut.c2_7) v(xdut.c3_0) v(xdut.c3_1) v(xdut.c3_2) v(xdut.c3_3) v(xdut.c3_4) v(xdut.c3_5) v(xdut.c3_6) v(xdut.c3_7) v(xdut.c4_0) v(xdut.c4_1) v(xdut.c4_2) v(xdut.c4_3) v(xdut.c4_4) v(xdut.c4_5) v(xdut.c4_6) v(xdut.c4_7) v(xdut.f0) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.f8) v(xdut.f9) v(xdut.f10) v(xdut.f11) v(xdut.f12) v(xdut.f13) v(xdut.f14) v(xdut.f15) v(xdut.f16) v(xdut.f17) v(xdut.f18) v(xdut.f19) v(xdut.f20) v(xdut.f21) v(xdut.f22) v(xdut.f23) v(xdut.f24) v(xdut.f25) v(xdut.f26) v(xdut.f27) v(xdut.f28) v(xdut.f29) v(xdut.f30)
echo DONE
.endc
.end
