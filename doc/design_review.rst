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
signoff/pending until then. The runs named are sign-off runs of the
schematic (transistor benches), of the real-number model (model, loop and
jitter benches) or of the logic against the model (rtl bench). At each
corner the model is fitted to one table of block measurements of the
schematic, which the first of the model, loop and jitter benches to need it
measures in the same sign-off run and the others read. The rtl bench runs
the model on parameter files kept in the project.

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
       The wire study at wire_ff = 0.30 (doc/margins.rst, section 1)
       found the fine span at 0.45 steps, which stands open as
       bank_wires_doubled (doc/failures.rst note 25).
   * - R2
     - A plain binary band search with short windows misreads code 128 at
       1.574 GHz about one start in five and ends 15 codes away.
     - high
     - Redundant two-sided search with windows of 600/step cycles and one
       repeat (rtl/ctrl_seq.sv). The windows were lengthened further for
       R9.
     - model bench, T = 403 (1.5742 GHz) among its eight targets at every
       corner, cold start from reset; logic bench scenario cold_1574.
   * - R3
     - A fast-to-slow frequency ratio of 1.7 was assumed. The kit gives
       about 1.9, and more with the ±10% capacitor spread, so fmin fails
       at the fast corner.
     - high
     - Closed-to-open capacitance ratio of at least 5 at every corner,
       from measured rings. The prescaler and counter are benched at the
       fast-corner top of the ring.
     - ring bench fmax_ghz and fmin_ghz at every corner; counter bench
       (project row counter_top_frequency). The model bench prints
       max_search_ghz, the highest ring frequency of any search trial over
       its eight targets at every corner.
   * - R4
     - Proportional gain 0.025/G puts the closed-loop bandwidth at 1.5 to
       2.6 MHz once the IIR and three cycles of latency are counted.
     - high
     - Proportional gain 0.015/G, integral zero at 0.2 MHz, IIR in the
       phase budget (rtl/ctrl_filter.sv reset values).
     - model bench bw_min_mhz and bw_max_mhz at every target and corner,
       printed beside bw_lin_min_mhz and bw_lin_max_mhz from the loop's
       linear equations for the gains the trim set: 0.497 to 1.274 MHz
       measured against 0.976 to 0.994 MHz linear over the three corners
       in the sign-off run of commit 256da1f, after the phase sweep of
       doc/failures.rst note 18, with the lowest, at ff and T = 384, under
       0.5 MHz (note 20). In run C, the whole sign-off run of commit
       1152cdb, the model bench read 0.852 to 1.125 MHz measured against
       0.976 to 0.994 MHz linear, after the ring-cycle count and the
       staggered runs of notes 20 and 37.
   * - R5
     - A whole transistor loop long enough to read 0.1% would take over 30
       minutes, and its ±2 ring cycles of detector wander hide 0.1% anyway.
     - high
     - The transistor loop shows lock, count and correction sign. The mean
       frequency error comes from the model over 8000 ring cycles.
     - loop bench at every corner, in the two-run form: unlocked_cycles
       from two settling runs of the model fitted at the corner (a start
       near lock and one two coarse codes away that must carry), count_errors
       and wrong_sign from the whole transistor deck started at the model's
       lock codes with a phase step. model bench freq_error_pct over at
       least 80,000 ring cycles in lock at every target. The whole deck
       from presets through the hold window took 57 minutes of CPU at
       typical with the first loop logic (make loop-whole, outside CI).
   * - R6
     - One threshold offset per device gives 0.74% rms duty error at the
       ring tap and about 3% worst leaf over a 13-stage spine.
     - medium
     - Duty-critical devices as repeated one-fin instances, spine of two
       fanout-4 levels (analog/spine.sp).
     - spine bench duty_min_pct and duty_max_pct over 16 seeds, 48.26% to
       51.60% over the three corners in the sign-off run of commit 256da1f.
       The systematic part is held too: the droop bench prints the leaf
       duty with no mismatch before the droop, against the project rows
       leaf_duty_systematic_low and _high (49% to 51%), 49.63% to 50.37%
       over the three corners in that run, after the spine's second stage
       was skewed (doc/failures.rst note 7).
   * - R7
     - A droop inside the trim window reads the fine span short, and
       cal_fail then leaves the loop open until reset.
     - medium
     - Trim counts as eight sub-counts, repeated when two differ by more
       than two edges. cal_fail only after a repeated calibration fails.
     - logic bench scenario droop_in_trim: the trim repeats and ends with a
       sound gain, no cal_fail.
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
     - logic bench scenario retarget_1500_3000: after a change from 1.5 to
       3.0 GHz in lock the read-back KP matches 0.015/G for the new G within
       the mantissa's resolution. A write during calibration is held and
       starts a new calibration (ctrl_tb scenario 22).
   * - C2
     - A coarse carry from 63 to 64 in lock opens the low bits before the
       slow bit-6 gate closes, so the bank passes near code 0 and one leaf
       period comes out about 6% short.
     - high
     - Bank drivers that close switches before any opens, so that a carry
       can only lengthen a period.
     - Fixed by analog/bankdrv.sp (doc/failures.rst note 6). The carry
       bench steps five carries, up and down, through these drivers: worst
       leaf period -0.38% (tt), -0.39% (ss), -0.49% (ff) against the
       project row carry_period of at least -0.5%. The remaining figure is
       the cycle-to-cycle alternation of the leaf period, not the carry.
   * - C3
     - A 7 mV supply step between the fine-0 and fine-31 trim counts at
       1.5 GHz makes the measured span 2 edges instead of 10, so the gain
       is five times too high, and no sub-count check sees it.
     - high
     - Split the fine-0 count around the fine-31 count and repeat the trim
       when the halves differ by more than two edges.
     - logic bench scenario step_in_trim: a 7 mV step between the counts
       makes the trim repeat, and the gain ends sound.

3. Findings of the Third Review
===============================

The start-up, calibration and loop plan was read again against the
measured tuning tables of all three corners and the loop logic as built,
with a cycle-by-cycle model of that logic, and five faults were shown.
A sixth point, that any loop on accumulated phase wins back the cycles a
droop stretched, was added with R10.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A new code reaches the count three reference cycles later. With two
       settling cycles the step-40 trial at the fast corner near 1.5 GHz
       misreads about one start in ten and the search ends outside the
       fine span.
     - high
     - Five settling cycles before each window (one register more than
       the three of the plan), windows of 12, 40, 57, 85, 170, 300, 300,
       600 and 600 cycles, and a last trial that keeps its code when its
       count is within two edges of the target (rtl/ctrl_seq.sv,
       doc/failures.rst note 11).
     - model bench at T = 384 and 385 at every corner; logic bench
       scenarios slip_plus and slip_minus, which move every trial's count
       by one edge; ctrl_tb scenario 23, one slip of either sign in each of
       the nine trials at five targets.
   * - R10
     - After a long droop at the fast corner near 1.5 GHz the carries hunt
       and the loop wins back the lost cycles, running the fabric above
       its target.
     - high
     - Carries from the integrator alone, none while the phase accumulator
       sits at its bound; the accumulator bounded at ±T/2 in lock so a
       droop's cycles are forgiven and the proportional term after it is at
       most 0.75% of frequency; loss judged on the accumulator held at its
       bound for 512 cycles (rtl/ctrl_phase.sv, rtl/ctrl_lock.sv).
     - model bench project rows droop_overshoot (at most 1%) and
       droop_losses (none) for 3% and 4% droops held 0.2 and 1 us at
       T = 384 and 768; logic bench scenario droop_in_lock with the
       fast-corner-like parameters.
   * - R11
     - The bench plan added to 189 CPU-minutes before any planted fault.
     - high
     - Ring bench timed on a pilot fit (doc/failures.rst note 13), one
       transistor step run in the loop bench, model runs of a few seconds.
     - Every bench prints cpu_s. The README keeps the CPU table by bench
       and corner.
   * - R12
     - A target change in lock restarted the search from 128 and ran the
       fabric at up to 3.77 GHz.
     - medium
     - Retarget from the current code approaching from the slow side, trim
       two codes slower than the final code (rtl/ctrl_seq.sv).
     - model bench project row retarget_overshoot (at most 1% above the
       higher target) over 767 to 768, 768 to 384 and 384 to 768; logic
       bench scenarios retarget_1500_3000 and retarget_767_768.
   * - R13
     - Sub-counts of 111 and 112 cycles differ by three edges at 3.0 GHz,
       so the trim repeats for ever.
     - medium
     - Eight equal sub-counts of 112 cycles.
     - model bench at T = 767 and 768 at every corner; ctrl_tb trim
       checks.


4. Findings of the Fourth Review
================================

The design as landed was read against its sign-off run (26 of 31 items, the
lowest bandwidth 0.497 MHz at ff and T = 384) and the plan of a second loop
(architecture section 10). Five faults were shown. R14, R15, R17 and R18
were built in the ring-cycle count issue, and R16 with the node-staggered
coarse codes that followed it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Two free-running counters start with one of eight offsets, and every
       sample taken from the wrong one is four ring cycles off.
     - high
     - Johnson divide-by-4 on osc, counter A on the rise of div4, shadow
       register B loading A on its fall, eight bits synchronised, the logic
       reading the counter that last moved at least two ring cycles before
       the sample and counting A/B disagreements in STATUS[7:2]
       (analog/prescaler.sp, analog/shadow.sp, analog/sync2.sp,
       rtl/ctrl_phase.sv).
     - counter bench from several power-up states of every flop, with the
       reference edge stepped across the ring period (count_errors 0) and
       the project row count_margin at every corner; logic bench scenario
       ab_disagree; ctrl_tb scenario 24.
   * - R15
     - A persistent supply step in lock keeps p at its bound until a loss
       is declared, and integrator carries take about 15 us for 35 mV.
     - high
     - Hold of 512 cycles (384 before note 64 of doc/failures.rst), then a
       walk of the held integrator toward the
       bound's side with p bounded. A walk step is a quarter of the
       proportional term at the bound, about 0.18% of frequency, at each
       tick of an 8-cycle walk clock, on the rules of R19. A step that
       would take the bank past its rail puts the integrator on its rail,
       and the carry follows in the next cycle. A carry in the walk moves C
       by one step and the bank by that step and a quarter, and lands the
       integrator a code inside its rails. Loss after 2048 cycles at the
       bound, the coarse code kept where the walk took it (R20;
       rtl/ctrl_lock.sv, rtl/ctrl_filter.sv, rtl/ctrl_carry.sv;
       doc/failures.rst notes 32, 33, 38 and 73).
     - model bench project rows supply_step_unlocked_cycles,
       supply_step_relock and supply_step_overshoot at T = 384 and 768, met
       at every corner in the whole run of commit d870320 (overshoot
       0.530%, 0.559% and 0.374% at tt, ss and ff, model); logic bench
       scenarios walk_slower, walk_faster and loss_relock; ctrl_tb
       scenarios 8, 21, 25, 34, 35 and 36.
   * - R16
     - With staggered codes a one-step carry leaves the fine code beside its
       rail, and a droop's recovery carries again.
     - high
     - A carry moves C by as many steps as bring the fine code to the
       middle half of the bank, the number of steps of SPAN/4 fine codes
       nearest to 15 codes. After p was held at its bound for less than the
       hold, no carry goes until pf has come back within ±16 units and the
       integrator has then left its rail, for at most 2048 cycles (8 us)
       counted off the bound (rtl/ctrl_carry.sv, commit 9fee154;
       doc/failures.rst notes 34 and 48). In lock a request needs pf
       beyond 80 units, and the hold is 512 cycles, so that neither the
       count's whole-cycle steps at T = 384 nor a slow return of p from
       its bound near the fast rail carries (note 64).
     - model bench droop runs from fine codes 3 and 28 at T = 384 and 768
       at every corner, droop_losses 0 and droop_overshoot under 1% on the
       logic of commit 9fee154 (0.876%, 0.904% and 0.826% at tt, ss and ff,
       model bench of commit 3eb8ed6, single-bench runs); ctrl_tb scenario
       28; logic bench scenarios recentre_carry, droop_fine_3 and
       droop_fine_28; bench/study.py droops on the logic of note 64, every
       model bench target at 16 starts over the phase sweep, no loss or
       carry in 4,608 droops at the three corners.
   * - R17
     - The second loop adds about 190 devices to the transistor loop, about
       2,900 CPU-s in the loop bench at the 3.3 ps step, on a run already
       at 88 CPU-minutes on this host.
     - medium
     - Shadow register instead of a second counter; tone window of the
       model bench halved with the phase sweep (1024 cycles); the d_cosim
       cause of the fast-corner loop stall removed (doc/failures.rst
       note 35), and the wire estimate put on the stack nodes of counter
       A's kit next-state cells, whose floating p-stack node caused the
       second stop at 110 ns (note 39), so the loop run of every corner
       uses the 3.3 ps step and no bench runs a retry. The d_cosim wrapper
       presets TARGET, KP, KI and SPAN directly, so the transistor run of
       the loop bench restarts at reference edge 5 and simulates four
       fewer cycles. The block table that the model, loop and jitter
       benches shared was taken out again, because a bench's figures must
       not rest on another bench's run, and each bench now measures its
       own (note 40).
     - every bench's cpu_s and the README's CPU table of the whole run.
       Run C, on the design before the staggered code, took 8173.7 CPU-s,
       136.2 CPU-minutes against 150. The whole run of commit 0bcbfcf, the
       staggered code, took 170.4 CPU-minutes, and the whole run of commit
       3d737f0 238.4 CPU-minutes, on a host about 1.2 to 1.8 times
       slower and with the low-closing cells of bits 4 to 7 in the ring
       (README section 6). The whole run of commit 77f40e7 took 209.5
       CPU-minutes, 39 of them in the flow. Recoveries
       taken: the ring bench's chosen boundaries, the loop bench's lean
       block tables and 14-cycle window, shorter spine and droop runs
       (doc/failures.rst notes 57, 58 and 65). The item is open as
       cpu_budget in signoff/pending.
   * - R18
     - The model locks up to four fine codes from the transistor ring at
       3 GHz, an offset as large as the fit's held-out error.
     - medium
     - The loop bench measures the transistor ring at three fine codes on
       the model's lock coarse code, four either side of the model's lock
       fine code and midway, refits the model's offset and fine gain
       through the two outer periods, and runs the logic's cold start and
       trim again on the refitted model, whose gains the transistor run
       then uses (bench/loop.py refit_at_lock). In run C the ring's broken
       line through the three settings met the target at fine code 18.57,
       26.90 and 13.32 at tt, ss and ff, where the global fit locked at
       15.29, 24.86 and 10.64 and the refitted model at 18.59, 27.01 and
       13.35. With a phase step of 8 ring cycles the step agreement read
       4.48%, 3.46% and 6.11% with the refit in run C, the fine code
       staying off its rails over the compared cycles. Run B, the whole
       sign-off run of commit fc92000, read 3.27%, 3.15% and 2.69% with a
       step of 16 ring cycles that held the fine code on its rail for most
       of those cycles at tt and ff, and run A, the whole sign-off run of
       commit fb94fe7, 7.96%, 1.89% and 13.6% with the global fit and the
       same step. The disagreement of up to 19% that led to this item came
       from the model's offset and fine gain at the lock code, and no other
       cause was found. On the staggered code the loop deck's ring ran up
       to 0.66% faster than the block deck's at the same codes, because the
       bank drivers hold the open switch gates less stiffly than the block
       deck's 500 ohm, so the loop bench now measures the ring for the refit
       through the five bank drivers, and the model of the step comparison
       starts from the transistors' fine code and p and is fitted through
       the lock code's own periods (doc/failures.rst notes 55 and 56).
     - loop bench project rows lock_fine_code_error (at most 2 codes) and
       step_agreement_goal (at most 10%) at every corner, met in run C
       (0.024, 0.102 and 0.034 codes and 4.48%, 3.46% and 6.11%, schematic
       against the refitted model). The refit is straight between the two
       outer settings and the ring's target fine code is read through all
       three, so lock_fine_code_error shows the bank's bend between them as
       well as where the refitted model locks. It still shares the outer
       settings with the refit. The independent checks are the step
       agreement and the transistor run started on the lock codes at the
       ring's fine code.


5. Findings of the Fifth Review
===============================

After the ring-cycle count, the supply walk and the local model fit had
landed, the design was run through cases that no bench uses, and the plan
of a per-tile variant was read. The findings on the supply walk, on the
carry of the staggered code and on the leaf duty at three sigma are listed
below. R22 to R25 concern the per-tile variant and are taken up with that
work.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A supply walk that steps only in the cycles of its 8-cycle clock in
       which p is on its bound stalls on a count pattern of period 8 whose
       bound cycles fall between those cycles: the ring sat 1.6% slow for
       4 µs with locked set after -35 mV at typical. The walk also stepped
       on p, which lags the frequency, so it ran on past balance where the
       supply moved C little (1.207% at tt with the wires doubled).
     - high
     - The walk steps at each tick of its clock if p was on its bound in
       any cycle of the window, unless the window's ring count shows the
       ring past the target away from the bound; walk carries move C by one
       step; the rail counters count the cycles off the bound, so a lock
       with p touching its bound now and then still carries
       (rtl/ctrl_lock.sv, rtl/ctrl_carry.sv, rtl/ctrl_filter.sv;
       doc/failures.rst note 73).
     - ctrl_tb scenario 34 (the pattern of period 8 at all eight phases of
       the walk clock) and 35 (p touching its bound every 44 cycles with
       the integrator on its rail); model bench supply-step rows at
       T = 384 and 768 at every corner (README section 2); the wire study
       (doc/margins.rst section 1).
   * - R20
     - A loss after a walk puts C back where the walk began, from where
       acquisition carries back one code per 330 cycles: lock returned
       16.6 µs after the step.
     - medium
     - A loss keeps the code the walk reached (rtl/ctrl_carry.sv).
     - Logic bench scenario loss_relock: a ring 1.6 times slower loses
       lock after 2053 cycles with C walked from 282 to 187, C stays at
       187, and lock returns 19.5 µs after the loss with no new search
       (rtl bench, tt, tree of commit 8d9634a).
   * - R21
     - A carry up lowers the fine code on the edge on which C rises. The
       fine units open within about 20 ps, and bankdrv closes the coarse
       switch about 110 ps after the edge (150 ps at ss), so for about
       90 ps the ring runs up to 1.4% (tt) or 2.1% (ss) faster than either
       settled state. The carry bench holds the fine code at 16.
     - high
     - Open. A fall of the fine code that comes with a rise of C is to
       reach the bank one reference cycle after it, and a rise at once.
       Commit 2ad2684 held the fall for one cycle, and commit 9fee154 took
       the hold out again, because with no carry bench stepping the fine
       code it only made one reference cycle at each walk carry up slower
       than both settled states, and the supply-step overshoot started on
       that dip (doc/failures.rst note 46). The fine fall and the rise of C
       now reach the bank on the same edge.
     - To be covered by a carry bench that steps the fine code with C as
       the logic does, at 31/32, 63/64 and 127/128 and on single nodes of
       C, at every corner. ctrl_tb scenario 29 now checks that the fine
       code falls on the edge on which C rises. Since bits 4 to 7 close
       only while their node is low (doc/failures.rst note 60) their close
       comes 240 to 460 ps after the code edge at tt, so the window this
       item names is longer for carries across those bits.
   * - R26
     - Sixteen seeds reach two sigma. Over 48 seeds at three sigma the
       leaves read 46.77% and 53.07% at ss.
     - low
     - Upsized tap, taper and leaf drivers (doc/failures.rst note 76).
     - spine bench, leaf_duty_3sigma rows at every corner and 0 °C.
