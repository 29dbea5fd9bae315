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
