.. ---------------------------------------------------------------------------
.. margins.rst  Margins with wires doubled and at the range crossings
.. ---------------------------------------------------------------------------

=====================================
Margins With Wires Doubled and Across
=====================================

Nothing analog of the clock generator is drawn on ASAP7, so every net of the
schematics carries an estimate of its wire, wire_ff = 0.15 fF on the short
nets and scaled from it on the long ones. Section 1 stands in for layout:
every bench was run again with the estimate doubled. Section 2 records the
benches run at the crossings of the specification's supply, temperature and
capacitor ranges, which the three sign-off corners do not reach.

1. Wires Doubled
================

WIRES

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
fast_cap_high, under the 5 GHz of the prescaler's project row. Every row is
met at every crossing, and the lowest bandwidth, 0.610 MHz at fast_cap_high,
is above the 0.5 MHz that the fast corner itself misses (signoff/pending).
The ring bench, whose fmin and fine-span rows need all 256 codes, the loop
bench and the jitter and power benches were not run at the crossings.
