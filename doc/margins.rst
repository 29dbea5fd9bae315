.. ---------------------------------------------------------------------------
.. margins.rst  Margins with wires doubled and at the range crossings
.. ---------------------------------------------------------------------------

=====================================================
Margins With Wires Doubled and at the Range Crossings
=====================================================

Nothing analog of the clock generator is drawn on ASAP7, so every internal
net of the schematics carries an estimate of its wire, wire_ff = 0.15 fF,
and each leaf its 20 fF load. Section 1 stands in for layout:
every bench was run again with the estimate doubled. Section 2 records the
benches run at the crossings of the specification's supply, temperature and
capacitor ranges, which the three sign-off corners do not reach.

1. Wires Doubled
================

The counter, droop, carry, spine and model benches were run at every corner,
and the jitter and power benches at tt, with wire_ff = 0.30 fF (make
wire-study with its bench list cut to these, which calls bench/study.py run
wires, one ``signoff sim ... --at wire_ff=0.30`` a bench and corner). The
runs are of commit 2d479af, whose design is that of commit 3d737f0. The ring
and loop benches were not run with doubled wires on this design. The figures
at 0.15 fF are those of the whole ``signoff run`` of ``.ci/run`` on a clean
clone of commit 3d737f0. Both come from the schematic, and from the model
fitted to it for the model bench's rows.

The table below gives each binding and project row at its worst corner at
either wire estimate, the change of its margin, and whether it is met with
the wires doubled. It is printed by ``bench/study.py wires`` from the two
runs' values.csv files. "not run" marks a row with no figure at 0.30 fF. A
corner that printed no figure does not enter its row's worst, so the rows
below that read met hide three corners with no figure: at ss the droop and
spine benches found no code that reaches 3.0 GHz with their leaves loaded
(the counter bench's ring reads 3.04 GHz at code 0 there), so droop_stretch,
the two leaf_duty_systematic rows and duty_low and duty_high have no ss
figure, and the model bench at ss printed no supply-step figure because the
ring did not lock again after +35 mV at T = 384 within the run.

===========================  ====================  ==============  ==============  =============  =============
Row                          Limit                 Wire 0.15 fF    Wire 0.30 fF    Margin change  At 0.30 fF
===========================  ====================  ==============  ==============  =============  =============
counter_top_frequency        ≤ 0 samples           0 (tt)          2 (tt)          -2             missed
counter_coverage             ≥ 64 edges            94 (ss)         94 (tt)         +0             met
counter_phase_coverage       ≤ 0 bins              0 (tt)          0 (tt)          +0             met
count_margin                 ≥ 10 ps               18.05 (ff)      25.49 (ff)      +7.44          met
carry_period                 ≥ -0.5 %              -0.08721 (ff)   -0.06463 (ff)   +0.0226        met
leaf_duty_systematic_low     ≥ 49 %                49.62 (ss)      50.31 (tt)      +0.69          met
leaf_duty_systematic_high    ≤ 51 %                50.33 (ff)      50.43 (ff)      -0.105         met
fine_span_all_node           ≥ 1.5 all-node steps  1.661 (ff)      not run
ring_sum_law                 ≤ 0.2 %               0.1103 (ss)     not run
fine_span_floor              ≥ 1.5 steps of C      5.595 (ff)      not run
model_fit_error              ≤ 1 %                 0.2994 (ss)     0.3028 (ss)     -0.0034        met
droop_overshoot              ≤ 1 %                 0.8695 (ss)     0.841 (ss)      +0.0285        met
droop_losses                 ≤ 0 events            1 (ff)          1 (tt)          +0             missed
retarget_overshoot           ≤ 1 %                 0.2524 (tt)     1.714 (ff)      -1.46          missed
supply_step_unlocked_cycles  ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
supply_step_relock           ≤ 10 us               0 (tt)          0 (tt)          +0             met
supply_step_overshoot        ≤ 1 %                 0.8463 (ss)     0.9627 (tt)     -0.116         met
lock_time_goal               ≤ 10 us               7.432 (tt)      7.432 (tt)      +0             met
bandwidth_low_goal           ≥ 0.6 MHz             0.7544 (ff)     0.726 (ff)      -0.0284        met
bandwidth_high_goal          ≤ 1.6 MHz             1.119 (ff)      1.185 (ff)      -0.0659        met
bandwidth_split              ≤ 10 %                1.728 (ss)      22.68 (ff)      -21            missed
lock_fine_code_error         ≤ 2 codes             0.07477 (ff)    not run
step_agreement_goal          ≤ 10 %                1.935 (tt)      not run
droop_trim_lock              ≤ 25 us               9.288 (tt)      not run
flow_coarse_skew             ≤ 170 ps              59.44 (tt)      not run
ring_fmax                    ≥ 3 GHz               3.474 (ss)      not run
ring_fmin                    ≤ 1.5 GHz             1.16 (ff)       not run
fine_span                    ≥ 1.5 coarse steps    7.643 (ss)      not run
lock_frequency_error         ≤ 0.1 %               0.0006906 (ff)  0.0006357 (ss)  +5.49e-05      met
lock_time                    ≤ 25 us               7.432 (tt)      7.432 (tt)      +0             met
bandwidth_low                ≥ 0.5 MHz             0.7544 (ff)     0.726 (ff)      -0.0284        met
bandwidth_high               ≤ 2 MHz               1.119 (ff)      1.185 (ff)      -0.0659        met
transistor_lock_typical      ≤ 0 cycles            0 (tt)          not run
transistor_lock              ≤ 0 cycles            0 (tt)          not run
lock_count                   ≤ 0 cycles            0 (tt)          not run
lock_correction_sign         ≤ 0 cycles            0 (tt)          not run
model_agreement              ≤ 20 %                1.935 (tt)      not run
droop_stretch                ≥ 3 %                 8.494 (ff)      8.509 (ff)      +0.0156        met
droop_stretch_goal           ≥ 4 %                 8.494 (ff)      8.509 (ff)      +0.0156        met (stretch)
duty_low                     ≥ 47 %                48.25 (ss)      49.15 (tt)      +0.906         met
duty_high                    ≤ 53 %                51.58 (tt)      51.78 (tt)      -0.204         met
period_jitter                ≤ 1.2 ps              0.3947 (tt)     0.3889 (tt)     +0.00581       met
accumulated_jitter           ≤ 2.5 ps              1.517 (tt)      1.415 (tt)      +0.102         met (stretch)
power                        ≤ 3 mW                0.7062 (tt)     0.7193 (tt)     -0.0132        met
logic_bench_failures         ≤ 0 checks            0 (tt)          not run
logic_bench_scenarios        ≥ 6 scenarios         23 (tt)         not run
reset_unknown_outputs        ≤ 0 outputs           0 (tt)          not run
flow_route_violations        ≤ 0 violations        0 (tt)          not run
flow_setup_slack             ≥ 0 ns                0.6329 (tt)     not run
flow_hold_slack              ≥ 0 ns                0.018 (tt)      not run
flow_derate                  ≥ 5 %                 5 (tt)          not run
===========================  ====================  ==============  ==============  =============  =============

With the wires doubled the design misses counter_top_frequency (2 count
errors at tt and at ss), droop_losses (one carry after a droop at tt and at
ff), retarget_overshoot (1.71% at ff), bandwidth_split (22.7% at ff), the
3.0 GHz code at ss in the droop and spine benches, and the relock at ss
after +35 mV. The ring's top frequency at ss falls with the low-closing
cells of bits 4 to 7, whose node-held devices load every node. In the wire
study of commit 29b933a, before those cells, the ring bench at ss read
3.11 GHz at code 0, the fine span 1.65 steps of C and every target locked,
and the counter bench read 3 count errors at ss. The ring bench of commit
e3e0292, before the low-closing cells, read the fine span at 1.609 to 1.627
steps of C at ss with doubled wires. The loss of relock at ss is the walk
of design review R19 and the loss of R20: the walk moved C by 52 steps in
2,100 cycles, and the loss then returned C to where the walk began. These
stand in signoff/pending as wires_doubled, with no fix attempted yet.

2. Crossings
============

Each block's shortest bench was run once at each crossing below, through
``signoff sim --corner CORNER --at ...`` (make crossings, which calls
bench/study.py run crossings). The counter bench runs the ring at code 0 and
so gives its top frequency, the droop and spine benches find the 3.0 GHz
codes of their own ring, and the model bench fits the model at the crossing
and runs the loop logic against it at the eight targets.

The crossings are listed in the table below.

=============  ================  ======================================
Crossing       Corner            Settings
=============  ================  ======================================
slow_cold      ss_0p665v_105c    temp = 0 °C
fast_hot_low   ff_0p735v_0c      temp = 105 °C, vdd = 0.665 V
slow_cap_low   ss_0p665v_105c    cap_scale = 0.9
fast_cap_high  ff_0p735v_0c      cap_scale = 1.1
=============  ================  ======================================

At slow process and 0 °C the carry bench first stopped on its own windows.
The ring runs at 0.87 GHz at coarse code 127 there, and the fixed 6 ns before
and after the carry held fewer than three settled leaf periods. The bench now
runs a carry again with its windows 2.5 times as long when that happens
(failure note 24), and the row is met. Every other run passed as first run.

The figures of every row at the crossings are listed below. The table is
printed by ``bench/study.py crossings`` from the runs' values.csv files. The
runs are of commit 7470614, except slow_cold's carry bench, which is of
commit 72b59dc, the same benches with the carry fix.

=============  =======  =========================  ========  =============
Crossing       Bench    Row                        Figure    Status
=============  =======  =========================  ========  =============
slow_cold      counter  counter_top_frequency      0         met
slow_cold      carry    carry_period               -0.09147  met
slow_cold      droop    droop_stretch              11.93     met
slow_cold      droop    droop_stretch_goal         11.93     met (stretch)
slow_cold      droop    leaf_duty_systematic_high  50.09     met
slow_cold      droop    leaf_duty_systematic_low   50.09     met
slow_cold      spine    duty_high                  51.92     met
slow_cold      spine    duty_low                   48.69     met
slow_cold      model    bandwidth_high             1.244     met
slow_cold      model    bandwidth_low              0.7632    met
slow_cold      model    droop_losses               0         met
slow_cold      model    droop_overshoot            0.886     met
slow_cold      model    lock_frequency_error       0.003759  met
slow_cold      model    lock_time                  16.88     met
slow_cold      model    retarget_overshoot         0.3837    met
fast_hot_low   counter  counter_top_frequency      0         met
fast_hot_low   carry    carry_period               -0.05577  met
fast_hot_low   droop    droop_stretch              9.942     met
fast_hot_low   droop    droop_stretch_goal         9.942     met (stretch)
fast_hot_low   droop    leaf_duty_systematic_high  49.99     met
fast_hot_low   droop    leaf_duty_systematic_low   49.99     met
fast_hot_low   spine    duty_high                  51.44     met
fast_hot_low   spine    duty_low                   48.8      met
fast_hot_low   model    bandwidth_high             1.109     met
fast_hot_low   model    bandwidth_low              0.6174    met
fast_hot_low   model    droop_losses               0         met
fast_hot_low   model    droop_overshoot            0.6107    met
fast_hot_low   model    lock_frequency_error       0.003384  met
fast_hot_low   model    lock_time                  16.88     met
fast_hot_low   model    retarget_overshoot         0.1922    met
slow_cap_low   counter  counter_top_frequency      0         met
slow_cap_low   carry    carry_period               -0.03924  met
slow_cap_low   droop    droop_stretch              10.24     met
slow_cap_low   droop    droop_stretch_goal         10.24     met (stretch)
slow_cap_low   droop    leaf_duty_systematic_high  49.59     met
slow_cap_low   droop    leaf_duty_systematic_low   49.59     met
slow_cap_low   spine    duty_high                  51.36     met
slow_cap_low   spine    duty_low                   48.3      met
slow_cap_low   model    bandwidth_high             1.212     met
slow_cap_low   model    bandwidth_low              0.7481    met
slow_cap_low   model    droop_losses               0         met
slow_cap_low   model    droop_overshoot            0.8713    met
slow_cap_low   model    lock_frequency_error       0.001255  met
slow_cap_low   model    lock_time                  16.88     met
slow_cap_low   model    retarget_overshoot         0.3732    met
fast_cap_high  counter  counter_top_frequency      0         met
fast_cap_high  carry    carry_period               -0.056    met
fast_cap_high  droop    droop_stretch              8.49      met
fast_cap_high  droop    droop_stretch_goal         8.49      met (stretch)
fast_cap_high  droop    leaf_duty_systematic_high  50.45     met
fast_cap_high  droop    leaf_duty_systematic_low   50.45     met
fast_cap_high  spine    duty_high                  51.67     met
fast_cap_high  spine    duty_low                   49.39     met
fast_cap_high  model    bandwidth_high             1.236     met
fast_cap_high  model    bandwidth_low              0.6102    met
fast_cap_high  model    droop_losses               0         met
fast_cap_high  model    droop_overshoot            0.8097    met
fast_cap_high  model    lock_frequency_error       0.003612  met
fast_cap_high  model    lock_time                  16.88     met
fast_cap_high  model    retarget_overshoot         0.3907    met
=============  =======  =========================  ========  =============

The ring's top frequency at code 0 was 3.76 GHz at slow_cold, 3.95 GHz at
slow_cap_low, 6.04 GHz at fast_hot_low and 6.84 GHz at fast_cap_high, so
3.0 GHz is reached at every crossing, at coarse code 9 on the slowest. The
highest frequency of any search trial in the model was 4.87 GHz, at
fast_cap_high, under the 5 GHz that the band search is held to. Every row is
met at every crossing, and the lowest bandwidth, 0.610 MHz at fast_cap_high,
is above the 0.5 MHz that the fast corner itself misses (signoff/pending).
The ring bench, whose fmin and fine-span rows need all 256 codes, the loop
bench and the jitter and power benches were not run at the crossings.
