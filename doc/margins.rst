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

Every bench whose rows wires can move was run with wire_ff = 0.30 fF: the
ring, counter, droop, carry, spine, model and loop benches at every corner and
the jitter and power benches at tt (make wire-study, which calls
bench/study.py run wires, one ``signoff sim ... --at wire_ff=0.30`` a bench
and corner). The model and loop benches, which run the logic, ran on commit
f5ecd8e, whose logic is this version's. The other benches ran on commit
5aec9d5, whose blocks and benches were this version's but for the tap
buffer and spine of failure note 76 (commit 596ef19), which the study has
not run: the other commits after it change only the logic, which those
benches do not run. The figures at
0.15 fF are those of the whole ``signoff run`` of ``.ci/run`` on a clean
clone of commit d870320, whose logic is that of f5ecd8e (README section 7).
Both come from the schematic, and from the model fitted to it for the model
bench's rows.

The table below gives each binding and project row at its worst corner at
either wire estimate, the change of its margin, and whether it is met with
the wires doubled. It is printed by ``bench/study.py wires`` from the runs'
values.csv files. "not run" marks a row with no figure at 0.30 fF: the
logic and reset rows, which no wire estimate changes. The flow rows, which
no wire estimate changes either, are left out: the flow bench of the run of
commit d870320 did not finish within its 55 minutes and printed no figure.

===========================  ====================  ==============  ==============  =============  =============
Row                          Limit                 Wire 0.15 fF    Wire 0.30 fF    Margin change  At 0.30 fF
===========================  ====================  ==============  ==============  =============  =============
counter_top_frequency        ≤ 0 samples           0 (tt)          0 (tt)          +0             met
counter_coverage             ≥ 64 edges            94 (ss)         94 (ss)         +0             met
counter_phase_coverage       ≤ 0 bins              0 (tt)          0 (tt)          +0             met
count_margin                 ≥ 10 ps               20.79 (ff)      29.55 (ff)      +8.76          met
carry_period                 ≥ -0.5 %              -0.1121 (ff)    -0.1283 (ff)    -0.0162        met
leaf_duty_systematic_low     ≥ 49 %                49.64 (ss)      49.87 (ss)      +0.224         met
leaf_duty_systematic_high    ≤ 51 %                50.31 (ff)      50.44 (ff)      -0.125         met
fine_span_all_node           ≥ 1.5 all-node steps  1.673 (ss)      0.3584 (ss)     -1.31          missed
ring_sum_law                 ≤ 0.2 %               0.1204 (ff)     0.11 (ss)       +0.0103        met
fine_span_floor              ≥ 1.5 steps of C      5.607 (ff)      1.658 (ss)      -3.95          met
ring_fmax_count              ≤ 7.75 GHz            7.48 (ff)       6.674 (ff)      +0.806         met
model_fit_error              ≤ 1 %                 0.3479 (ss)     0.3355 (ss)     +0.0124        met
droop_overshoot              ≤ 1 %                 0.8606 (tt)     0.86 (ss)       +0.000575      met
droop_losses                 ≤ 0 events            0 (tt)          0 (tt)          +0             met
retarget_overshoot           ≤ 1 %                 0.2717 (tt)     0.1994 (tt)     +0.0723        met
supply_step_unlocked_cycles  ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
supply_step_relock           ≤ 10 us               0 (tt)          0 (tt)          +0             met
supply_step_overshoot        ≤ 1 %                 0.559 (ss)      0.5444 (ff)     +0.0146        met
lock_time_goal               ≤ 10 us               7.432 (tt)      7.432 (tt)      +0             met
bandwidth_low_goal           ≥ 0.6 MHz             0.7544 (ff)     0.7426 (tt)     -0.0117        met
bandwidth_high_goal          ≤ 1.6 MHz             1.161 (ff)      1.219 (tt)      -0.0576        met
bandwidth_split              ≤ 10 %                2.934 (ff)      6.829 (ff)      -3.89          met
lock_fine_code_error         ≤ 2 codes             0.1955 (ff)     0.3411 (ff)     -0.146         met
step_agreement_goal          ≤ 10 %                3.195 (ss)      1.707 (tt)      +1.49          met
droop_trim_lock              ≤ 25 us               9.288 (tt)      not run
ring_fmax                    ≥ 3 GHz               4.022 (ss)      3.445 (ss)      -0.577         met
ring_fmin                    ≤ 1.5 GHz             1.16 (ff)       1.157 (ff)      +0.00286       met
fine_span                    ≥ 1.5 coarse steps    7.482 (ff)      1.658 (ss)      -5.82          met
lock_frequency_error         ≤ 0.1 %               0.0007171 (tt)  0.0009262 (ff)  -0.000209      met
lock_time                    ≤ 25 us               7.432 (tt)      7.432 (tt)      +0             met
bandwidth_low                ≥ 0.5 MHz             0.7544 (ff)     0.7426 (tt)     -0.0117        met
bandwidth_high               ≤ 2 MHz               1.161 (ff)      1.219 (tt)      -0.0576        met
transistor_lock_typical      ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
transistor_lock              ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
lock_count                   ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
lock_correction_sign         ≤ 0 cycles            0 (tt)          0 (tt)          +0             met
model_agreement              ≤ 20 %                3.195 (ss)      1.707 (tt)      +1.49          met
droop_stretch                ≥ 3 %                 8.123 (ff)      8.108 (ff)      -0.0143        met
droop_stretch_goal           ≥ 4 %                 8.123 (ff)      8.108 (ff)      -0.0143        met (stretch)
duty_low                     ≥ 47 %                48.28 (ss)      48.37 (ss)      +0.0913        met
duty_high                    ≤ 53 %                51.6 (ss)       51.9 (ss)       -0.305         met
period_jitter                ≤ 1.2 ps              0.391 (tt)      0.3837 (tt)     +0.00733       met
accumulated_jitter           ≤ 2.5 ps              1.431 (tt)      1.309 (tt)      +0.122         met (stretch)
power                        ≤ 3 mW                0.6899 (tt)     0.7151 (tt)     -0.0252        met
logic_bench_failures         ≤ 0 checks            0 (tt)          not run
logic_bench_scenarios        ≥ 6 scenarios         23 (tt)         not run
reset_unknown_outputs        ≤ 0 outputs           0 (tt)          not run
===========================  ====================  ==============  ==============  =============  =============

With the wires doubled every row is met but one. fine_span_all_node reads
0.358 all-node steps at ss (0.360 at tt and ff): the fine unit is sized to
the largest step of C with the wires doubled, and in all-node steps the row
holds only at the corners' own wires, as the staggered code asks (the fine
span in steps of C reads 1.66 at ss). It stands in signoff/pending as
wires_doubled. The supply-step rows, which the study of commit 0310cce
missed at tt (1.207%) and ss (no relock after +35 mV at T = 384), are met
on the supply walk of design review R19 and R20 (failure note 73):
supply_step_overshoot reads 0.320%, 0.380% and 0.544% at tt, ss and ff,
and lock held after every step. Between the model bench's targets, model
runs outside the benches still find two misses with the wires doubled,
2.158% at tt after -10 mV with a 10 µs ramp at T = 512 and 1.164% at ss
after -35 mV with a 10 µs ramp at T = 577, which stand in signoff/pending
as supply_step_all_targets. The counter, droop and spine benches, which
missed at tt and ss in the study of commit 2d479af, meet their rows: no
count error, and 3.0 GHz reached at ss with the ring at 3.445 GHz at code 0.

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
The spine bench's lowest and highest leaf of a chip at three sigma, which
the runs above did not print, are sign-off rows at slow_cold
(leaf_duty_3sigma_low_slow_cold and _high_slow_cold), so that crossing is
run in every sign-off run.
