.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============================
Design Failures and Their Fixes
===============================

Each note gives the failure as it was seen, its cause and the fix now in the
design. Figures are from schematic runs with the bench and corner named.

1. Ring Far Too Fast With All Switches Open
===========================================

The first ring (8/10-fin inverters, 0.2 fF effective LSB, no fixed load)
ran at 7.8 GHz with every switch open at the typical corner, against about
5 GHz planned. The inverters and the open-cell residue load a node with only
about 5.7 fF, far less than the hand estimate. A ring that fast would put
the fast corner near 10 GHz, beyond what the prescaler must count. A fixed
load of 3.2 fF per node (0.5 fF on node 0, which already carries the open
fine units and the tap buffer) was added, scaled with cap_scale. The ring
bench now gives 5.29 GHz at typical (ring bench, tt_0p70v_25c).

2. Transistor Loop Too Slow to Simulate
=======================================

The first whole transistor deck cost 8 s of CPU per simulated nanosecond,
so the 700 ns lock and hold run would have taken over 90 minutes. Three
causes added up: the synchroniser used the kit's DFFHQNx1, whose extracted
netlist brings 24 devices and a large parasitic network per flop, the
default sparse solver, and a 5 ps step. The synchroniser was rewritten as
own static master-slave flops (100 devices for six flops and their clock
phases) and the decks use KLU. At a 6.6 ps step, still 50 steps a 3 GHz
cycle, the cost fell to about 3.3 s per nanosecond (40 ns open-loop runs of
analog/clockgen.sp at typical). Note 5 later halved the step, and the whole
loop at typical then took 57 minutes of CPU for 700 ns (make loop-whole).

3. No Operating Point for the Whole Deck
========================================

The operating point of the open-loop deck did not converge ("timestep too
small" after about a minute). An odd ring has no stable DC point, and the
TSPC stages hold dynamic nodes. Every bench starts the transient from uic
with ring nodes 0 and 1 set apart, which also starts the ring at once.

4. Solver Stall on a Bare Code Line
===================================

The ring bench stopped with "timestep too small" on node c0 at the fast
corner when bit 0 switched. The bench drove the bank gates through 500 ohm
with no capacitance on the line but the five one-fin gates. The code lines
now carry their wire estimate, as they do in analog/clockgen.sp.

5. Newton Stalls in Long Transients
===================================

Long runs stopped now and then with "timestep too small" at a point that
depends on the exact time steps: the ring bench at the fast corner near
1 ns, and the closed-loop deck at typical after 25 to 100 ns, reported at a
code line, the reference squarer or a synchroniser transmission gate. The
same deck stalls at the same point every time, and a slightly different
step passes it, so the cause lies in the solver's path through the
BSIM-CMG model rather than in the circuit. Damping trapezoidal ringing
(xmu), node shunts (rshunt, cshunt), looser tolerances and the other
solver did not cure it. Every transistor deck of the benches now runs at
3.3 ps or less, and a run that stalls is run again with a step 10%
shorter, at most three times, with a note in the bench log. No stall was
seen at these steps in the sign-off runs of every bench and corner, nor in
the 700 ns whole-loop run.

6. Short Leaf Period Across a Coarse Carry
==========================================

With one kit INVx1 from each code bit to its bank gates, the carry bench
found the worst leaf period 5.26% short at tt and 2.59% short at ff (63 to
64). The low bits opened before bit 6 or bit 7 had closed, so the bank sat
briefly near a much smaller code (review case C2). The bank drivers are now
analog/bankdrv.sp, whose first stage pulls up hard and pulls down through
two stacked fins into a small capacitor, so a switch closes within about
150 ps at ss and opens only 100 to 270 ps after the last closing gate has
settled. A first version with a single pull-down fin into 15 fF left only
35 ps between the last close and the first open at ff, because the delay
capacitor scales with cap_scale and its charging slowed every close. The
carry bench now gives -0.38%, -0.39% and -0.49% at tt, ss and ff, where
the remaining figure is the cycle-to-cycle alternation of the leaf period
(about ±0.45% at ff), not a short carry period.

7. Leaf Duty Cycle Near 52.5% With No Mismatch
==============================================

The first spine ran its leaves at 52.2% to 52.9% while the ring tap was at
49.2% to 49.4% (droop bench waveforms before the droop). The one-fin
pull-down of the first taper stage and the leaf drivers made the path to
the falling leaf edge 6 to 8 ps slower than the path to the rising edge.
The second taper stage is now skewed to 3 n-fins and 9 p-fins, built as
one-fin instances, which brings every leaf to 49.8% to 50.4% at the three
corners with unchanged leaf edges, input load and droop stretch.

8. Early Lock With a Bounded Phase Accumulator
==============================================

After a preset two codes off, or a carry during acquisition, the filtered
phase error stayed inside ±512 for 64 cycles while the phase accumulator
was still sweeping, so lock was declared about 1% off frequency. The
accumulator was then bounded, the integrator held, and lock was lost 512
cycles later (ctrl_tb). Lock now also needs the accumulator off its bound,
the filtered error moving by at most 384 over the 64 cycles, and the error
inside 3T/8 at the end, and a carry restarts the count.

9. Phase Accumulator Flickering Off Its Bound
=============================================

Count quantisation moved a pinned accumulator on and off its bound every
cycle or two, so a run of 512 cycles at the bound never happened and a 6%
ring step was followed by carries while the lock flag stayed high
(ctrl_tb). The accumulator now counts as at its bound when it has touched
the bound within the last 32 cycles, which the no-carry rule and the
512-cycle loss rule both use.

10. Carry Rule Deadlock in Acquisition
======================================

With a further carry allowed only after the filtered phase error had
settled inside the lock window, a start several codes away never settled,
so the second carry never came and acquisition stalled (ctrl_tb). While
unlocked a further carry is now also allowed 128 cycles after the last.

11. Band Search Outside the Fine Span After a Count Slip
========================================================

With the fast-corner-like ring near 1.5 GHz, one edge in the 150-cycle
window of the step-4 trial is 1.1 coarse codes. A count that read exactly
the target because one edge slipped stepped the wrong way, the following
steps of 2, 1 and 1 could not bring it back, and the repeated search pushed
lock past 25 us (logic bench scenario slip_minus, 2 of 6 starts). The
windows are now 12, 40, 57, 85, 170, 300, 300, 600 and 600 cycles, long
enough that two edges of error plus a wrong step are undone by the later
steps, the last trial keeps its code when its count is within two edges of
the target count, and each window waits five cycles, because with four the
first counted cycle still ran partly at the old code. Cold start now locks
in 16.88 us in the model.

12. Alternating Ring Periods
============================

The prescaler's first stage loads every other ring cycle differently, so
successive ring periods differ by about 0.35%. The first ring bench counted
odd or even numbers of periods as its window held them, which moved the
worst fine span by up to 9% (code 32 at tt). Every setting is now measured
over an even number of periods, and the ring bench gives a worst fine span
of 2.12, 2.08 and 2.17 steps at tt, ss and ff.

13. Solver Stalls at a Step Tied to the Ring Period
===================================================

Ring decks with a maximum step of 5 to 27 ps, sized on the period of slow
codes, stopped with "timestep too small" within 0.1 to 20 ns at tt and ff,
reported at node c0. The tap buffer and prescaler edges stay fast at every
code and hold too little charge for the truncation check to shorten the
step. The ring bench keeps the 3.3 ps cap and instead holds each setting
for a time sized on its period predicted from a short pilot run, which took
it from 32 to 15 CPU-minutes at tt.

14. Singular Matrix Aborting the Transistor Loop at ff
======================================================

The loop bench's transistor run at ff aborted after about 80 ns with
repeated "singular matrix" warnings at an internal node of a kit cell in the
Gray counter's next-state logic, and then "simulation(s) aborted". The
same deck had earlier stalled once with "timestep too small" at the 3.3 ps
step. Like the stalls of note 5 it depends on the solver's path and not on
the circuit, so bench/sim.py now treats an aborted run with a singular
matrix as a stall and runs it again with a step 10% shorter, at most three
times.

15. Droop Ramp of the Model Harness Arriving as a Step
======================================================

The harness's ramp task took the supply level as an inout real, and a task
argument is copied back only when the task returns, so the 1 ns droop fall
reached the model as a step at its end. It showed as a cycle-average
frequency drop too shallow at the droop edge. The ramp now writes the
harness's droop and step variables directly.

16. First Ring Model Too Slow
=============================

Icarus reads every real variable through its VPI layer, and the first ring
model kept per-edge bookkeeping in an automatic function, at 12 us of CPU
per ring period. The ring model now recomputes its half period only when the
codes, the supply or the scale change, and keeps its phase as segments of
constant period, at about 2.5 s of CPU per 10,000 reference cycles at
3.0 GHz.

17. Bandwidth Read Through a Dead Zone
======================================

The first bandwidth measurement took an averaged step of the reference
frequency of 1250 ppm, which gave p a peak of T/16, about 0.19 prescaled
cycle at T = 768, less than one count step. A one-parameter fit of the
linear loop then read the dead zone or limit cycle as 0.31 to 7.25 times
the trimmed gain (0.37 to 7.2 MHz, model bench, all corners), while the
linear equations gave 0.98 to 0.99 MHz. The model bench now reads \|H\|
directly at seven modulation frequencies from 0.28 to 2.23 MHz, averaged as
complex values over eight runs each, with the depth set from the linear loop
so that p stays within T/8 and the fine code within four codes.

18. Dead Zone at Targets That Are Multiples of 128
==================================================

p only takes values on a lattice of gcd(256, T). In lock at T = 512 and 768
the ring phase at the sampling edge stood still, p sat on one value, and
\|H\| was zero from 0.78 MHz up, so the bandwidth read 0.33 MHz at T = 512
(model bench, tt, with the measurement of note 17). While the accumulator is
bounded, ctrl_phase now sweeps the phase the loop holds in a triangle of one
lattice step, one unit every four cycles, which the ring follows, so the
count's quantization step is crossed at every target. A sweep of one whole
prescaled cycle at every target was tried first and caused two losses of
lock in the logic bench's drift scenario at T = 384. The sweep raises the
cycle-to-cycle frequency motion in lock at T = 768 from 0.050% to 0.136%
rms (model at typical, model_run in lock while the sweep was designed),
the level that T = 767 already had.

19. Leaf Duty Outside 47 to 53% Under Mismatch
==============================================

With one full-sigma threshold offset on every clock-path device, the first
spine bench gave leaf duty from 48.08% to 53.03% over 16 seeds at typical
(seed 1, leaf 1), outside the 53% limit. Switching the offsets on group by
group showed where the 1.16% rms came from: the single-instance ring stages
0.81%, the tap buffer 0.45%, the leaf drivers 0.36% and the taper stages
0.15% to 0.28% each. At the slow corner the level-1 and leaf drivers counted
for more. Each ring stage is now four two-fin n-instances and five two-fin
p-instances, the tap buffer four one-fin instances, s3 four-fin instances,
and the level-1 and leaf drivers two halves each, with the total fins of
every stage unchanged. The leaves then stay within 48.39% to 51.73% at the
three corners (spine bench, 16 seeds). One-fin ring instances gained 0.07%
rms at the tap for 1.8 times the ring bench's simulation time, so two-fin
instances were kept.

20. Bandwidth Scatter at the Lattice Targets
============================================

At T = 384, 512 and 768 the phase accumulator moves on a lattice of 128 or
256 units, and single bandwidth runs at one target scattered by ±30%. The
eight-run mean at the fast corner and T = 384 read 0.530 MHz before the ring
stages were split and 0.457 MHz after, with fitted parameters that differ by
about 1e-5 and with both the old and the branching measurement, so the 6%
margin of the earlier figure lay inside the measurement's own scatter. The
row is not met at the fast corner, and three attempts are recorded below
(model at ff, T = 384, fitted parameters of one model bench run after the
ring stages were split).

1. Runs placed evenly and deterministically over the 2048-cycle phase
   sweep, bit-reversed so that every leading set of 4, 8 or 16 runs is
   even, and doubled until two halves agree within 3%: 0.460 MHz after 16
   runs, halves 0.486 and 0.445 MHz. At T = 512 and typical the halves
   differed by 46%, because \|H\| sits on a plateau near 0.7 from 0.56 to
   1.4 MHz and a few percent of scatter moves the -3 dB point far.
2. Proportional gain raised 1.25 times over the trim's 0.015/G: 0.474 MHz.
3. Proportional gain raised 1.5 times: 0.518 MHz, but with halves of 0.603
   and 0.488 MHz, a higher top bandwidth and more proportional overshoot
   after a droop, so it was not kept.

The model bench now uses the evenly placed runs in sets of 4 and 8 and
prints the half-to-half split (bw_split_pct). Its last figure is 0.497 MHz
at ff and T = 384 with a split of 10.7% (model bench, single-bench run of
the committed design). The cause is the count detector's resolution: at
the fast corner near 1.5 GHz one count step of phase is about 30 fine codes
of proportional action, the whole fine bank, and a modulation that the
fine bank can follow is far below one step, so the small-signal response
is carried by the phase sweep alone. A finer phase detector (counting both
edges of the prescaled clock) or a sweep that dithers a whole count step
without the losses of note 18 are the candidates, and neither is built.

21. Alternate Leaf Periods From the Prescaler
=============================================

The first jitter bench found leaf periods alternating between 333.4 and
330.9 ps at 3.0 GHz and typical (osc itself ±0.9 ps), 1.25 ps rms of period
jitter from a noiseless transient, more than the whole random estimate. The
clock gates of the prescaler's first TSPC stage hung on osc and load it
differently on alternate cycles, because the channels and the nodes they
couple to differ with the stored state. The prescaler now takes osc through
two small inverters, so osc sees one constant three-fin gate.

22. Accumulated Jitter From the Loop's Fine-Code Motion
========================================================

The sigma-delta modulator and the proportional path change the fine code at
most once a reference cycle, so the twelve ring periods of one reference
cycle all carry the same offset and eight of them add up: the loop's line in
the 8-cycle accumulated jitter is 3.68 ps against 0.47 ps in the period
jitter (jitter bench, tt). The 8-cycle stretch row of 2.5 ps is missed for
this reason alone. Dithering the fine code once a prescaled cycle would cut
it, and has not been done.

23. Charge-Kick Runs Need 200 Steps a Period
============================================

At the 3.3 ps step of the other transistor decks, the edge shift from a
charge kick on osc differed by up to 14% from a run at 1.65 ps. The kick
transients of the jitter bench run at 1.65 ps, and the period that the kick
grid is laid on is taken over eight periods after 4 ns, an even count, so the
prescaler's alternation and the slow creep of the first nanoseconds do not
shift the grid. With five kicks on each buffer node, 50 in
all, the linearity check at twice the charge read 6.6% against its 5%
(jitter bench at tt), so eight a node are kept, 68 kicks in all.

24. Carry Windows Too Short for a Slow Ring
===========================================

At slow process and 0 °C (a crossing of doc/margins.rst), the carry bench
stopped with too few leaf periods around the 127 to 128 carry. The ring runs
at 0.87 GHz at that code there, and the fixed 6 ns before and after the
carry held only two settled periods on one side. A carry whose windows hold
fewer than three settled periods on either side now runs again with every
window 2.5 times as long, and the row is met at -0.09%.

25. Coarse Weights Lost to the Bottom-Plate Wire
================================================

With the wire estimate doubled (doc/margins.rst), the ring's fine span fell
from 2.12 to 0.45 of the largest coarse step at tt and to 0.47 at ff, and the
model bench, fitted to that ring, found no lock at T = 403 and 512 at tt,
whose codes lie next to the 95/96 and 63/64 carries. Each coarse cell is
sized so that its capacitor and the design value of its bottom-plate wire
and switch drain give exactly its binary step. An open cell keeps C·Cx/(C+Cx)
on the node, so a larger Cx makes every step smaller, and by a fraction that
grows as the cell shrinks: the 0.2 fF cell of bit 0 loses 24% of its step
when the wire goes from 0.15 to 0.30 fF, bit 7 loses 0.5%. The steps at the
major carries then grow to 0.9, 1.1, 1.5, 2.0, 2.6, 3.2 and 3.8 LSB from bit
1 to bit 7, while the 0.08 fF fine units lose 32% and the fine span falls
from 2.5 to 1.7 LSB. The hand figures match the measured 0.45.

No fix was found that keeps the other rows. A coarse bank of identical unit
cells would scale every step alike, but its open residue of about 27 fF a
node would take the top frequency far below 3.0 GHz. A fine span of 1.5
times a 3.8 LSB carry after its own loss would make each fine code about 3.4
times coarser, and the loop's fine-code motion, 0.47 ps of period jitter
now, would then exceed the 1.2 ps row alone. Cells
concentrated on fewer ring nodes lose less (largest carry about 2.6 LSB by
hand) but still leave the span short of 1.5 steps. The bank therefore holds
its row only while every bottom-plate net stays near its 0.15 fF estimate,
which layout must keep or the bank must be redesigned.

26. Droop Carry From a Lock Near the Fine Bank's Edge
=====================================================

A run of the model bench at ff whose ring fit used a 20% longer slow bound
for its settling windows (.ci/run of commit d70cc8f, fitted periods within
0.05% of the run before) locked at T = 384 on coarse code 190 with fine code
3. After a 4% droop held for 50 cycles the integrator walked down through
the bottom of the fine bank, and the loop carried to code 189 at cycle 1675,
125 cycles after the droop ended, so droop_losses read 1 against 0. The cold
start leaves the fine code wherever the trimmed search lands it, and a lock
within a few codes of either end leaves no room for the recovery of a
droop. The bound change was taken back (the bench now stretches its windows
only when one holds too few periods), and the row reads 0 again, but the
margin is not in the design. Re-centring the fine code by one carry after
lock when it sits within a few codes of an end would remove it, and has not
been done.

27. Interface Budgets That Left No Room in the Logic
====================================================

The first flow run of the loop logic (flow/flow.sh, run by hand while the
flow was written and before its first commit) missed setup by 358 ps at the slow corner on the path from
reg_addr through the register read mux to reg_rdata. The SDC gave the fabric
half a cycle on each side of the register port, which left the mux no time
at all. The first SDC also asked every bank code bit to settle within 170 ps
of the reference edge, which the clock tree alone spends at the slow corner
(insertion delay about 190 ps). What the bank drivers need is that the bits
of one code word arrive within 170 ps of each other, not of the edge. The
register port now gets a quarter cycle on each side, the bank codes a
quarter cycle to settle, and the skew of the coarse code outputs is measured
on the routed block by flow/corner_report.tcl and held by the project row
flow_coarse_skew.

28. Planted Faults That Did Not Fail a Row
==========================================

With the MSB switch of all five coarse MSB cells one fin wide, the model
bench stopped at the fit on a non-positive MSB weight (−4.29 ps at tt,
−4.15 ps at ff), and a stopped bench is no catch for a planted fault. The
planted slip is the MSB cell of ring node 0 alone, with which the fit holds
(2.4% at the held-out settings) and retarget_overshoot misses at 2.10% (tt)
and 1.04% (ff) against 1%. For the prescaler, div4 taken from the second
stage's internal node yb gave 0 count errors at tt, because yb is an inverted
copy of that stage's output. The planted slip takes div4 from the first
stage instead, which gives 75 errors.

29. Flow CPU Too Large to Run Twice
===================================

The flow of the logic takes about 29 CPU-minutes on one core (flow bench
with the flow files of commit 986907f), 24 of them in detailed routing of about 9,900 cells. The
planted fault that removes the derate reran the whole flow, so the two runs
with the rest of the sign-off run came to about 160 CPU-minutes against
150. The flow bench now runs the flow to the floorplan first, measures the
derate in force there, and places and routes only when a derate is in
force. The derate fault then costs 77 CPU-s, and the normal run is unchanged
apart from one short timing session on the floorplan.

30. Retarget Trials Too Short for the Testbench Ring
=====================================================

With the ring-cycle count the retarget walk first kept its count per trial
by shortening the trial to 32 cycles, a quarter of the 128 prescaled
cycles. In the logic testbench (tb/ctrl_tb.sv scenario 22, a target change
from 600 to 700 in lock) the walk ended on code 38, whose fine-31 frequency
lay 0.2% above the target inside the count's one-edge uncertainty, and the
trim's fine-0 count two codes slower ran at 2.769 GHz, 1.27% above the
target, for 295 cycles, because the testbench ring's fine bank spans 3.2
coarse steps. Trials of 64 cycles halve the count's uncertainty against the
step, and the scenario then passes (ctrl_tb, 368 checks). A ring whose fine
span exceeds about three coarse steps can still reach 1% above target in the
fine-0 count of a retarget trim; the model bench's retarget_overshoot row
judges the fitted ring.

31. Last Search Trial That Left the Target Near a Fine Rail
============================================================

The last search trial kept its code when its count lay within two edges of
the target, a tolerance that the prescaled count needed for a slip. On the
ring-cycle count, with a last trial of 150 cycles, the logic bench's
droop_in_lock scenario (fast-corner-like parameters, T = 384) locked on code
190 at fine code 4, 0.57 codes from the middle of the bank, and a 35 mV droop
of 250 cycles then carried once. A count of ring edges over a window is off
by less than one edge, so the last trial now keeps its code only within one
edge, over 300 cycles: a kept code holds the target within 0.3 codes of the
middle, and a step it takes is never the wrong way. Cold start takes
6.21 us on the typical model (logic bench), against 16.88 us before.

32. Coarse Walk That Overshot the Supply Step
=============================================

The supply walk of architecture section 10.2 first stepped the coarse code
every 8 cycles. On the model at typical (model runs of the working tree,
typical parameter file), steps of -10 mV at T = 768 ran 1.1% to 1.7% above
target after the walk and -35 mV at T = 384 2.2%. The phase accumulator
leaves its bound only when the ring has gained one count edge, 64 units,
which at a 1% excess takes 17 cycles at T = 384, so the walk took one or two
steps past balance, and one coarse step is 1.4% of frequency at T = 768. The
walk now moves the held integrator two fine codes every 8 cycles and carries
at its rails, at most 0.025% a cycle; the same runs then overshoot by at most
0.56%.

33. Supply Walk Too Slow for a 35 mV Step
=========================================

With one fine code every 8 cycles and the usual 48 cycles of rail count and
settling before each carry, a +35 mV step at T = 384 on the typical model
needed more than the 2048 cycles after which a loss is declared, and ACQUIRE
then carried back for tens of microseconds. The walk now moves two codes a
step and carries at the rail with no wait, and the step is walked in lock
(supply_step_relock_us 0 at typical). A walk that still ends in a loss puts
the coarse code back where it began, so that with the supply back the loop
locks again within 10 us (logic bench scenario loss_relock, 9.99 us).

34. Carry After a Droop From Fine Code 3
========================================

Droop runs of the model bench that start locked at fine code 3 (ring scaled
by a few tenths of a percent so that the lock sits there, design review R16)
carried once after every droop at T = 384 on the typical model: with the fine
code clipped at 0 the phase accumulator took about 250 cycles to come back
from its bound, and the integrator integrated it down to the rail. No carry
now goes for 500 cycles (2 us) after p was held at its bound for less than
the hold, and the same runs read no losses and no carries at typical. At ff
in the sign-off run of commit fb94fe7 the droops held 250 cycles from fine
code 3 at T = 384 still carried once, about 750 cycles after the droop, once
the hold had ended: the phase sweep moves the integrator by a code or two
about its balance of 2 to 3 codes, below the rail of one code. A third try
moved the carry rails in lock to 4 and 27 codes, so that a lock beside a rail
is re-centred before a droop; the logic testbench's retarget from 576 to 768
then read 1003 ppm over its 300-cycle hold against 1000 (tb/ctrl_tb.sv
scenario 18), because the re-centring carry fell inside the hold, and the
try was taken back. droop_losses stands in signoff/pending. The carry that
re-centres the fine code (design review R16, architecture section 10.3)
comes with the staggered codes of the next issue. The wait of note 48
closes this carry, and droop_losses reads 0 at every corner on the logic of
commit 9fee154.

35. Fast-Corner Loop Stall, Two Causes
======================================

The loop deck's d_cosim delay of 1 ps made d_cosim cut the analog step to
femtoseconds at every reference edge to place the logic's outputs: on the
deck of commit 8038575 at ff and the 3.3 ps step, 39 steps under 0.2 ps fell
within 20 ps of a clk_ref edge in 176 ns, and at 61.037 ns, where the fast
corner's run stopped in the sign-off run of that design, the analog time
fell 0.4 ps behind the logic's. The delay is now 10 ps, longer than any
step, and no step is cut; that deck then ran all 192 ns at 3.3 ps. A second
stop remains on the deck with the ring-cycle count: the in-lock run at ff
stops at 110.461 ns at 3.3 ps while counter A's kit next-state cells switch,
with either solver and with 10 or 40 Newton iterations, and a charge
tolerance of 1e-16 passes it at twice the CPU. Its cause, a floating stack
node of a kit cell in counter A, is given in note 39, and that corner now
runs at 3.3 ps like the others.
The ring decks' bare div4, driven by the new prescaler's buffer, overshot
the supply within one step and made the ring bench at ff retry eleven
chunks (510 s); div4 now carries its 1.5 fF of counter clock load, and
every chunk runs at 3.3 ps (331 s).

36. Noise Deck That Loaded No Model
===================================

The project's CI run of commit 0803a26 on a two-core host failed the jitter
bench at typical: the noise deck noise_02 stopped with 'Unknown model'. The
bench starts its noise decks two at a time in one folder, and every start
wrote the folder's .spiceinit again in place. The second start of a pair
truncated the file while the first ngspice of the pair was still starting,
so on a slow host that ngspice could read an empty .spiceinit and load no
compact model. The same run on this eight-core host had passed. The file is
now written once per folder, through a spare file and a rename, so a
running ngspice never sees it part-written (bench/sim.py write_spiceinit,
tests in tests/test_benches.py).

37. Bandwidth Halves Apart at ff and T = 384
============================================

In run A the model bench read 0.778 MHz at ff and T = 384 after eight
staggered runs. The halves read 0.838 and 0.743 MHz, a split of 12.1%
against the 10% of bandwidth_split. The fast model on the parameter file of
run A gives the same figures. A run's \|H\| depends on where in the
1024-cycle phase sweep it starts. Runs started at 64 places a sweep, with
either sign, at all seven frequencies (fast model, run A parameters) read
0.56 to 0.88 at 0.78 MHz, and their mean gives 0.834 MHz. The dependence is
largest near a multiple of the sweep rate (0.244 MHz). Run k + 1 started
half a sweep after run k with the opposite sign of the square wave. The
sweep shifted by half its period is the sweep negated, so each such pair is
one run and its mirror image, and the pairs read nearly alike at 0.78 MHz
(0.68 and 0.64, 0.84 and 0.81, 0.74 and 0.70, 0.66 and 0.59). The eight
runs therefore held four states, and each half held two. The halves read
0.739 and 0.673 at 0.78 MHz, either side of 0.707. One half then crossed
between 0.78 and 1.12 MHz and the other between 0.56 and 0.78 MHz. When the
whole set of starts was shifted to each of the 64 places, the rule of four
and then eight runs gave more than 10% at 34 of them (at most 26.7%).

Three attempts were made. The figures are from the fast model on the
parameter files of run A, and CPU is that of the tone runs at T = 384.

1. One sign for every run. At ff, four runs gave 0.852 MHz with halves of
   0.843 and 0.859 MHz (split 1.8%). The tone runs took 4.4 CPU-s, against
   8.1 for the eight runs before. bw_min_mhz was 0.852, bw_max_mhz 1.096 and
   bw_split_pct 1.84. At tt the halves of four and then eight runs read 1.002
   and 1.059 MHz (5.6%), where run A had 2.3% after four. The tone runs took
   7.8 CPU-s against 4.4. Interleaved halves of eight runs differ only by the
   part that repeats four times a sweep, near 1 MHz, close to the tt
   crossing. At ss every target agreed after four runs (bw_split_pct 2.32).
2. One sign, and a third set of 16 runs where the halves of eight still
   disagree. ff was as in attempt 1. At tt, T = 384 took 16 runs and gave
   1.028 MHz with halves of 1.028 and 1.029 MHz. bw_split_pct was 1.76 (at
   T = 512) and bw_max_mhz 1.123. The tone runs took 14.2 CPU-s, against 4.4
   in run A's design. ss was as in attempt 1.
3. The third set of 16 runs with the alternating sign kept. At ff, T = 384
   gave 0.779 MHz with halves of 0.778 and 0.780 MHz, and bw_split_pct was
   0.62. The tone runs took 17.0 CPU-s against 8.1, and tt and ss were
   unchanged. The 16 runs still held only eight states. Over the 64 shifted
   starts the split reached 14.4% and passed 10% at three of them, and the
   bandwidth lay 7% below the 0.834 MHz mean of all 128 runs.

The model bench keeps attempt 2. Over the 64 shifted starts its split stays
at 3.6% or less at ff and T = 384, 2.5% at tt and T = 384, and 1.5% at ff
and T = 768. The model bench of the clone with this change read
bw_split_pct 1.84, bw_min_mhz 0.852 and bw_max_mhz 1.096 at ff (cpu_s 209.6),
and 1.76, 0.901 and 1.123 at tt (cpu_s 197.1). Every other figure was as in
run A. The cost falls on tt, where T = 384 now takes 16 runs.

38. Supply Walk Past Balance at the Slow Corner
===============================================

The model bench at ss_0p665v_105c read supply_step_overshoot_pct 1.19% for a
-35 mV step with a 1 ns edge at T = 768 (model runs of the working tree with
the slow-corner parameter file of the sign-off run; the other rows at that
corner were supply_step_unlocked_cycles 0, supply_step_relock_us 0,
droop_overshoot_pct 0.867 and droop_losses 0). The lock sits near coarse code
3 there, where one fine code is 0.19% of frequency and a coarse step 2.5%, or
13.5 fine codes against a SPAN of 12. With p on its bound the proportional
term holds the bank 4 codes (0.7%) toward the fast side, so the bank reached
fine code 0 while the integrator still had 4 codes to walk and 16 cycles to
count at its rail. The carry then moved the integrator by SPAN less the walk
step taken in the same cycle, and the bank by only 6 codes: the ring went
from -0.80% at coarse 3, fine 0, to +0.55% at coarse 2, fine 6. The next walk
step came before p had left its bound and took the ring to +1.0%, and the
modulator's toggle to fine 3 gave 1.19%.

The first attempt set the integrator on a carry in the walk so that the bank
itself moved by SPAN and a quarter, with no walk step in that cycle, and let
a walk step that finds the integrator on its rail take the carry. The ring
now stayed slow after the carry, and the walk came on balance by its own
steps, but two fine codes a step are 0.37% at this corner and p leaves its
bound only once the ring has gained a whole count edge: the walk ran three
steps past balance, 1.20% at ss (tt 0.73%, ff 0.59%, droop rows unchanged).
At ff the integrator that landed on its rail after a carry up took a carry
back 16 cycles later, 26 carries for a net 6 at T = 384.

The second attempt made the walk step a fraction of the proportional term on
the bound, which the trim scales like the loop gain, so that a step is the
same share of frequency at every corner and target. The integrator now lands
a code inside its rails after a carry, a step that would take the bank past
its rail puts the integrator on its rail, and the carry follows in the next
cycle. An eighth of the term (0.09%) every 8 cycles gave 0.43% at ss, but at
tt a +35 mV step at T = 384 and at T = 768 ran into the 2048-cycle loss and
was not locked again by the end of the run (not run at ff). A quarter (0.18%)
every 8 cycles from T = 576 up and every 16 cycles below, because p gains a
count edge half as fast at T = 384, gave 0.61% at ss, 0.62% at tt and 0.81%
at ff with no unlocked cycle, but near balance at T = 384 the phase sweep held
p a unit or two inside its bound between count edges, a step found p off its
bound and was skipped, and the +35 mV walk at tt held p on its bound for about
2036 cycles of the 2048 that end in a loss.

The third attempt, now in the design, also takes a walk step when pf lies
within 6 units of the bound, except in the cycle after p was on it, because p
that leaves by a count edge moves pf by 8 only one cycle later. The longest
walk of the model bench is then 1,604 cycles at tt and ss (T = 384, +35 mV),
against 1,740 before at ff. The model runs of the working tree read
supply_step_overshoot_pct 0.61%, 0.55% and 0.81% at ss, tt and ff, with
supply_step_unlocked_cycles 0, supply_step_relock_us 0 and the droop rows
unchanged (droop_overshoot_pct 0.867, 0.850 and 0.804, droop_losses 0, 0 and
1). The whole model bench at ss_0p665v_105c gave the same figures, with
lock_time_us 6.212, bw_min_mhz 0.934, bw_max_mhz 1.069 and
retarget_overshoot_pct 0.318 also unchanged. The logic testbench's scenario
25 locks a ring with the slow corner's steps at T = 768 on coarse code 3 and
moves balance one fine code past its rail: the walk takes one carry and the
ring peaks at +0.78%, where the logic before this change peaked at +1.36%.

39. Floating Stack Node in Counter A's Next-State Logic
=======================================================

The loop bench's in-lock run at ff stopped at 110.461 ns with "timestep too
small" at the 3.3 ps step (note 35). The deck of that stop, from the design
before the wrapper restarted the loop at edge 5, was run again with every
node saved from 110.2 ns. The stop came 45 ps after a rise of div4, while g0
fell and tor followed it through mid-supply. The AO22x1 that forms d2
(instance xd2) then held A1 and A2 high and B1 and B2 low. Its p-stack node
(noxref_8 in the kit netlist) lay between the off A pair and a B pair that
led only to the cell's inner node at ground, so nothing held it. The kit
netlist carries no capacitance on that node, and the overlap of its own
gates was its only load. It had floated to -0.075 V, the falling tor coupled
it down to -0.110 V, and in the last accepted step it rose to +0.158 V as the
A2 device turned on. Newton then failed at every shorter step.

The same deck ran through to 112 ns with 0.135 fF, the corner's wire
estimate, on that node alone, and also with the wire estimate on all eight
unextracted stack nodes of the next-state cells. With 1e-21 F on those eight
nodes it stopped at the same instant in the same state, so the stop does not
come from the solver's path as notes 5 and 14 assumed. The kit netlists of
AO22x1 and XNOR2xp5 leave every series-stack node without capacitance
(noxref_8, noxref_10 and noxref_11 of each AO22x1, noxref_6 and noxref_9 of
the XNOR2xp5). graycnt now puts the wire estimate on each of these eight
nodes through the instance path, as every stack node of the project's own
cells carries it. The fast corner's loop runs now use the 3.3 ps step of the
other corners.

The current deck does not reproduce the stop. Without the capacitors its
in-lock run at ff ran through at 3.3 ps, and again with the reference's high
time 1 ps longer. The loop bench with the capacitors, on the tree of
commit 8e20da3 with its phase step of 16 ring cycles, gave the figures
below at 3.3 ps at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - unlocked_cycles
     - count_errors
     - wrong_sign
     - code_errors
     - step_agreement_pct
     - lock_fine_code_error
     - cpu_s
   * - ff_0p735v_0c
     - 0
     - 0
     - 0
     - 0
     - 1.614
     - 0.014
     - 707.5
   * - tt_0p70v_25c
     - 0
     - 0
     - 0
     - 0
     - 3.270
     - 0.011
     - 686.3
   * - ss_0p665v_105c
     - 0
     - 0
     - 0
     - 0
     - 3.150
     - 0.011
     - 676.1

At ff every figure is as without the capacitors. The in-lock run with the
longer high time took 629 CPU-s and 186,605 Newton iterations with them,
against 620 CPU-s and 186,629 iterations without them, and the logic's log
was identical. The counter bench at ff read count_errors 0 and a count margin
of 17.837 ps, as before. The abort of note 14 was reported at an internal
node of the same next-state cells and may share this cause, but that deck
was not run again.

Notes 40 to 52 were met while the node-staggered coarse codes were built, in
commits 2ad2684 to 0bcbfcf. Their whole sign-off run (``.ci/run`` on a clean
clone of 0bcbfcf, SIGNOFF FAIL, 44 of 48 spec items, faults 4 of 4) missed
carry_period (-0.544% at tt, -0.725% at ff, note 50), model_agreement and
step_agreement_goal (20.9%, 37.9% and 24.3% at tt, ss and ff, note 52), and
flow_setup_slack, -0.750 ns at the slow library corner on the logic of commit
9fee154, and took 10,222 CPU-s, 170.4 CPU-minutes, against the 150 allowed
(benches 9,167 s, of them loop 3,087 s, flow 2,006 s and ring 1,959 s; faults
1,055 s). Commit 697e3d0 took the design out again, and the revert of that
commit brings it back so that these misses are mended on it (notes 53 on).

40. Block Table Shared Between Benches
======================================

The model, loop and jitter benches of a corner fitted the model to one table
of block measurements, made by whichever of them ran first and read by the
others under a key of every input. A bench's figures then rested on a run of
another bench, which the project's benches must not do. In the staggered
commits every one of these benches measured its own table in its own folder
(bench/blocks.py of 3eb8ed6), at
about 130 to 170 CPU-s a bench and corner (model bench, single-bench runs at
tt, ss and ff on the tree of commit 3eb8ed6), which the CPU table of the
README carries.

41. Coarse MSB Fault No Longer Moves the Retarget Row
=====================================================

The planted fault of the coarse MSB switch, typed one fin wide, was caught
by the retarget row, whose walk predicts each step from the fitted weights.
On the staggered bank the fault sits on node 0's MSB cell alone, which
closes only from C = 640 up, and the retarget walks of the model bench run
between C = 158 and 530 at typical, so retarget_overshoot read 0.252% with
the fault (model bench, tt, a patched copy of the tree of commit 3eb8ed6).
The fit of the model to the ring spreads the faulty cell over every
weight, and its held-out error read 3.08% against 0.41% without the fault.
The project row model_fit_error (at most 1%) now judges the fit at every
corner, and the fault is aimed at it.

42. Retarget Trim Above the Higher Target
=========================================

On the staggered code the retarget walk ends on any C, not on a multiple of
5, so the code it keeps can run at fine 31 right at the new target. The
trim then counted at fine 0 two all-node codes slower, which on the typical
ring of the logic testbench was not slow enough: the retarget from T = 576
to 768 ran at 3.033 GHz, 1.1% above the higher target (tb/ctrl_tb.sv). The
trim now counts twice the carry's steps of C slower than the walk's last
code, about one fine span, clamped to 10 to 20 steps, and the same retarget
peaks at 3.005 GHz.

43. Counter Bench Pilot at ss With Doubled Wires
================================================

The counter bench measures the ring's top frequency with a pilot run whose
window is sized from a design bound on the period at code 0. With wire_ff
at 0.30 fF the ss ring at code 0 runs at 3.11 GHz (ring bench), slower than
the bound, the window held two edges and the bench stopped (wire study of
commit 263ad37). The pilot now runs again with every window 1.25 times as
long when that happens, through the same function as the block fit
(bench/blocks.py run_ring_bounded).

44. Denser Floorplan Gave No Routing Time Back
==============================================

The flow of the logic on C takes 2314 CPU-s (1785 of them in detailed
routing) at 30% utilisation and 0.50 placement density, against 1932 CPU-s
for the logic before (flow bench, single runs on a loaded host). A floorplan
at 50% and 0.60 was tried to recover CPU: on the old logic it took 2192
CPU-s against 2177 at the same time, and on the logic on C it passed the
bench's time-out at 2362 CPU-s. Detailed routing time follows the number of
nets and the first repair iterations, not the core area, so the floorplan
stays at 30% and 0.50 and is not a recovery for the CPU budget.

45. Ring Bench Over Its Costed Addition
=======================================

The single-node steps at every carry of four bits or more were costed at
30% more ring simulation, but the ring bench took 673, 1099 and 514 CPU-s at
tt, ss and ff against 441, 718 and 305 s in run C (single-bench runs on a
loaded host). The steps of C are measured one settle period and one
measured period a setting, and the open cells' floating bottom plates keep
the period creeping for several cycles after a switch opens, so a single
step of C carries about 0.05% of noise at ff. That noise biases the fine
span in steps of C low, the safe side, and sets ring_sum_law near 0.09%
against its 0.2% row. No cut was taken yet; measuring only carries of five
bits or more would halve the addition.

46. Fine Fall Held a Cycle After a Rising C
===========================================

The logic of commit 2ad2684 held the fine code at the edge on which C rises,
so the fine fall of a carry up reached the bank one reference cycle after
the coarse step (design review R21). For that cycle the ring ran on the new
coarse code with the old fine code, slower than both settled states, and
every walk carry up made such a dip. supply_step_overshoot_pct is counted
from the first cycle at or below target, so it started on the dip: at tt and
T = 768 the +35 mV step read 1.148%.

The hold is taken out until the carry bench steps the fine code with C, and
the fine fall and the rise of C reach the bank on the same edge again. The
same run then reads 0.116% (model/model_run.sv with the tt parameters of the
model bench run of commit 3eb8ed6).

47. Walk Carries Larger Than a Walk Step Where the Bank Had No Room
===================================================================

At ff and T = 384, and at tt with every wire doubled, the proportional term
on the bound holds the bank about 26 codes toward its rail. The integrator
could then not take back a re-centring carry of 14 to 17 codes, so a walk
step that ended in a carry moved the ring by the whole carry, 0.42 to 0.5%,
and the walk ran two steps past balance. supply_step_overshoot_pct read
1.044% at ff and 1.272% at tt with doubled wires, against 1%.

The first attempt gave such a walk carry floor(walk step / step of C) steps.
The same cases read 0.435% at ff and 0.426 to 0.528% with doubled wires, but
the walks became too slow at ff and T = 403, where the sweep of note 49
found 25 failing runs against none before.

The second attempt, now in the design, rounds to the nearest number of
steps, at least 1 and at most the carry size, and uses it only where the
integrator's entry for the full carry would lie outside 1 to 30 codes.
Elsewhere the walk carry stays the full carry and a quarter of a step of C.
The count follows the walk step one step a cycle and has settled before the
walk begins after the 384-cycle hold. The sweep at ff and T = 403 is down to
5 failing runs, and the bench cases read 0.43 to 0.53%. On the tree of
commit 9fee154 the model bench reads supply_step_overshoot_pct 0.786%,
0.745% and 0.825% at tt, ss and ff and 0.526% at tt with doubled wires
(single-bench runs, with note 46's change in the same commit). ctrl_tb
scenario 31 checks walk carries of about one walk step on the fast ring at
T = 384, with the ring within 1% above target.

48. Fixed 500-Cycle Wait After a Droop
======================================

At ff and T = 384 the droop runs from fine code 3 (ring scaled by 0.999769,
lock on C = 953) still carried once with the 500-cycle wait of note 34. p
came back from its bound only at the +0.08% at which the ring runs at fine
code 0, the integrator was still on its rail when the wait ended, and a
carry went 790 cycles after the droop, so droop_losses read 1. The wait also
started in the hold of a pin that went on into a supply walk, and ran on
into the walk.

The first attempt started the wait again at every pin, and no droop run
carried. The second attempt, now in the design, waits after a pin that ends
within the hold until pf has come back within ±16 units and the integrator
has then left its rails. The wait is counted only while p is off its bound,
is not started again by a later pin, and ends after 2048 cycles (8 us) at
most, so a balance truly past the rail still carries when p stays near its
bound and touches it now and then. A walk, a loss, an unlocked loop or a
restart ends it. droop_losses reads 0 at every corner and with doubled wires
(model bench on the tree of commit 9fee154, single-bench runs), and ctrl_tb
scenario 28 checks that no carry goes before p is back and the integrator is
off its rail. The carry of note 34 is closed by it.

49. Walk Stalls Between the Bench's Targets
===========================================

A sweep of the model (model/model_run.sv with the parameter files of the
model bench runs of commit 3eb8ed6) ran the eight targets of the model
bench, among them T = 385, 403, 512 and 577, where the bench runs no supply
step. It ran ±10 mV steps with 1 ns and 1 us edges and ±20 and ±35 mV steps,
each at four phases against the walk's clock, and droops from the settled
code, from fine code 3 and from fine code 28, 1408 runs for each build of
the logic. It found
174 failing runs on the logic of commit 9fee154 against 195 on the logic
before the staggered code, but more at the targets between the bench's
supply targets: at ff 11 to 16 at T = 385, 0 to 5 at 403 and 6 to 12 at 577,
at tt 11 to 26 at 403, at ss 13 to 14 at 403, and with doubled wires 4 to 16
at 385 and 0 to 7 at 577.

These runs stall on a periodic count pattern (design review R19). The walk
takes a step only in a cycle of its clock in which p is on its bound, and
with walk carries of one walk step a skipped step leaves a ±10 mV step to
end in the 2048-cycle loss. The bench's supply rows run at T = 384 and 768
only and do not see it. The fix is the walk decision of R19, on the bound
cycles in the walk's window, and it is not built yet.

With doubled wires the sweep also showed the search setting SPAN to 44 at
T = 403 and 60 at T = 512, against 10 to 20 elsewhere, probably because its
pair of trials spans one node's major carry. At T = 704 the -10 mV step
reads 1.51%, and at T = 768 the +20 mV step 1.19 to 1.30%, both also on the
logic before. There a walk carry of 4 steps across a node's 31/32 carry
moved the ring 1.27%.

50. Close Kick of a Large Bit on One Node
=========================================

An open coarse cell's bottom plate follows its node through the capacitor.
When a large bit closes while its node is high, the switch pulls that
charge out of the node and the next edge comes early. With all five nodes
switched together the kick was shared and harmless (carry_period -0.09% at
worst in run C); with staggered codes a carry closes a large bit on one node
alone. With the per-node drivers closing at once (cdelay 10 fF) the carry
127 to 128 on node 0 read -1.739% over eight phases of the code edge in the
ring cycle at tt, and the carry bench's own set -0.955% (63 to 64 on node 2).
Attempt 1, a gate-ramp close of bits 5 to 7 through a stacked pull-up with
cdelay 30 fF: 127 to 128 at +0.120% over the phases, but the open came only
1.56 times the slowest close after the edge. Attempt 2, cdelay 55 fF to
restore the order of close and open: the set read -0.999% at 31 to 32 on
node 4, because bit 5 ramped faster than bit 7. Attempt 3, kept: 1.4 fF on
bit 5's gate, so its ramp matches bit 7's. 127 to 128 then holds at every
phase, but carry_period reads -0.544% at tt and -0.725% at ff (31 to 32 on
node 4) and -0.059% at ss, and the phase study (bench/carry.py --phases 8)
-1.094% at tt (63 to 64 on node 2). The row stands in signoff/pending. A
fix that remains is to split the large cells into sub-cells that close at
different times, a change to the ring (carry bench single runs on the tree
of commit 29b933a).

Three more attempts on the driver alone were run and none was kept
(carry bench single runs, per-carry figures in the order 639 to 640, back,
317 to 318, 155 to 156, 637 to 643). A saved transient of 317 to 318 at tt
showed why a slower ramp does not spread the kick: the switch goes from off
to closed within about 0.15 V of its gate, so even a ramp of 1 ns crosses
that band in less than one ring period, and the half-closed switch drains
the bottom plate on the node's next falling edge. Attempt 4, gate
capacitance of 5.6 fF on bit 5 and 4.2 fF on bit 6 with cdelay 70 fF:
+0.090% at tt, -0.507% at ss (155 to 156), -0.017% at ff, open at 1.57 to
1.68 times the slowest close, phase study -1.089% at tt. Attempt 5, a
finishing pull-up and 12 fF and 10.6 fF of gate capacitance with cdelay
80 fF: -0.681% at tt and -0.885% at ff (317 to 318), phase study -0.800%.
Attempt 6, the gate of bits 5 and 6 held near 0.26 V for about 0.7 ns by a
diode-connected replica of the switch, so the bottom plate drains while
the node is flat: -0.258% at ff and about -0.41% at tt against the last
settled periods, phase study about -0.44% at tt (hand runs of the bench's
phase decks), but the close of bit 6 then ends 1.74 ns after the edge at
ss and the opens come only 1.37 to 1.46 times the slowest close after it,
which breaks the driver's order. The design of attempt 3 stayed until it was replaced by bits that close while their node is low (note 60). The carry
bench's settled window before the carry can also take in start-up periods
of the ring (a 420.7 ps period against 475 ps settled in attempt 6), which
lifts a figure by up to 1.7%; the design that stays reads within 0.1% of
the figure taken against its last three settled periods.

51. A 40-Bit d_cosim Port That Never Returned
=============================================

With the coarse code as one 40-bit output vector of the d_cosim wrapper,
the transistor loop deck made no progress in 42 CPU-minutes. The Icarus
shim keeps a port in one 32-bit word, so bits above 31 never clear and its
output loop spins. The wrapper now has five 8-bit output ports in the order
of the XSPICE port list, node 4's bit 7 first.

52. Restart Transient in the Step Comparison
============================================

The loop bench's transistor run starts on the reset code C = 640 and moves
to the lock code at the restart of reference edge 5. With the ramped
drivers a large bit opens only about 1.9 ns after its code edge at ss, so a
count taken while the ring still ran on the reset code entered p at the
step, which the model does not see. At tt p began the step at 320 against
512, and the transistors gained -1.19 ring cycles against the model's
-2.51 (step agreement 111.7%), at ss p began at -832 against -512 (54.4%).
A first fix put the preset codes into the coarse register two cycles
before the restart: 23.1%, 39.9% and 27.4% at tt, ss and ff (loop bench
single runs). The d_cosim wrapper now holds the bank on the preset codes
from the start of the run, so no large cell closes at reset and opens at
the restart: 20.9% at tt and 37.9% at ss, against 20% and the goal of 10%.
What remains is an offset. On the lock codes, before the fine code moves,
the transistor ring of the loop deck gains about 0.08 ring cycles a
reference cycle at ss (about 0.7% fast) against the block deck's ring
measured for the refit at the same codes, and about 0.3% at tt, so the
transistors gain 4.65 ring cycles over the 32 compared cycles at ss
against the model's 2.89. In run C, with the shared bank driver, the two
decks agreed within 3.5%. The cause was not found. A candidate not yet
checked is the gate of an open switch, held by one output fin of the
per-node driver in the loop deck and through 500 ohm from a source in the
block deck, which its bottom plate's swing may bounce. model_agreement and
step_agreement_goal stand in signoff/pending.

53. Integrator Path Over 4 ns at the Slow Library Corner
========================================================

The whole sign-off run of commit 0bcbfcf read -0.750 ns of setup slack at
the flow's slow library corner, from u_filt.pf8 to u_filt.integ[10]. In one
cycle the integrator's next value went through the product of pf8 and the
KP mantissa, its shift and saturation, the sum with the integrator, the bank
clamp, the full-carry entry and its room test, the walk-carry entry and its
clamp, and the integrator clamp, about 4.9 ns. The walk carry of note 47 had
added the second entry, and the flow had not been run on that logic.

The proportional term is now a register beside pf8, loaded from the next pf8
and the next KP, so it always equals the term of the registered values and
the multiplier leaves the integrator's path. The two carry entries are formed
side by side from the integrator's own code, and each integrator candidate is
clamped before the choice. The behaviour is unchanged cycle for cycle:
ctrl_tb and the logic bench, run in lockstep against the logic of commit
34ea61f in a scratch harness, differed in none of 228,040 and 140,456 cycles.
ctrl_tb scenario 32 checks the term against pf8 and KP in every cycle and
across KP writes in lock. The flow bench on commit 16ca8fe reads +0.633 ns
at the slow corner, hold +0.018 ns, no route violation and a coarse skew of
59.4 ps (single run, 1,949 CPU-s).

54. Smaller Logic Gave No Routing Time Back
===========================================

Changes that keep the behaviour cut the synthesized logic from 11,743 to
10,818 cells and from 1,366 to 1,276 µm²: one normaliser for KP and KI, the
integral product at its own width, the search excess kept beside the count
in place of the product of T and the window, and a shared 7T. The routed
block holds 13,425 nets against 14,775. Detailed routing still took 1,332
CPU-s against 1,359, and the flow bench 1,949 against 2,006, because its
first two passes each route the whole block in about 500 s whatever its
size. A long division by 5 for the node codes saved about 500 cells more but
left the coarse path 238 ps of slack in the flow, so the multiplier by 3277
stayed.

55. Open Switch Gates Held by the Bank Drivers
==============================================

This is the cause of the offset of note 52. In the loop deck the gates of
the open coarse switches are held by the output devices of the bank drivers,
and through the gate-drain overlap they follow the bottom plate, by ±38 mV
on bit 7 at ss against ±10 mV through the block deck's 500 ohm. The open
cells are then lighter, and the ring ran 0.66%, 0.28% and 0.13% faster than
the block deck's ring at the lock codes of ss, tt and ff (decks with the
lock codes held static: 331.07 ps against 333.33 ps at ss, C = 31, fine 18).
Adding the spine, counter, synchroniser and fine-unit drivers to the block
deck changed nothing, the five bank drivers alone gave the loop deck's
period, and 1 pF on the open gates restored the block deck's. The loop bench
now measures the ring for its refit at the lock code through the five bank
drivers, fed as clockgen feeds them, after 8 ns of start-up, because the
open bottom plates start at 0 V and creep by about 0.2 ps at ss over the
first 5 ns.

56. Step Comparison From Unequal Starts
=======================================

With the offset of note 55 gone the step agreement still read 27.0% at ss,
for three reasons. The model started on its own rounded lock fine code and
the transistors on theirs (16 against 17 at ss). The model's restart, which
moves its bank from the reset code C = 640 to the preset, put -64 into p on
the step cycle alone. And the refit through several codes left the model's
balance 0.34 (ss) to 0.83 (tt) fine codes from the ring's on the lock code.
Each ramps the two phases apart by more than the responses differ. The model
of the comparison now starts from the transistor run's preset fine code,
its step deposit is sized so that p after the step equals the transistors'
(pf and the integrator are checked before the step), and its offset and fine
gain are fitted through the lock code's own outer two measured periods
(design review R18). The loop bench then reads 3.82%, 2.65% and 2.61% at tt,
ss and ff (single-bench runs on commits d87ae71 and aaf1ebe, whose bench code
is that of the merge). lock_fine_code_error still reports the residual of
the refit through every measured code. The deposit rests on the model's
restart count landing on the step cycle four cycles after the restart; a
model that holds the bank on the preset codes from the start, as the d_cosim
wrapper does, would remove it.

57. Loop Bench Window Longer Than the Response
==============================================

The fine code settles within about 12 cycles of the phase step, after which
both loops only ramp the phase on, so 20 compared cycles hold the response
(2.6% at ss and 3.9% at tt from the same waveforms, against 3.3% and 6.1%
over 32). The transistor run now stops 3.5 ns after the last compared
cycle's code sample, 116.5 ns against 176 ns, about 300 CPU-s less a corner.
The loop and jitter benches, which read neither the fit error nor the
supply gain, measure a lean block table with two held-out settings and one
at the lowered supply, about 25 CPU-s less a table. Period bounds by process
at a 3.3 ps step, tried to shorten the model bench's own fit, lengthened the
fastest settings by up to 0.08% and raised model_fit_error from 0.41% to
0.50% at tt, and were taken out again. Single runs of one deck on the loaded
host took 641 and 1,051 CPU-s, so the whole run gives the figure that counts.

58. Ring Bench Steps of C Chosen From Its Own Sweep
===================================================

The ring bench ran the single-node steps of C at all 32 boundaries of four
bits or more at each corner, above its costed addition (note 45). It now
runs them only where its own all-node sweep shows that they can set a
figure: the four boundaries with the lowest predicted span over a fifth of
the all-node step, every boundary whose fifth plus the node excess could
reach the largest step of C, and the sum-law boundaries 63 and 127. It
chooses again with the measured excess until nothing new is needed, and
stops if the largest step of C was not run node by node. The project row
fine_span_floor takes the span that no code can fall below, measured where
the bench ran and elsewhere bounded by the boundary's fifth plus the node
excess (at least 0.05% of the frequency). The bench now runs 9, 10 and 10
boundaries at tt, ss and ff and 5 with the wires doubled, at a time step of
at most 4.0 ps and a quarter period of settling after a change that only
closes switches. Single runs read 480, 664 and 318 CPU-s against 605, 931
and 423 s, with every row within its run-to-run noise (fine span in steps
of C 8.48, 8.43 and 8.01, floor 5.59 to 5.71, sum law under 0.1%).

Three steps failed on the way. The first chosen boundary was measured three
periods after the ring started and read 0.08% of creep, so every chain now
holds its first setting 4 ns and starts on its code twice. A 4.5 ps step
stalled every sweep chunk at ff, so the cap is 4.0 ps. The pilot failed
on the slower ring of the doubled wires, where a period exceeded its
prediction inside a window of sufficient length, so it now runs again on
longer windows on either failure. With the wires doubled the span at ss
reads 1.609 to 1.627 steps of C in four runs against 1.651 before, because
the five node steps at boundary 127 spread by ±5% and the largest changes
from run to run, within the row's limit of 1.5.

59. First Routing Pass Does Not Converge at the Pins
====================================================

The first pass of detailed routing leaves about 2,200 to 2,400 violations
wherever the logic is placed, mostly M2 end-of-line keepout and M1 and M2
spacing at standard-cell pins, and the second pass then routes almost the
whole block again. The global route is not the cause: it has no overflow
and uses a quarter of M2. Four attempts to make the first pass converge
were run on the logic of commit 16ca8fe. Two sites of cell padding in
global placement cut pin access from about two minutes to 16 s in each
routing stage, but added 22% of wire, which the later passes paid back
(detailed routing 1,469 s against 1,480). A layer adjustment of 0.50 on M2
and 0.40 on M3 moved some wiring up and left 2,191 violations after the
first pass. Six access points a pin made pin access slower and left 2,378.
One site of padding in detailed placement alone left 14 violations after
the guide passes, which took an 8-minute pass more, and the flow bench took
2,535 CPU-s against 1,949 with every row met. The router's time on this
shared host moves by 15 to 20% between runs of one placement, more than the
pin-access saving. The flow keeps no padding, and its CPU stays at about
1,950 s.

60. Large Bits Closing While Their Node Is Low
==============================================

The close kick of note 50 is the charge on the bottom plate of an open cell
while its node is high. While the node is low the plate sits near ground,
so a switch that closes then draws almost nothing. Bits 4 to 7 of every node
are now coarse_low cells, whose switch gate is charged from the code line
through a PMOS gated by the ring node and pulled down at once by an NMOS
behind a one-fin inverter. The bank drivers close every bit at once again,
and their open delay (about 1.1 ns after the code edge at tt and 1.7 ns at
ss) covers a close that waits half a ring period: at ss on the slowest
codes in use (1199 to 1200, a 2.06 ns period) bit 4 closed 1243 ps after
the code edge and the opens came 423 ps later. The carry bench reads
+0.007%, +0.013% and -0.087% at tt, ss and ff, and the phase study -0.190%
at tt (carry and carry_phases single runs on commit c1d31fc). A code that
arrives just before the node rises leaves the gate part-way up for one high
half-period (0.17 V on bit 6 at 317 to 318), which is that -0.190%. A gate
latched on the node's falling edge would remove it, at about four more
devices a cell, and is not built. The phase study at ss passed its
30-minute limit before its last carry, after four carries at -0.130% at
worst.

The cells add 80 devices to the ring and take 30 from the drivers. The
ring bench at tt took 971 CPU-s against 659 s for the ring before, run at
the same time on the same host, and every bench with the ring pays part of
that (droop +20% at tt).

Attempt A was a five-device cell on bits 5 to 7 alone, with the drivers
closing at once: -0.028% at worst over the corners and -0.188% in the phase
study at tt, but a carry of bit 4 then read -0.600% (note 61).

61. Close Kick of Bit 4 Outside the Carry Bench
===============================================

With bits 5 to 7 mended, a carry of bit 4 on one node (75 to 76, node 4
from 15 to 16) read -0.600% at ss at one of eight phases of the code edge.
That code runs at about 2.5 GHz at ss, inside the lock range, and no carry
of the bench had closed bit 4 alone (bit 3, 35 to 36, read -0.285%). Bit 4
now closes while its node is low as well, -0.002% over eight phases at ss,
and the carry bench keeps the carry 75 to 76.

62. Node-Held Device Grows the Major Steps
==========================================

The PMOS that charges a low-closing gate forms a channel on the node only
while its cell is closed, so each closed bit gained about 0.02 fF a fin of
that device, and every all-node step across bit 4 grew by about a tenth of
an LSB. fine_span_all_node fell from 1.731 to 1.565 at tt (ring bench
single run). The cell's capacitor is now made smaller by as much, and the
ring bench reads 1.711 at tt and 1.734 at ss (single runs on commit
c1d31fc).

63. Carry After a Droop From Fine Code 28 at ff
===============================================

In the whole sign-off run of commit 3d737f0 the model bench at ff read
droop_losses 1, where the run of commit 0bcbfcf read 0. At T = 384 the
droop runs start from a lock at C = 931 and fine code 28, three codes below
the bank's top. After the 3% and the 4% droop held 250 cycles, the
integrator wandered between about fine codes 22 and 31 for some 1,300
cycles, with p ramping through the phase sweep, reached its top rail with
pf above 16 units long after the wait of note 48 had ended, and carried C
from 931 to 936. For the last 270 cycles before the carry the fine code sat
on 31 while p rose by one unit in about six cycles, so at that phase of the
phase sweep the ring's balance lay beyond the top of the bank, and the
carry re-centred it as design review R16 intends. The runs of 50 cycles, the runs from fine code 3 and from
the settled code, and every run at tt and ss held. The logic of commit
34ea61f, before the timing repair of note 53, run with the same parameter
file and the same branches, wrote an identical log, so the change lies in
the parameters that the model bench fitted to the ring at ff, which the
low-closing cells of note 60 changed, not in the logic. The row was not put
in signoff/pending, because it had been met before, and the whole run
failed on it. Note 64 gives the cause and the fix.


64. Carries and Walks After a Droop at T = 384
==============================================

The model bench starts its droops at one cycle, so note 63 saw one phase of
the logic's counters. bench/study.py droops runs the bench's droops from the
settled code and from fine codes 3 and 28 at every target of the model bench,
each started at 16 places 67 cycles apart, which cover the 1024-cycle phase
sweep and every phase of its 8-cycle nudge (4,608 droops over the three
corners, parameters of the model benches of the whole run of commit
3d737f0). With the logic of that commit 45 droops carried after the droop,
40 at ff and 5 at tt, all at T = 384, and none at ss.

At T = 384 the count moves p only by whole ring cycles (64 units), and a
fine code moves the ring by about 0.1 unit of p a cycle, so a count edge
comes only after hundreds of cycles near balance. Between edges p follows
the phase sweep, and pf ran to about 35 units with the integrator on its top
rail and the ring at that rail slower than the target. The carry request
needed only pf above 16 units for 16 cycles, so the swing carried (the runs
from fine code 28). From fine code 3 the ring at fine code 0 is only about
0.3 unit a cycle faster than the target at ff, so after a 250-cycle droop p
stayed on its bound for up to about 240 cycles more before a count edge
lifted it. The pin then passed the 384-cycle hold, and the supply walk
carried C down by two steps.

In lock, out of a walk, a carry request now needs pf beyond 80 units, a
count step and a quarter, and the hold is 512 cycles. A balance truly past
the rail slips p by a count step after another and still carries before p
reaches its bound, and ctrl_tb scenarios 29 and 31 (a drift past each rail,
3% ring steps walked at T = 384) pass. The study then read no loss and no
carry in any of the 4,608 droops. A hold of 640 cycles with the same
request also read none at ff, but ctrl_tb scenario 29 found no carry within
its 2,000-cycle drift and scenario 31 a walk carry larger than one walk step.
The request alone left 11 carries at ff, all walk carries from fine code 3
after 250-cycle droops.


65. Loop Bench Window Cut to the Settling
=========================================

The whole run of commit 3d737f0 spent 968 of the loop bench's 1,201 CPU-s
at tt in the transistor run, and the budget of 150 CPU-minutes was missed.
The fine code settles within about 12 cycles of the phase step, so the
comparison now takes 14 cycles and the run stops at 92.5 ns. Taken from the
step responses that the whole run of 3d737f0 wrote, the agreement over 14
cycles reads 1.32%, 1.65% and 1.21% at tt, ss and ff, against 1.94%, 0.88%
and 1.06% over 20. A single run of the loop bench at tt on commit 2e7efdc
with the shorter window read 1.31% in 611 CPU-s, 455 CPU-s of it in the
transistor run (4.9 CPU-s a nanosecond on that host at that hour, against
8.3 in the whole run).


66. Retarget Walk Across a Carry on Every Node
==============================================

With every local wire doubled, the model bench at ff read retarget_overshoot
1.71% (retargets 384 and 767 to 768, commit 2e7efdc). The walk's five-step
move from C 322 to 317 crossed the carry into bit 6 on three nodes, a 2.8%
step against the 0.63% of the move before it, which had been taken as the
prediction, so the ring at fine code 31 ran 1.71% above the target. The walk
now takes single steps of C once a five-step move, predicted at 1.5 times
the last one, would come within 3 edges of T(1 + 1/128), and a five-step
move that carries a node into bit 3 or above is predicted at six times the
last one. An earlier form split every carrying move into single steps; it
read 0.723% at worst but stretched the longest relock to 54.5 µs, and was
replaced. Over all 56 ordered pairs of the model bench's targets, on the
parameter files of the three corners at both wire estimates, the worst
overshoot fell from 2.29% to 0.746%, and the longest relock reads 38.6 µs
(model runs on commit 52a3f9b). ctrl_tb scenario 33 retargets to 3.0 GHz on
a ring with the fitted carry steps of doubled wires and fails on the old
walk at 3.053 GHz.


67. Falling j0 Missed Beyond the Window With the Wires Doubled
==============================================================

With every local wire doubled, the counter bench read 2 count errors at tt
and at ss (commit 2d479af). A falling j0 edge was missed 9.1 ps before
clk_ref at tt, against a window bound of -8.44 ps, and 13.7 ps before it at
ss, against -12.03 ps. The one-fin j0 output pulled the first synchroniser
flop's master node down through its transmission gate about 5.6 ps behind
j0, and at closing the charge on the feedback stack node lifted that node
back to 0.31 V, so the master hung for about 50 ps and kept the old value.
The setup bench drives its data from a 1 kohm source, with which the window
assumed 5.8 ps (tt) and 8.4 ps (ss) of setup for falling data, where the
one-fin output needed 8.1 and 12.6 ps. The j outputs now have three fins,
which need 4.7 and 7.8 ps, and the counter bench reads no error at any
corner with either wire estimate. A feedback stack with its clocked devices
at the supplies was tried first and needed more setup (11.6 ps at tt from
the one-fin output), because its stack node then loads the master node
while the latch is transparent.


68. Top Frequency at ss Lost to Doubled Wires
=============================================

With every local wire doubled, each ring node gains about 1.0 fF (0.83 fF
from the bottom-plate wires of its eight open coarse cells and 0.15 fF of
node wire), and node 0 gains 0.67 fF more from its 31 fine units. At ss the
ring then read 3.04 GHz at code 0, so the droop and spine benches found no
code reaching 3.0 GHz with the leaves loaded, and the model bench locked
T = 768 on C = 0, where a -10 mV step lost lock. Lowering the fixed
capacitor cannot mend this, because it raises the fast corner at the same
rate. A cut from 3.2 to 2.4 fF gave 3.31 GHz at ss with doubled wires but
8.11 GHz at ff, past the 31 edges a reference cycle (7.75 GHz) that the
count can read. The fixed load is now the gates of 29-fin n and p devices on
nodes 1 to 4, and none on node 0. Gate charge grows at ff and shrinks at ss
while the banks and wires follow the capacitor spread the other way, so the
top frequency reads 7.47 GHz at ff at 0.15 fF and 3.45 GHz at ss with
doubled wires (counter bench). A load of 16-fin gates, the step between,
gave 3.78 and 8.53 GHz. The project row ring_fmax_count now holds the top
frequency under 7.75 GHz at every corner.


69. Bandwidth Split at ff With Doubled Wires
============================================

With every local wire doubled, the model bench at ff read bandwidth_split
22.7% at T = 384 (halves 0.820 and 0.653 MHz after 16 runs), and it stays
so on the logic of note 66. The trim sets GAIN 7 there against 11 at
0.15 fF, so a fine code is worth more frequency, and the tone, held to 4
fine codes, falls to 498 ppm at 0.28 MHz against 778 ppm. The count quantum
and the phase sweep do not shrink with it. Single runs scatter from 0.29 to
1.12 in \|H\| at 0.56 MHz, depending on where in the 1024-cycle sweep they
start, and the mean \|H\| sits on a plateau near 0.70 from 0.56 to 1.12 MHz,
where a difference of 0.05 between the halves moves the -3 dB point from
0.82 to 0.65 MHz. This is the mechanism of note 20. Two attempts were made
(model, ff parameters with doubled wires, T = 384, 16 runs). A tone of 8
fine codes read 7.7% (halves 0.840 and 0.907 MHz), but it changes the
bench's stimulus, not the design, and was not adopted. A proportional gain
1.25 times higher read 15.9% (halves 0.901 and 1.056 MHz), because \|H\|
flattens further above 1 MHz. The third attempt is in the design: the
phase sweep's nudge comes every 16 cycles and its triangle lasts 2048
cycles (0.12 MHz), below the tone band, and the bench staggers its runs over
2048 cycles. The same bandwidth runs then read 0.8% (halves 1.264 and 1.254
MHz), and the model bench at ff with doubled wires read 5.15% with every
other row met, and 2.93%, 1.61% and 1.99% at ff, ss and tt at 0.15 fF
(single model bench runs of the uncommitted tree after commit 432d5aa). The
droop study of note 64, with starts 131 cycles apart over the longer sweep,
read no loss or carry in 4,608 droops at the three corners, and ctrl_tb and
the logic bench passed.


70. Ring Bench Stall at ff on Bare j Outputs
============================================

The whole sign-off run of commit 685c70e (clean clone, 24 December) stopped
the ring bench at ff: its second sweep run stalled Newton ("timestep too
small") at 4.0 ps and at each of the three 10% shorter retries, the last at
31 ns into a 55.6 ns run. The stall followed the step: the same deck passed
at 2.7 ps and below and failed at 2.9 ps and above. Changing the solver
settings (gear integration, gmin, tighter tolerances, the sparse solver) did
not move it at 4.0 ps. The cause is the prescaler's j outputs, which the ring
and block decks left on their wire alone: the three-fin output inverters of
note 67 drive about 0.15 fF there, so their edges are far faster than the
ring's, and the BSIM-CMG model stalls on them at a step the ring itself
allows. In the product each j output drives a synchroniser transmission gate
and its flop's master node. The ring, block, tune and jitter decks now load
j1 and j0 with 0.3 fF each for that input, and the stalled deck then passed
at 4.0 ps. The div4 buffer had stalled the same way on bare wire before it
was given its counter clock load (ring bench comment on its loads).


71. Loop Bench Restart Row When the Preset Fine Code Is 16
=========================================================

The same run stopped the loop bench at ss with "the preset codes 53/16
never took over". The bench aligned the transistor run and the model on the
first row where the preset codes follow other codes. The transistor wrapper
holds the bank on the preset coarse code from the start, so only the fine
code moves at the restart, from the reset code 16 to the preset; at ss the
transistor ring's lock fine code rounded to 16, and nothing moved. At tt and
ff the presets were 18 and 15 and the rule found the restart. The restart
row is now taken by its cycle, edge 5 in the transistor log and cycle 9 in
the model's, and the preset codes are checked on it.


72. Supply Walk With Doubled Wires: Overshoot at tt, No Relock at ss
====================================================================

The wire study of commit 0310cce (wire_ff = 0.30 fF, every bench at every
corner) met every row but three. Two are the supply walk's. At tt the
model bench read supply_step_overshoot 1.207% after the -35 mV step at
T = 768, against 0.706% at 0.15 fF. The walk began when the 512-cycle hold
ended, took C from 151 down to 115, and stopped when p left its bound at
-384. p leaves the bound only once the ring has run fast for a while, so by
then C stood about one step of C below the code of the new supply; the fine
code climbed from 15 to its top rail within 200 cycles and stayed at 30 to
31 in lock, and the leaf ran 1.2% fast on the way. With doubled wires the
fine bank spans only 1.69 steps of C at tt (7.97 at 0.15 fF), so one step
of C too many is most of the fine span. At ss the +35 mV step at T = 384
did not lock again: the walk raised C one step every 32 cycles with p on
its bound at +192, from 263 to 311 in 1,556 cycles, the loss timer fired,
and C went back to 263, from where acquisition carried up again three steps
at a time (model bench run ss_0p665v_105c.model of the study). Both follow
from a walk that steps on p's bound, which lags the frequency: it is too
slow where the supply moved C far and too late to stop where it moved C
little. The repair is that of design review R19 and R20, a walk decision on
a measure of the frequency and a loss after a walk that keeps the walk's
code; no attempt was made in this issue, and both stand in
signoff/pending as wires_doubled.


73. Supply Walk on the Window's Count, and a Stall With p Beside Its Bound
==========================================================================

The two supply-walk misses of note 72, and the stall that design review R19
describes (a -35 mV step at a target between the bench's targets walked C
five codes and then held the ring 1.6% slow for 4 µs with locked set, and
the loss then took C back to where the walk began, R20), had one cause: a
walk decided on p in one cycle of eight, and p lags the frequency and
aliases a count pattern of period 8. The attempts below were run through
the model at the bench's step profiles and at ±10 mV and ±35 mV ramps of
10 µs, at targets 384, 385, 403, 448, 512, 577, 640, 691, 704, 767 and 768
and, for the earlier attempts, also 3 and 5 cycles after the bench's step
cycle (model runs outside the benches, on the parameters of single model bench runs of
commit 5aec9d5 at each corner at both wire estimates; the fit does not
depend on the logic):

- A step only when the window's ring count showed the ring on the bound's
  side met both rows of note 72, but stalled the walk 0.45% fast at
  T = 384, where one count in 8 cycles is 2.1% of frequency.
- A step when p touched its bound in any cycle of the window, unless the
  count showed the ring past the target away from the bound, with walk
  carries of several steps of C: the leaf ran 2.156% fast after -10 mV with
  a 1 µs edge at T = 512, where a three-step walk carry crossed 64/63 on
  three nodes at once and came out 1.3% larger than the fine codes given
  back, and at ss the +35 mV ramp at T = 385 lost lock.
- The same decision with walk carries of one step of C, one node's carry,
  which the fine span covers 1.5 times; a loss that keeps the walked code;
  and the droop's wait after a short pin started only by a pin that p
  reached from within half its bound. The wait had held a carry for 8 µs
  with the ring 0.18% fast after a 10 µs ramp at T = 384, because a walk
  that ends near balance leaves p touching its bound from inside
  (commit 5aec9d5). The model bench on it met the supply-step rows at
  every corner, at the corners' own wires and with the wires doubled:
  overshoot 0.916%, 0.683% and 0.600% at tt, ss and ff, and 0.844%,
  0.667% and 0.896% with doubled wires, no unlocked cycle after ±10 mV,
  and no relock time after ±35 mV, which held lock (single model bench
  runs of commit 5aec9d5).

The runs between targets then found one more stall. After +35 mV at
T = 385 at typical with doubled wires the walk ended with the ring 0.2%
fast, the integrator climbed to its top rail, and the ring stayed 0.099%
fast for the rest of the run with locked set: p rode one count edge inside
its bound and touched it every 40 to 60 cycles, each touch kept p pinned
for 32 cycles, and the rail counter, which a pin cleared, never reached the
16 cycles a carry request needs, while the pins were too short for a walk.
The rail counters now count the cycles off the bound and a pin only pauses
them (commit d33caf2); in the same run on it the ring carried up 2,400
cycles after the step and settled at target.
ctrl_tb scenario 35 holds p at its bound for two cycles in every 44 by a
count pattern, fails on the old counter and passes on the new one.

With the wires doubled the proportional term at the bound holds the bank on
its rail, so every walk step is a carry of one step of C, which the ring
bench with doubled wires reads up to 0.73% at C = 77 (typical, wire study).
A walk that stepped in every window ran on for the 40 to 140 cycles that p
takes to leave its bound after the ring has passed balance: 1.26% fast
after -10 mV at T = 448 at tt and 1.19% after -35 mV at ss. The walk now
steps in every window whose count shows the ring on the bound's side and in
every other window near balance (commit f5ecd8e; ctrl_tb scenario 36 checks
the pace). On it the runs above read no miss at the corners' own wires: 110
runs a corner, no unlocked cycle after ±10 mV, and overshoot at most
0.651%, 0.683% and 0.791% at tt, ss and ff. The ±35 mV steps with 1 ns
edges held lock, but +35 mV with a 10 µs ramp at T = 385, 403 and 577 lost
lock during the ramp at every corner: the walk follows the ramp with the
ring 0.5% to 1% fast, p stays on its bound, and after 2048 cycles the loss
is declared while the walk is still closing in. Lock returned 9.7 to 12.4
µs after the ramp began. On the walk of commit 50bbbae the same run at tt
and T = 385 lost lock too, C went back to where the walk began, and the
ring was still 0.59% fast 20 µs after the ramp began. A loss timer that
waits while the walk carries is the repair; the bench's relock row, whose
±35 mV steps have 1 ns edges, is met. With the wires doubled two runs of 10
µs ramps still miss: 2.158% at tt after -10 mV at T = 512, where integrator
carries of four steps of C across the 63/64 codes of four nodes move the
ring by more than the fine span and cycle between C = 316 (0.92% fast, fine
code 31) and 320 (0.25% slow, fine code 0), and 1.164% at ss after -35 mV
at T = 577, where the walk's one-step carries near C = 77 pass balance by
two steps before p leaves its bound. Both stand in signoff/pending as
supply_step_all_targets. A carry size that halves when carries reverse, and
a pace that waits for p after each walk carry, are the next steps. After
every step the leaf came within 0.1% of target, over a 256-cycle window,
within 11.6, 10.4 and 11.8 µs of the end of the supply's edge at tt, ss and
ff.

The logic bench's loss_relock scenario stepped the ring 3 times slower and
back, and expected C to return to where the walk began; under R20 it steps
the ring 1.6 times slower, beyond what the walk covers in 2048 cycles, and
checks that C keeps the walked code and that lock returns from there with
no new search. Its check that every carry lands in the middle half of the
bank failed on 149 one-step walk carries, which land the bank a step and a
quarter inside its rail by design; walk carries are now held to one step
and at least one code inside the rails, other carries to the middle half.


74. Flow Bench Past Its 55 Minutes on the Logic of the New Walk
===============================================================

The whole run of commit d870320 ended in SIGNOFF FAIL: the flow bench did
not finish within the 55 minutes that signoff/clockgen.toml gives it, so
the five flow rows printed no figure, and the derate fault could not be
told from the flow without it. The logic of commit f5ecd8e maps to 11,224
cells (1,318.5 µm²) after synthesis, against 11,539 cells (1,336.7 µm²)
before the supply walk of design review R19 and R20, yet detailed routing
did not converge in time: 2,197 violations after the first pass, as note 59
found for earlier logic, 325 after the second, and the third pass still
running when the bench was stopped, about 39 minutes into routing. The
flow of commit 77f40e7 took 2,332 CPU-s in all, its detailed routing about
1,480 s. The run shared the host with other runs for its first 50 minutes,
so the flow bench was run again alone on the same logic (signoff sim of
the flow bench on commit f5ecd8e): it took the same path, 2,197 violations
after the first pass, which it reached about 20 minutes into routing, and
325 after the second, and it too was stopped at 55 minutes in the third
pass. Three flow benches were then run side by side on the same host:
this logic with placement density 0.42, this logic at 25% core
utilisation, and the logic of commit 77f40e7 with the flow as it is. All
three were still in detailed routing after about 54 minutes: 2,364, 2,309
and 2,363 violations after the first pass and 251, 257 and 206 after the
second (flow bench runs outside CI, stopped by their 55-minute limit). The
logic of 77f40e7, whose flow ran in 2,332 CPU-s in its whole run, is
therefore no faster here now, and the time-out cannot yet be laid on the
new logic or on the host.

Cause: the host. The counter bench, whose netlist and bench have not changed
since commit 77f40e7, took 219 CPU-s at tt alone on this host (signoff sim
of the counter bench on commit 44e45d2), against 116 CPU-s in the whole run
of 77f40e7, where eight benches ran at a time. Every bench of the whole run
of d870320 took 1.6 to 3.1 times its CPU of the run of 77f40e7, the model
bench 1.9 times (750 to 789 s a corner against 380 to 418), though that run
shared the host with other runs for its first 50 minutes. The first pass of detailed routing alone took 15 to 16 minutes
here on the logic of either commit. The single-thread flow of the logic of
77f40e7, run alone as a baseline, was stopped after the counter bench had
shown the host's speed; its figures were not taken.

Fix: flow/flow.sh runs the flow on four threads, a fixed number, so the
routed block still does not depend on the host. Two flow benches of commit
44e45d2 on four threads, side by side on an eight-core host, each finished
in 29 minutes with every flow row met: no routing violation, setup slack
0.454 ns, hold slack 18.6 ps, coarse skew 62.9 ps and derate 5%, with the
same figures, the same database hash after global routing and the same
final database hash in both runs. Detailed routing took 14 minutes and
3,116 CPU-s, and the bench 4,137 and 4,294 CPU-s. The threads cost CPU
rather than save it (one detailed-routing pass 18 CPU-minutes on four threads
against 16 on one), so the flow's part of the CPU budget grows by some
10%.

In the whole run of commit 060dd9d the flow bench ran beside the other
benches on an eight-core host, finished after 25 minutes with the same
figures in 3,850 CPU-s, and the run ended in SIGNOFF PASS after 3766 s
(README section 7).

76. Leaf Duty Outside 47 to 53% at Three Sigma
==============================================

The spine bench judged the lowest and highest leaf of 16 fixed seeds, and
16 chips reach only about two standard deviations of the chip spread. The
project rows leaf_duty_3sigma_low and _high now read each seed as one chip,
which fails on its worst leaf, and hold the mean less (plus) three sample
standard deviations of each seed's lowest (highest) leaf to 47% (53%), over
48 seeds, at every corner and at ss and 0 °C. On the spine before this note
they read 46.77% and 53.07% at ss and 47.17% and 53.54% at ss and 0 °C
(spine bench single runs of commit 1e121e2, schematic). The first 16 seeds
alone gave 47.36% and 52.46% at ss, because their lowest leaves spread by
0.49% against 0.75% over the 48.

Cause: the spread common to a chip, 0.74% rms at ss, against 0.45% rms
between the leaves of one chip. Each device's instances were set 15 mV off
in turn, all other offsets zero, on the bench's 3.0 GHz deck at ss (runs
outside the benches), which gives each device's share of the rms duty of
one leaf:

==================  ==========  ==========
Devices             Before (%)  After (%)
==================  ==========  ==========
Ring stages         0.47        0.47
Tap buffer          0.41        0.23
s1                  0.32        0.09
s2                  0.17        0.08
s3                  0.15        0.11
Level-1 driver      0.24        0.19
Leaf driver         0.38        0.24
==================  ==========  ==========

The tap buffer and s1 were one-fin devices at the slow ring edge, so a few
offsets moved every leaf. The leaf drivers' own offsets moved one leaf each,
and the lowest of 16 leaves sits about 1.8 of their standard deviations low.

Fix: the tap buffer is six one-fin instances a side, s1 four n-fins and
eight p-fins and s2 six n-fins and fourteen p-fins, all one-fin instances,
s3 24/28 fins in four-fin instances, and the level-1 and leaf drivers 24/30
fins, each device three 8/10-fin instances in place of two. No device is
split finer than before, so the offsets average only where fins were added.
The skew of s2 moved from 3/9 to 6/14 to centre the leaf duty with no
mismatch, because the stronger tap and s1 lowered it by about 0.4%, and it
also narrows the spread of that duty over the corners. The chip-wide part
now reads 0.55% rms at ss and the per-leaf part 0.31%. The ring stages are
left as they are and set the floor: one-fin ring instances would lower
their share only by the square root of two, for up to 1.8 times the ring
bench's simulation time (note 19).

With the tap buffer at eight instances a side the spread was about the same,
but the jitter bench stopped: its osc kick at twice the charge moved the
leaf 8.3% more than twice the single kick, against the 5% it allows, because
the faster osc edge left the kick on the steep flank of that node's
sensitivity. At six a side the check reads 4.85%, the largest on the s1
kick (jitter bench single run at tt).

On this spine leaf_duty_3sigma_low reads 48.10%, 47.35% and 48.57% at tt,
ss and ff and 47.54% at ss and 0 °C, and leaf_duty_3sigma_high 52.24%,
52.37%, 52.10% and 52.65% (spine bench single runs of commit 596ef19). The
worst leaf of the first 16 seeds at ss reads 47.67% against 48.28% before,
because every seed draws afresh on the new instances. With no mismatch the
leaves run at 50.16%, 49.81% and 50.34% (droop bench), against 50.15%,
49.64% and 50.31%. At tt the power reads 0.737 mW against 0.690 mW and the
estimated period jitter 0.331 ps against 0.391 ps, since the larger tap and
taper carry less noise (power and jitter bench single runs). The spine
bench now runs 48 seeds, 373 to 485 CPU-s a run on a loaded host against
about 150 for 16. The whole sign-off run of commit edee234 read the same
spine figures and ended in SIGNOFF PASS, its spine bench taking 328 to
356 CPU-s a run. With wire_ff = 0.30 fF the four rows read 47.41%, 52.46%,
47.57% and 52.75% at ss and at ss and 0 °C (spine bench single run of
commit 6dc715b); the other corners were not run with doubled wires.

The supply-step cases of signoff/pending item supply_step_all_targets were
run again through the model fitted to this schematic (model runs outside
the benches, on the parameters of the model bench of the whole run of
edee234 and of model bench single runs with wire_ff = 0.30 fF on commit
d9041fa at tt and ss, which met every row they print). A +35 mV step
with a 10 µs ramp at T = 385, 403 and 577 still lost lock during the ramp
at T = 385 at every corner, at 577 at tt and ss and at 403 at ff, and lock
returned 9.9 to 12.1 µs after the ramp began,
against 9.7 to 12.4 µs before. With doubled wires the leaf ran 2.204% fast
after -10 mV with a 10 µs ramp at T = 512 at tt, against 2.158%, and
0.554% after -35 mV at T = 577 at ss, against 1.164%. The spine therefore
moves neither listed miss by a tenth.
