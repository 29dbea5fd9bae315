.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================================
Design Review of the Adaptive Ring Clock
=========================================

1. Findings of the First Review
===============================

The plan was reviewed before design work against the specification alone.
The table below lists each fault that the review could show with a failing
case, the fix taken into the design, and the bench or test that covers it
now. "Pending" names the bench that will cover it and stands in
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bottom-plate wire and switch drain stay on an open bank cell, so a
       cell sized on C alone switches less than its weight. The fine span
       at the 127/128 carry falls to 0.7 coarse step and a target near
       1.68 GHz (typical) cannot be held.
     - high
     - Every coarse bit and the fine unit are solved from
       C²/(C+Cx) = step, with Cx the design bottom-plate wire plus the
       switch drain (analog/cap_coarse.sp, analog/cap_fine.sp).
     - ring bench, fine_span_steps over all 256 codes at every corner.
       The wire study at wire_ff = 0.30 is pending.
   * - R2
     - A plain binary band search with short windows misreads code 128 at
       1.574 GHz about one start in five and ends 15 codes away.
     - high
     - Redundant two-sided search with windows of 600/step cycles and one
       repeat.
     - Pending: model bench at 1.5742 GHz and the logic bench cold-start
       scenario. The search is not built yet.
   * - R3
     - A fast-to-slow frequency ratio of 1.7 was assumed. The kit gives
       about 1.9, and more with the ±10% capacitor spread, so fmin fails
       at the fast corner.
     - high
     - Closed-to-open capacitance ratio of at least 5 at every corner,
       from measured rings. The prescaler and counter are benched at the
       fast-corner top of the ring.
     - ring bench fmax_ghz and fmin_ghz at every corner; counter bench
       (project row counter_top_frequency). The model's assertion that the
       search stays below 5 GHz is pending.
   * - R4
     - Proportional gain 0.025/G puts the closed-loop bandwidth at 1.5 to
       2.6 MHz once the IIR and three cycles of latency are counted.
     - high
     - Proportional gain 0.015/G, integral zero at 0.2 MHz, IIR in the
       phase budget (rtl/ctrl_filter.sv reset values).
     - Pending: model bench bw_min_mhz and bw_max_mhz.
   * - R5
     - A whole transistor loop long enough to read 0.1% would take over 30
       minutes, and its ±2 ring cycles of detector wander hide 0.1% anyway.
     - high
     - The transistor loop shows lock, count and correction sign. The mean
       frequency error comes from the model over 8000 ring cycles.
     - loop bench at every corner, in the two-run form: unlocked_cycles
       from a settling run on a behavioural ring fitted at the corner,
       count_errors and wrong_sign from the whole transistor deck started in
       lock. The whole deck from presets through the hold window took 57
       minutes of CPU at typical and locked at reference cycle 73 with no
       unlocked cycle (make loop-whole, outside CI). The model rows are
       pending.
   * - R6
     - One threshold offset per device gives 0.74% rms duty error at the
       ring tap and about 3% worst leaf over a 13-stage spine.
     - medium
     - Duty-critical devices as repeated one-fin instances, spine of two
       fanout-4 levels (analog/spine.sp).
     - Pending: spine bench duty_min_pct and duty_max_pct over 16 seeds.
   * - R7
     - A droop inside the trim window reads the fine span short, and
       cal_fail then leaves the loop open until reset.
     - medium
     - Trim counts as eight sub-counts, repeated when two differ by more
       than two edges. cal_fail only after a repeated calibration fails.
     - Pending: logic bench scenario with a droop in the trim window. The
       trim is not built yet.
   * - R8
     - 512 code settings of about 3 ns on the whole block take 15 to 40
       minutes a corner.
     - medium
     - The ring bench loads the ring with the input stages of its next
       blocks only and steps the codes inside a few long transients.
     - ring bench prints its CPU time (cpu_s) at every corner.

2. Cases of the Second Review
=============================

The second review worked three cases through the plan. Each is entered
below with its state in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - State
   * - C1
     - After calibration at 1.5 GHz, target writes up to 3.0 GHz keep the
       old trim. The fine gain grows with frequency squared, so the
       proportional gain ends four times too high and the bandwidth near
       4 MHz.
     - high
     - Search and trim run again after every accepted target change,
       including one held during calibration.
     - Not built yet (sequencer and trim). Listed in signoff/pending.
   * - C2
     - A coarse carry from 63 to 64 in lock opens the low bits before the
       slow bit-6 gate closes, so the bank passes near code 0 and one leaf
       period comes out about 6% short.
     - high
     - Bank drivers that close switches before any opens, so that a carry
       can only lengthen a period.
     - Still open, and shown: the carry bench steps the code through the
       kit inverters and finds the worst leaf period 5.3% short at tt
       (63 to 64), 2.6% short at ff and 0.4% long at ss. The project row
       carry_period (at least -0.5%) stands in signoff/pending.
   * - C3
     - A 7 mV supply step between the fine-0 and fine-31 trim counts at
       1.5 GHz makes the measured span 2 edges instead of 10, so the gain
       is five times too high, and no sub-count check sees it.
     - high
     - Split the fine-0 count around the fine-31 count and repeat the trim
       when the halves differ by more than two edges.
     - Not built yet (trim). Listed in signoff/pending.
