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

Every bench was run at every corner of its rows with wire_ff = 0.30 fF
(make wire-study, which calls bench/study.py run wires, one ``signoff sim
... --at wire_ff=0.30`` a bench and corner). The runs are of commit 72b59dc,
except the ring, model and loop benches at ss, which are of commit a260dc5:
at ss the ring at code 0 now runs slower than the benches' settling bound,
and those benches first stopped there until they learnt to stretch their
windows (same figures at the corners' own wires). The figures at 0.15 fF
are those of the whole ``signoff run`` of ``.ci/run`` on a clean clone of
commit a260dc5. Both come from the schematic, and from the model fitted to
it for the model bench's rows.

The table below gives each binding and project row at its worst corner at
either wire estimate, the change of its margin, and whether it is met with
the wires doubled. It is printed by ``bench/study.py wires`` from the two
runs' values.csv files. "not run" marks a row with no figure at 0.30 fF. The
model bench printed no bandwidth at any corner because some target did not
lock, and the logic and reset benches do not depend on wires. At 0.15 fF
bandwidth_low misses at ff and stands in signoff/pending (failure note 20).

=========================  ==================  =============  ============  =============  ================
Row                        Limit               Wire 0.15 fF   Wire 0.30 fF  Margin change  At 0.30 fF
=========================  ==================  =============  ============  =============  ================
counter_top_frequency      ≤ 0 edges           0 (tt)         0 (tt)        +0             met
carry_period               ≥ -0.5 %            -0.09194 (ss)  -0.1151 (ff)  -0.0232        met
leaf_duty_systematic_low   ≥ 49 %              49.63 (ss)     49.85 (ss)    +0.221         met
leaf_duty_systematic_high  ≤ 51 %              50.37 (ff)     50.48 (ff)    -0.109         met
droop_overshoot            ≤ 1 %               0.8933 (tt)    0.8674 (ss)   +0.0259        met
droop_losses               ≤ 0 events          0 (tt)         0 (tt)        +0             met
retarget_overshoot         ≤ 1 %               0.5197 (tt)    0.2723 (ss)   +0.247         met
ring_fmax                  ≥ 3 GHz             3.541 (ss)     3.084 (ss)    -0.457         met
ring_fmin                  ≤ 1.5 GHz           1.168 (ff)     1.165 (ff)    +0.0029        met
fine_span                  ≥ 1.5 coarse steps  2.118 (ss)     0.4503 (ss)   -1.67          missed
lock_frequency_error       ≤ 0.1 %             0.00287 (ss)   3.189 (tt)    -3.19          missed
lock_time                  ≤ 25 us             16.88 (tt)     76.84 (tt)    -60            missed
bandwidth_low              ≥ 0.5 MHz           0.4969 (ff)    not run
bandwidth_high             ≤ 2 MHz             1.274 (ff)     not run
transistor_lock_typical    ≤ 0 cycles          0 (tt)         0 (tt)        +0             met
transistor_lock            ≤ 0 cycles          0 (tt)         0 (tt)        +0             met
lock_count                 ≤ 0 cycles          0 (tt)         0 (tt)        +0             met
lock_correction_sign       ≤ 0 cycles          0 (tt)         0 (tt)        +0             met
model_agreement            ≤ 20 %              14.84 (tt)     19.3 (ff)     -4.46          met
droop_stretch              ≥ 3 %               8.451 (ff)     8.462 (ff)    +0.0118        met
droop_stretch_goal         ≥ 4 %               8.451 (ff)     8.462 (ff)    +0.0118        met (stretch)
duty_low                   ≥ 47 %              48.26 (ss)     48.34 (ss)    +0.0809        met
duty_high                  ≤ 53 %              51.6 (tt)      51.83 (ss)    -0.233         met
period_jitter              ≤ 1.2 ps            0.5898 (tt)    0.5835 (tt)   +0.0063        met
accumulated_jitter         ≤ 2.5 ps            3.799 (tt)     3.716 (tt)    +0.0828        missed (stretch)
power                      ≤ 3 mW              0.6861 (tt)    0.6914 (tt)   -0.00535       met
logic_bench_failures       ≤ 0 checks          0 (tt)         not run
logic_bench_scenarios      ≥ 6 scenarios       17 (tt)        not run
reset_unknown_outputs      ≤ 0 outputs         0 (tt)         not run
=========================  ==================  =============  ============  =============  ================

Three binding rows fail with the wires doubled, and they share one cause.
The fine span falls to 0.45 of the largest coarse step at every corner
(0.454 tt, 0.450 ss, 0.467 ff), because the small coarse cells lose a large
part of their step to the bottom-plate wire and the coarse steps at the
major carries grow to several LSB (failure note 25). Targets whose codes lie
beside such a carry then have no code that reaches them, and the model
bench finds no lock at T = 403 and 512 at tt (error 3.19%, run length
76.8 µs), locks late at T = 384 and 385 at ss (0.178%, 33.1 µs, codes
beside the 47/48 carry) and finds no lock at T = 512 at ff (0.157%,
65.8 µs, beside the 127/128 carry). No fix that keeps the other rows was
found, so the bank holds these rows only while every bottom-plate net stays
near its 0.15 fF estimate. The item stands in signoff/pending as bank_wires_doubled.

The top frequency at ss falls from 3.54 to 3.08 GHz, 3% above its row, and
3.0 GHz is then reached only at coarse code 0 (loop and spine benches at
ss). Every other row holds with little change. The step agreement of the
loop bench rises to 19.3% at ff, against 20%, with a lock on coarse code 67
whose fine code 7 lies near the bank's end.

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
