.. ---------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the adaptive ring clock generator
.. ---------------------------------------------------------------------------

==========================================
Adaptive Ring Clock Generator: Datasheet
==========================================

1. Description
==============

The clock generator drives the network-on-chip fabric of a packet-switch die
with a clock of 1.5 to 3.0 GHz, programmed in steps of 3.906 MHz against a
250 MHz reference. It is designed on the ASAP7 predictive FinFET kit for a
supply of 0.70 V ±5% and a temperature range of 0 to 105 °C. The oscillator
is a five-stage inverter ring tuned by switched-capacitor banks, with an
8-bit binary coarse bank on every ring node, each node on its own code, and
31 unary fine units on one node. The ring and its spine sit on the
unregulated fabric supply, so a supply droop lengthens the clock period in
the cycle in which it arrives and the fabric logic slows down together with
its clock.

The loop logic, clockgen_ctrl, is synthesisable SystemVerilog clocked by the
reference. It counts the ring through a divide-by-4 prescaler and a 3-bit
Gray counter and holds the average frequency at the programmed value. It
steps one coarse code C from 0 to 1275 and gives ring node i the code
floor((C + i)/5), so a step of C moves one node by one code. The loop
bandwidth is near 1 MHz, and the phase error is bounded while locked, so the
cycles that a droop stretches are forgiven and never won back at full
supply. After reset the logic searches the ring's band, measures the fine
gain, sets its own loop gains and locks with no software involved. A tapered
spine drives 16 leaves of 20 fF each.

The design is pre-layout. Every analog block is a hand-written SPICE
subcircuit of kit devices, with ideal capacitors and an estimated wire of
0.15 fF on every local net. A real-number SystemVerilog model of the analog
blocks, fitted at each corner to measurements of the schematic made once
in the same sign-off run, closes the loop around the unchanged logic for
start-up, calibration and long runs. Its ring period is

::

   T = (t0 + Σ_i Σ_k w_k·bit(i,k)/5 + kf·n_fine) · (1 + ks·(vnom − vdd)/vnom)

where bit(i,k) is bit k of node i's code, w_k the weight of bit k switched
on all five nodes, n_fine the fine code and vdd the supply, so each node's
bank counts as a fifth of an all-node bank.

The logic was rebuilt on the staggered coarse code in commit 2ad2684, and
commit 9fee154 changed its carry rules (section 6.5). Figures that name run
C come from the design before the staggered code, with one code for all
five nodes, and are kept where sections 5 to 7 compare with it. The logic
figures that name commit 2ad2684 come from the staggered code with the
carry rules before 9fee154. Every result of sections 8 to 11 comes from the
single-bench runs of section 1.1 on this version.

The headline figures are listed below. Each is the worst of the three
sign-off corners unless a corner is named, and comes from the whole
sign-off run of commit edee234 (section 1.1), but for the logic area, which
comes from the flow run of section 1.1.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Parameter
     - Value
     - Source
   * - Output frequency
     - 1.5 to 3.0 GHz (T = 384 to 768)
     - design
   * - Frequency step
     - 3.906 MHz
     - design
   * - Reference
     - 250 MHz
     - design
   * - Coarse code
     - C from 0 to 1275, node i on floor((C + i)/5)
     - design
   * - Fine span
     - 7.304 steps of C or more, 1.638 all-node steps
     - schematic
   * - Mean frequency error in lock
     - 0.00092% or less
     - model
   * - Cold start to lock
     - 7.432 µs at every target and corner
     - model
   * - Loop bandwidth after trim
     - 0.798 to 1.189 MHz
     - model
   * - Leaf period stretch, 35 mV droop with 1 ns fall
     - 8.004% or more
     - schematic
   * - Leaf duty cycle under mismatch
     - 47.67% to 51.14% over 16 seeds, 47.35% to 52.65% for a chip at
       three sigma over 48 seeds
     - schematic
   * - Period jitter at 3.0 GHz, typical, estimate
     - 0.331 ps rms
     - schematic and model
   * - 8-cycle accumulated jitter, typical, estimate
     - 1.42 ps rms, within the 2.5 ps stretch goal
     - schematic and model
   * - Power at 3.0 GHz, typical, leaf loads included
     - 0.737 mW
     - schematic
   * - Ring figure of merit at 1 MHz offset, typical
     - −163.9 dB
     - schematic, estimate
   * - Leaves
     - 16, 20 fF each
     - design
   * - Loop logic area, routed
     - 1443 µm² (33% of the core)
     - OpenROAD flow

1.1 Runs
--------

Every figure of this datasheet names the run that made it. The results of
section 8, the headline figures of section 1 and sections 10.2 and 10.3
come from the whole sign-off run of commit edee234 (``.ci/run`` on a clean
clone with an empty HOME on an eight-core host, 25 December, SIGNOFF PASS:
spec 54 of 54 items, faults 4 of 4, 13,571 CPU-s), on the tap buffer and
spine of Design Failures note 76. The other sections still quote the
single-bench runs listed below, each on the tree it names, made on an
eight-core host that other runs loaded at the same time.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Content
     - Used for
   * - Ring
     - Ring bench at tt, ss and ff on the tree of commit ac85586, and again
       at each corner with wire_ff = 0.30 fF
     - Ring rows of section 8
   * - Schematic
     - Counter, droop and spine benches at every corner, jitter and power
       benches at tt, on the ring and spine of commit ac85586
     - Sections 8 and 10
   * - Model
     - Model bench at every corner, and the rtl and reset benches, on the
       logic of commit 9fee154
     - Sections 8 and 11
   * - Carry
     - Carry bench at every corner and carry_phases at tt on the bank
       drivers of commit 29b933a (Design Failures, note 50)
     - Section 8
   * - Loop
     - Loop bench at every corner on the logic of commit 9fee154 and the
       drivers of 29b933a, with the d_cosim wrapper of commit 0bcbfcf at
       tt and ss and its first form of commit c5d33e9 at ff (Design
       Failures, note 52)
     - Section 8
   * - Flow
     - Flow bench on the logic of commit 2abd4b0, and the flow bench of the
       derate fault
     - Sections 8, 9 and 11.3
   * - Whole run
     - The whole sign-off run of commit edee234, the design with the
       low-closing cells, the three-fin j outputs, the gate load on ring
       nodes 1 to 4, the 2048-cycle phase sweep, the supply walk of design
       review R19 and R20, the flow on four threads and the tap buffer and
       spine of Design Failures note 76 (README, section 2)
     - Sections 1 and 8
   * - Run of 060dd9d
     - The whole sign-off run of commit 060dd9d on the spine before note 76,
       on a slower host; SIGNOFF PASS, 19,719 CPU-s (README, section 6)
     - CPU comparisons
   * - Run of 77f40e7
     - The whole sign-off run of commit 77f40e7 before the supply walk of
       R19 and R20, on a faster host; SIGNOFF PASS (README, section 6)
     - CPU comparisons
   * - Wire study
     - Ring, counter, droop, carry, spine, model and loop benches at every
       corner and jitter and power at tt with wire_ff = 0.30 fF, the model
       and loop benches on commit f5ecd8e and the others on 5aec9d5
       (Margins With Wires Doubled and at the Range Crossings, section 1);
       the earlier studies of commits 0310cce and 29b933a where named
     - Doubled-wire column of section 8, section 11.2
   * - Run C
     - The whole sign-off run of commit 1152cdb, on the design before the
       staggered code, ``signoff run signoff/clockgen.toml`` in a clean
       clone on an eight-core host. Its spec check met 44 of 45 items and
       its faults check 4 of 4, in 8173.7 CPU-s.
     - Comparisons in sections 5 to 7 and of CPU time (section 11)
   * - Crossings
     - Each block's shortest bench at four crossings of the supply,
       temperature and capacitor ranges, runs of commits 7470614 and
       72b59dc (Margins, section 2), made on the design before the
       ring-cycle count and not rerun.
     - Section 11.1
   * - Whole transistor loop
     - ``make loop-whole`` of commit d8ae461 (README, section 2), made on
       the design before the ring-cycle count and not rerun.
     - Sections 11 and 13

2. Block Diagram
================

The reference is squared by refrx into clk_ref, which clocks the loop logic
and the synchroniser. The ring output, osc, drives the spine and the
prescaler. The prescaled clock div4 steps the Gray counter, whose count is
sampled on clk_ref by sync2 and read by clockgen_ctrl. The logic drives the
coarse bank through the bank drivers and each fine unit through one kit
inverter.

::

    ref_in ──[refrx]── clk_ref ─────────────┬───────────────────────┐
                                            │                       │
           ┌──────────[ring]── osc ──[spine]── leaf[15:0]           │
           │  coarse[39:0]    │                                     │
           │  fine[30:0]      └─[prescaler ÷4]── div4 ──[graycnt]── gray[2:0]
           │                                                        │
           └── bankdrv, 31 × INVx1 ◄── [clockgen_ctrl] ◄── count_gray ◄──[sync2]─┘

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 58

   * - Block
     - File
     - Content
   * - refrx
     - analog/refrx.sp
     - Two-inverter squarer of the reference
   * - ring
     - analog/ring.sp
     - Five inverters of 8 n-fins and 10 p-fins built from two-fin
       instances, the gates of a 29-fin n and a 29-fin p device as fixed
       load on nodes 1 to 4 (none on node 0), a coarse
       cell per bit on every node, the fine units on node 0, tap buffer
   * - cap_coarse
     - analog/cap_coarse.sp
     - One coarse bit, a capacitor to a bottom-plate switch of 2^k fins
   * - cap_fine
     - analog/cap_fine.sp
     - One unary fine unit, 31 of them on ring node 0
   * - bankdrv
     - analog/bankdrv.sp
     - Coarse bank drivers that close switches at once and open them late
   * - prescaler
     - analog/prescaler.sp
     - Two input inverters and two TSPC toggle stages, divide by 4, j
       outputs on three fins so that a j edge at the synchroniser is as
       stiff as the setup bench's source (Design Failures, note 67)
   * - graycnt
     - analog/graycnt.sp
     - Three TSPC flops with Gray next-state logic from kit cells
   * - sync2
     - analog/sync2.sp
     - Two static master-slave flops per count bit
   * - spine
     - analog/spine.sp
     - Three-stage taper, four level-1 drivers and sixteen leaf drivers,
       five inversions from osc to every leaf
   * - clockgen
     - analog/clockgen.sp
     - Top level, with bankdrv on the coarse code and one kit INVx1 on each
       fine unit
   * - clockgen_ctrl
     - rtl/clockgen_ctrl.sv
     - Sequencer, band search on the coarse code C, trim, phase
       accumulator, PI filter with IIR, sigma-delta modulator, re-centring
       carry, node codes from C, lock detector and registers
   * - model
     - model/\*.sv
     - Real-number model of every analog block, fitted at each corner by
       model/fit.py

3. Ports
========

3.1 Analog Top Level
--------------------

The ports of the top level, subcircuit clockgen in analog/clockgen.sp, are
listed below. The bank codes enter active low, so a 0 closes a switch. Each
bit of the logic's coarse and fine_therm outputs therefore reaches cn and fn
through one inversion, which the integration must provide. In the loop bench
it is made by the cosimulation wrapper (bench/cosim/loop_cosim.sv).

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 16 48

   * - Port
     - Direction
     - Width
     - Clock domain
     - Meaning
   * - ref_in
     - in
     - 1
     - reference
     - 250 MHz reference. The benches drive it through 100 Ω and 30 fF with
       40 ps edges.
   * - cn7 to cn0
     - in
     - 8
     - clk_ref
     - Coarse code, active low (the inverse of coarse[7:0]), to the bank
       drivers
   * - fn30 to fn0
     - in
     - 31
     - clk_ref
     - Fine thermometer code, active low (the inverse of
       fine_therm[30:0]), one kit INVx1 to each unit
   * - leaf15 to leaf0
     - out
     - 16
     - osc
     - Leaf clocks, each driving 20 fF of fabric load
   * - ch2 to ch0, cg2 to cg0, cj1, cj0
     - out
     - 8
     - clk_ref
     - Ring-cycle count bits {B, A, j} after sync2, to count_gray[7:0]
   * - clk_ref
     - out
     - 1
     - reference
     - Squared reference, clock of sync2 and of clockgen_ctrl
   * - vdd, vss
     - supply
     - 1 each
     - none
     - Fabric supply, 0.70 V ±5%, unregulated and shared by every block

3.2 Loop Logic
--------------

The ports of clockgen_ctrl (rtl/clockgen_ctrl.sv) are listed below. Every
port belongs to the clk_ref domain except rst_n.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 16 50

   * - Port
     - Direction
     - Width
     - Clock domain
     - Meaning
   * - clk_ref
     - in
     - 1
     - clk_ref
     - Reference clock from refrx, 250 MHz
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low, asserted asynchronously and released through a
       two-flop synchroniser
   * - count_gray
     - in
     - 8
     - clk_ref
     - Ring-cycle count bits {B, A, j}, already synchronised by sync2
   * - coarse
     - out
     - 40
     - clk_ref
     - Node codes, node i on coarse[8i+7:8i] with the code
       floor((C + i)/5). A 1 closes a switch, so a larger code gives a
       lower frequency.
   * - fine_therm
     - out
     - 31
     - clk_ref
     - Fine thermometer code, fine code k closes units 0 to k−1
   * - locked
     - out
     - 1
     - clk_ref
     - Asserted while the loop is locked (section 6.3). The band search
       runs the ring above 3.0 GHz, so the fabric must not use the leaves
       before locked is asserted.
   * - cal_fail
     - out
     - 1
     - clk_ref
     - Asserted when a repeated calibration has failed (section 7.5)
   * - reg_addr
     - in
     - 4
     - clk_ref
     - Register address
   * - reg_wdata
     - in
     - 16
     - clk_ref
     - Register write data
   * - reg_write
     - in
     - 1
     - clk_ref
     - Write strobe, taken at the rising edge of clk_ref
   * - reg_rdata
     - out
     - 16
     - clk_ref
     - Read data, decoded combinationally from reg_addr

4. Registers
============

The register block holds 16-bit registers at 4-bit addresses, listed below.
Unused bits read 0, and writes to read-only or unmapped addresses are
ignored. The trim writes KP, KI and SPAN, and a register write in the same
cycle takes precedence.

.. list-table::
   :header-rows: 1
   :widths: 6 10 22 12 8 42

   * - Addr
     - Name
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - TARGET
     - [9:0] target word T
     - 768
     - RW
     - Programmed frequency in units of 3.906 MHz. A write outside 384 to
       768 is refused and the old word kept. An accepted write in lock
       starts a retarget, one during calibration is held, and one in
       CAL_FAIL starts a new calibration.
   * - 1
     - PRESET
     - [10:0] C, [15:11] fine
     - 640, 16
     - RW
     - A write restarts acquisition from these codes with the current KP,
       KI and SPAN. A C above 1275 is stored as 1275.
   * - 2
     - KP
     - [5:0] mantissa, [11:8] shift
     - 40, 6
     - RW
     - Proportional gain, written by the trim
   * - 3
     - KI
     - [5:0] mantissa, [11:8] shift
     - 51, 14
     - RW
     - Integral gain, written by the trim
   * - 4
     - SPAN
     - [6:0]
     - 12
     - RW
     - Quarter fine codes per step of C, written by the trim of a cold
       start. A write of 0 is taken as 1.
   * - 5
     - STATUS
     - [0] locked, [1] cal_fail, [7:2] A/B count disagreements,
       [15:8] loss count
     - 0
     - RO
     - The disagreement count saturates at 63 (section 6.3) and the loss
       count at 255.
   * - 6
     - CODES
     - [10:0] C, [15:11] fine
     - 640, 16
     - RO
     - Coarse code C and the integer fine code driven to the bank
   * - 7
     - STATE
     - [3:0] sequencer state, [4] target change held
     - 0
     - RO
     - States as in the table below
   * - 8
     - GAIN
     - [15:0]
     - 0
     - RO
     - Fine-0 count minus fine-31 count over 896 reference cycles, from the
       last trim

The sequencer states read in STATE[3:0] are listed below.

======  =========  =====================================================
Value   State      Loop
======  =========  =====================================================
0       WAIT       Open, C = 640 and fine 16, ring start and count fill
1       SEARCH     Open, band search on C
2       TRIM       Open, fine-gain measurement and gain calculation
3       ACQUIRE    Closed, waiting for the lock detector
4       LOCKED     Closed, locked asserted
5       RETARGET   Open, coarse walk and trim after a target change
6       CAL_FAIL   Open at the last code, cal_fail asserted
======  =========  =====================================================

5. Frequency Plan
=================

The target word T counts prescaled edges per reference cycle in units of
1/256. The prescaler divides the ring by 4, so the ring frequency in lock is

::

   f_ring = 4 × (T / 256) × f_ref = T × 3.90625 MHz     (f_ref = 250 MHz)

The quantities of the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Quantity
     - Value
   * - Reference f_ref
     - 250 MHz, from refrx
   * - Target word T
     - 384 to 768, in 1/256 prescaled edge per reference cycle
   * - Ring and leaf frequency
     - T × 3.90625 MHz, 1.5 GHz at T = 384 and 3.0 GHz at T = 768
   * - Step
     - 3.906 MHz, one unit of T
   * - Prescaler
     - Divide by 4, osc to div4
   * - Prescaled edges per reference cycle
     - T/256, 1.5 to 3.0
   * - Count
     - Ring-cycle index modulo 32 decoded from the Johnson state, counter A
       and shadow register B, sampled on every clk_ref edge and read as a
       difference modulo 32
   * - Coarse code
     - C, 0 to 1275. Node i runs on floor((C + i)/5), an 8-bit code of
       binary weights on its own bank.
   * - Fine code
     - 0 to 31 unary units on ring node 0, sized for a span of 2.0 all-node
       coarse steps (every node one code up, five steps of C)

The count difference is read modulo 32, so it stays unambiguous only while a
reference cycle holds fewer than 32 ring cycles (a ring below 8 GHz), and
one cycle of sampling uncertainty lowers that bound further. The band search
starts at C = 640, every node on 128, and is held by a project limit to
rings under 5 GHz. The highest ring frequency of any search trial in the
model was 3.762, 3.435 and 3.430 GHz at tt, ss and ff (model bench, run C).
A register write can still reach the top of the ring, so the prescaler and
counter are benched there (section 8, counter_top_frequency).

The ring's frequency at the codes used for 3.0 and 1.5 GHz is listed below.
The codes at 3.0 GHz are those on which the model locked from cold in the
loop bench, and the codes at 1.5 GHz those at which the model bench's band
search ended for T = 384. The frequencies are those of the transistor ring
at the same codes (ring bench tuning tables), and G is the fine gain that the
trim measured, GAIN/(31 × 896) prescaled edges per reference cycle per fine
code (run C). The codes are those of run C's logic, one code for all five
nodes. The codes and GAIN at 3.0 GHz are those of the global fit,
before the loop bench refits the model at its lock code (section 8).

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 20 10 22 20

   * - Corner
     - Code at 3.0 GHz
     - Ring at fine 0 and 31 (GHz)
     - GAIN, G at 3.0 GHz
     - Code at 1.5 GHz
     - Ring at fine 0 and 31 (GHz)
     - GAIN, G at 1.5 GHz
   * - tt_0p70v_25c
     - 31
     - 3.061, 2.961
     - 90, 0.0032
     - 106
     - 1.507, 1.482
     - 24, 0.00086
   * - ss_0p665v_105c
     - 5
     - 3.143, 2.980
     - 151, 0.0054
     - 52
     - 1.516, 1.476
     - 37, 0.0013
   * - ff_0p735v_0c
     - 71
     - 3.028, 2.965
     - 56, 0.0020
     - 190
     - 1.502, 1.487
     - 15, 0.00054

With every switch open the ring runs at 5.285, 3.541 and 7.587 GHz, and with
every switch closed at 0.7433, 0.4620 and 1.168 GHz, at tt, ss and ff (ring
bench, run C). The fine bank of run C, sized for 2.5 coarse steps, spans at
least 2.118 coarse steps at every one of the 256 all-node codes at every
corner.

6. Loop
=======

6.1 Equations
-------------

The loop is a count-based frequency loop that runs once a reference cycle n.
Its equations, in the units of the logic, are these.

::

   N[n]     = ring-cycle index decoded from count_gray[n]  modulo 32
   c[n]     = N[n] − N[n−1]                                modulo 32
   p[n+1]   = p[n] + 64·c[n] − T                           1/64 ring cycle
   pf8[n+1] = pf8[n] + p[n] − pf8[n]/8,   pf = pf8/8       IIR, pole at z = 7/8
   I[n+1]   = I[n] + p[n]·KIm/2^KIs                        1/32 fine code
   u[n]     = I[n] + pf[n]·KPm/2^KPs                       1/32 fine code
   fine[n]  = first-order sigma-delta of u, 0 to 31

A positive p means that the ring is fast. A larger u closes more fine units
and slows the ring. The phase accumulator p is 14 bits wide and saturates at
that range while it is unbounded, that is while the loop acquires after a
cold start or a PRESET write. It is bounded to ±T/2 in lock and while
acquiring after a retarget or a loss (section 6.4). The IIR pole at z = 7/8 lies near 5 MHz
at the 250 MHz reference, so a single count step reaches the fine code
spread over several cycles. The integrator clamps to 0 to 32 codes and
carries 10 bits below 1/32 code. The modulator clamps u to 0 to 31 codes and
adds the carry of a 5-bit fraction accumulator to the integer code, so the
fine code toggles between adjacent codes at the reference rate.

Each gain is a 6-bit mantissa and a 4-bit shift (registers KP and KI). In
physical units the proportional gain is Kp = 8·KPm/2^KPs fine codes per
prescaled cycle of phase, and the integral gain Ki = 8·KIm/2^KIs fine codes
per prescaled cycle per reference cycle. The trim sets them from the
measured fine gain G so that

::

   Kp·G = 0.015 prescaled edges per reference cycle per prescaled cycle of phase
   Ki   = Kp · 2π · 0.2 MHz / 250 MHz              integral zero at 0.2 MHz

and rounds each to the nearest mantissa of 32 to 63 with the smallest shift.

6.2 Linear Model
----------------

The z-domain equations of the loop (bench/loopmath.py) take the relative
reference frequency x to the relative ring frequency y. With
KP = KPm/2^KPs, KI = KIm/2^KIs and G = GAIN/(31 × 896),

::

   A(z) = 8G · z^−6 · [ (KP/8) / (1 − (7/8)·z^−1) + KI / (1 − z^−1) ] / (1 − z^−1)
   H(z) = A(z) / (1 + A(z))

The six cycles of latency are the filter register, the fine code register,
the accumulator and three cycles of counter, synchroniser and sample
register. The model bench prints, for the gains that the trim set at each
target, the −3 dB bandwidth of H beside the bandwidth measured on the
model's closed-loop response. The measurement reads \|H\| at seven
modulation frequencies from 0.28 to 2.23 MHz, averaged over runs spread
evenly over the phase sweep of section 6.3. Both are listed below for the
eight targets (model bench, run C).

================  ====================  ====================  ===============
Corner            Linear, lowest and    Measured, lowest and  Half-to-half
                  highest (MHz)         highest (MHz)         split, largest
================  ====================  ====================  ===============
tt_0p70v_25c      0.9759 to 0.9942      0.9013 to 1.123       1.760%
ss_0p665v_105c    0.9836 to 0.9942      0.9349 to 1.125       2.319%
ff_0p735v_0c      0.9790 to 0.9942      0.8520 to 1.096       1.842%
================  ====================  ====================  ===============

The measured bandwidth scatters around the linear figure because the count
resolves one ring cycle, 64 units of p, which near 1.5 GHz at the fast
corner is a large part of the fine bank's proportional action, and at the
targets that are multiples of 64 the accumulator moves on a lattice of 64
units. Runs are therefore staggered over the phase sweep, every run with
the same sign of the square wave, in sets of 4, 8 and 16 until the two
halves agree within 3% (Design Failures and Their Fixes, doc/failures.rst,
notes 18, 20 and 37). In run C only T = 384 at tt needed sets of 16, and
the largest split, 2.319% at ss and T = 384, meets the 10% of the project
row bandwidth_split. On the logic of commit 9fee154 the measured bandwidth
read 0.964 to 1.151, 0.962 to 1.076 and 0.722 to 1.081 MHz at tt, ss and
ff (model bench of commit 3eb8ed6, single-bench runs).

The gains that the trim set at the two ends of the range are listed below
(model bench, run C). Run C's logic gave SPAN in fine codes per all-node
coarse step, where the present logic gives quarter fine codes per step of C.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 14 14 8 15 15

   * - Corner
     - T
     - GAIN
     - KP
     - KI
     - SPAN
     - Measured bandwidth (MHz)
     - Linear bandwidth (MHz)
   * - tt_0p70v_25c
     - 384
     - 24
     - 35/2^4
     - 45/2^12
     - 12
     - 1.028
     - 0.994
   * - tt_0p70v_25c
     - 768
     - 90
     - 37/2^6
     - 48/2^14
     - 14
     - 1.005
     - 0.987
   * - ss_0p665v_105c
     - 384
     - 37
     - 45/2^5
     - 58/2^13
     - 11
     - 1.038
     - 0.986
   * - ss_0p665v_105c
     - 768
     - 151
     - 44/2^7
     - 57/2^15
     - 12
     - 0.974
     - 0.984
   * - ff_0p735v_0c
     - 384
     - 15
     - 56/2^4
     - 36/2^11
     - 12
     - 0.852
     - 0.994
   * - ff_0p735v_0c
     - 768
     - 56
     - 60/2^6
     - 38/2^13
     - 14
     - 1.017
     - 0.991

6.3 Ring-Cycle Count, Lock Detector and Phase Sweep
---------------------------------------------------

The count word holds eight bits {B, A, j}: the Johnson prescaler's state j,
which steps once per ring cycle in Gray order 00, 01, 11, 10, the Gray
counter A on the rise of div4 = j1, and the shadow register B that loads A on
the fall of div4. With r = {j1, j1 ⊕ j0} the logic decodes

::

   r in {2, 3}:  N = 4·(bin(B) + 1) + r − 2     B read, A moved at r 1 → 2
   r in {0, 1}:  N = 4·bin(A) + r + 2           A read, B loaded at r 3 → 0

modulo 32, so the counter it reads moved at least two ring cycles before the
sample. A j bit caught in transition reads either neighbour, and both read a
settled counter, because A and B change at least 17.8 ps (counter bench,
count_margin) after the sampling window of the synchroniser's first flops
closes. At r = 1 B must equal A and at r = 3 it must be one behind; any other
pair is counted in STATUS[7:2] (design review R14).

Lock is declared when the filtered phase error pf has stayed within ±512
(eight ring cycles) for 64 cycles with p off its bound and no carry, has
moved by no more than 384 over those cycles, and lies within ±3T/8 at their
end. A carry restarts the count.

While p is bounded, the phase that the loop holds is swept in a triangle of
one lattice step of gcd(64, T), one unit every 16 cycles. At every target
that is a multiple of 64 the ring phase at the sampling edge would otherwise
stand still and leave a dead zone (Design Failures, note 18). At T = 768 the
triangle lasts 2048 cycles (0.12 MHz, below the loop's tone band) and moves
the ring frequency by 0.008% (note 69).

6.4 Droop Forgiveness
---------------------

While locked, p is bounded to ±T/2, that is T/128 ring cycles. The
cycles that a droop stretches beyond that are dropped, so the loop never
runs the fabric fast to win them back. The proportional term at the bound is
Kp·G·T/512 prescaled edges per reference cycle, which is 0.75% of the target
frequency at every T. The accumulator counts as pinned at its bound while it
touches the bound and for 32 cycles after it last did, because count
quantisation lifts a pinned p off the bound now and then (Design Failures,
note 9).

While p is pinned in lock the integrator holds for the first 512 cycles,
and no carry is taken. The hold covers a droop of 1 µs and the time p then
takes to come off its bound, up to about 240 cycles at ff and T = 384 from a
lock three fine codes inside the fast rail, where the ring at that rail
gains a count edge only slowly (Design Failures, note 64). After a pin
that ends within the hold, and that p reached from within half its bound as
a droop from lock does, no carry goes until pf has come back within ±16
units and the integrator has then left its rails, so an integrator that a
droop's recovery took onto a rail comes back from it first (design review
R16, section 6.5). A walk that ends near balance leaves p touching its
bound from inside now and then, and such a touch does not start that wait,
which held a carry for 8 µs with the ring 0.18% fast after a 10 µs supply
ramp at T = 384 (model, typical, doubled wires; Design Failures, note 73). A pin that lasts longer is a persistent move of the
supply (design review R15). p stays bounded and the integrator held, and the
integrator walks toward the side of the bound. A walk step is a quarter of
the proportional term at the bound, about 0.18% of frequency at every
corner and target, because the trim scales Kp with 1/G. The walk's clock
ticks every 8 cycles, and at each tick a step is taken if p was on its
bound in any of the 8 cycles, unless the ring count of those 8 cycles shows
the ring past the target on the side away from the bound: more than T/8
ring cycles with p on its low bound, fewer with p on its high one (design
review R19). pf within 6 units of the bound counts as on it, except in the
cycle after p was on it, because a p that leaves by a count edge moves pf by
8 only one cycle later. A walk that looked at p in the tick's own cycle
alone stalled 1.6% slow at typical on a count pattern of period 8 (five
counts of 11 and three of 10), whose bound cycles all fell between the
ticks; ctrl_tb scenario 34 runs such a pattern from every phase of the walk
clock and reads a step in every window. p lags balance until the ring has
gained a count edge, and near balance the count stops the steps that p
alone would still take. A step that would take the bank past its rail puts
the integrator on its rail instead, and the carry follows in the next cycle
(section 6.5). The walk ends when p has been off its bound for 32 cycles
(Design Failures, notes 38 and 73, and the figures below). After 2048
cycles at the bound the logic declares a loss of lock (section 7.4), so a frequency error that lasts is not hidden by the bound.

In the model bench, 3% and 4% droops held for 50 and 250 reference cycles
(0.2 and 1 µs) in lock at T = 384 and 768, from the settled fine code and
from locks at fine codes 3 and 28, raised the leaf frequency, averaged over
a reference cycle, by at most 0.850%, 0.867% and 0.804% above target at tt,
ss and ff (run C). No run lost lock. At ff and T = 384 the runs from fine
code 3 held 250 cycles carried once after the 3% and after the 4% droop, so
droop_losses reads 1 there and stands in signoff/pending (section 8, Design
Failures, note 34). On the logic of commit 9fee154 the same runs read
droop_losses 0 at every corner and with wire_ff = 0.30 fF, and
droop_overshoot_pct 0.876%, 0.904% and 0.826% at tt, ss and ff (model bench
of commit 3eb8ed6, single-bench runs, Design Failures, note 48). In the whole
run of commit 3d737f0 the runs from fine code 28 at ff and T = 384 carried
once after the 250-cycle droops (note 63). A carry request in lock now needs
the filtered phase beyond 80 units and the hold lasts 512 cycles (note 64),
and droop_losses reads 0 at every corner in the whole run of commit 77f40e7.
Persistent supply steps of ±10 mV (1 ns and 1 µs edges) and ±35 mV (1 ns
edge) at T = 384 and 768 were walked in lock with no unlocked cycle at
every corner, and the leaf ran at most 0.620%, 0.467% and 0.393% above
target after them at tt, ss and ff (whole run of commit edee234), and
0.320%, 0.380% and 0.544% with wire_ff = 0.30 fF (wire study, section
11.2). Model runs outside the benches at 11 targets from 384 to 768 met
these rows at the corners' own wires, but +35 mV with a 10 µs ramp at
T = 385, 403 and 577 lost lock during the ramp and locked again 9.7 to
12.4 µs after it began, and two runs with doubled wires overshot by up to
2.158% (Design Failures, note 73; signoff/pending, supply_step_all_targets).

6.5 Coarse Code and Carry Rules
-------------------------------

The logic holds one coarse code C from 0 to 1275 and drives ring node i
(i = 0 to 4) with the 8-bit code k_i = floor((C + i)/5) on
coarse[8i+7:8i]. The node codes come from flops that load on the same edge
as C, so the five codes always sum to C, a step of C moves one node by one
code, and a major carry (127 to 128) happens on one node at a time
(architecture section 10.3). C = 640, every node on 128, is the start code.

The coarse code moves only on a request of the integrator, never of the
proportional term. A request is made after the integrator has stayed at or
above 31 codes, or below one code, for 16 cycles, and only while pf pushes
it into that rail by more than 16 units, a quarter ring cycle. An
integrator that rests on a rail with the ring at balance would otherwise
carry away from a lock at the end of the bank. In lock, outside the supply
walk, pf must pass 80 units, a count step and a quarter. Where T is a
multiple of 64 the count moves p only by whole ring cycles, and between
count edges the phase sweep takes pf to about 40 units in a lock that rides
a few fine codes inside a rail (Design Failures, note 64). A balance truly
past the rail slips p by one count step after another and passes 80 units
before p reaches its bound. A request is taken only with
the loop closed and never while p is pinned in lock before the supply walk.
After a carry the next one waits until pf has stayed within ±512 for 32
cycles, or, while unlocked, for 128 cycles after the last carry, so that a
start several codes away still converges. In the supply walk it goes at
once.

After a pin in lock that ends within the hold, as after a droop, no carry
goes until pf has come back within ±16 units and the integrator has then
left its rails. With the fine code clipped at its end, p comes back only as
fast as the ring runs there, in about 500 cycles at ff and T = 384 from fine
code 3, and the integrator takes as long again to leave its rail. The wait
lasts at most 2048 cycles (8 µs), counted while p is off its bound, so that
a balance truly past the rail still carries. A later pin inside the wait
does not start it again, and a walk, a loss, an unlocked loop or a restart
ends it (Design Failures, note 48). The logic testbench checks it in
ctrl_tb scenario 28, where a 4% droop of 250 cycles on the fast ring at
T = 384, from a lock near fine code 2, takes no carry before p is back and
the integrator is off its rail.

A carry moves C by n steps, the number of steps whose span in fine codes,
n·SPAN/4, comes nearest to 15 codes. A tie goes to the larger n, and n lies
between 1 and 60. The logic finds n by repeated addition, one step a cycle,
after every change of SPAN, and takes no carry until it is found. A carry
moves the integrator by n·SPAN quarter codes at once and C one cycle later,
when the moved integrator reaches the fine code, so an integrator on its
rail comes back to the middle half of the bank (design review R16). A carry
near an end of C stops at that end.

The fine code's fall on a carry up and its rise on a carry down therefore
reach the bank on the edge on which C moves, and the logic testbench checks
that edge (ctrl_tb scenario 29). Holding the fall for one reference cycle,
so that the ring never runs on the new, smaller fine code with the old
coarse code (design review R21), waits for the carry bench to step the fine
code with C (Design Failures, note 46).

In the supply walk a request is made in the cycle after a walk step put the
integrator on its rail. A carry there moves C by one step, one node's code,
and the integrator by that step's SPAN quarter codes and a quarter of a
step of C more, which keeps the ring on the bound's side despite the bank's
DNL, and lands it at least one code inside its rails, so no carry back
follows (Design Failures, notes 38 and 73). A walk carry of n steps, as
outside the walk, crossed one code boundary on several nodes at once: with
the wires doubled four steps at T = 768 came out 0.7% larger than the fine
codes given back, and three steps across 64/63 at T = 512 ran the ring 1.3%
fast (model, typical). One step is one node's carry, which the fine span
covers 1.5 times at the largest step of C. ctrl_tb scenario 31 walks a 3%
ring step each way on the fast ring at T = 384 with such carries, the ring
staying within 1% above target. The logic bench checks that every walk
carry is one step and lands the bank at least one code inside its rails,
and every other carry lands the integrator in the middle half.
1% above target. A request down at C = 0 or up at C = 1275 is refused
(carry_fail) and counts as a loss of lock.

7. Start-up and Calibration
===========================

7.1 Cold Start
--------------

After reset the sequencer runs the steps listed below. The cycle counts are
those of the logic of commit 2ad2684 in the model at typical
(model/model_run.sv at T = 384 and 768 on that commit's typical parameter
file).

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Step
     - Action
     - Reference cycles
   * - Wait
     - C = 640 (every node on 128) and fine code 16. The ring starts and
       the synchroniser fills, and the target word is latched at the end.
     - 16
   * - Band search
     - Redundant two-sided search on C from 640 in ten trials, with steps
       of 360, 200, 110, 60, 35, 20, 10, 5 and 2 and a last step of 1, and
       windows of 3, 10, 14, 21, 43, 75, 75, 300, 300 and 300 cycles of
       ring-edge count, each after five settling cycles. A fast ring moves
       to a larger C. The last trial keeps its code when its count lies
       within one ring edge of the target count.
     - about 1190
   * - Trim
     - Four sub-counts of 28 cycles at fine 0, eight at fine 31 and four
       more at fine 0. The trim repeats when two sub-counts of one setting,
       or the two fine-0 halves, differ by more than two ring edges. A
       sequential divider then sets KP, KI, SPAN and the starting fine code.
     - about 585
   * - Acquire and lock
     - Loop closed from the trimmed start until the lock detector of
       section 6.3 is satisfied
     - about 65

The trim computes its results from GAIN, the fine-0 count minus the fine-31
count of ring edges over 224 cycles, as follows.

::

   G    = GAIN / (31 × 896)                          prescaled edges a cycle
   KP   = KPm/2^KPs ≈ 52.08 / GAIN                  so that Kp·G = 0.015
   KI   = KIm/2^KIs ≈ KP · 2π · 0.2 MHz / 250 MHz
   SPAN ≈ 4 · ΔN · 6944 / (5 · 300 · GAIN)          quarter codes per step of C

ΔN is the ring-edge count difference between the eighth and ninth search
trials, which sit five steps of C apart (one code on every node) and count
over 300 cycles each. The counts keep the magnitudes of the prescaled
counts over four times the windows, so GAIN and the gain numerators are
unchanged. A SPAN of 0 is taken as 1, and a SPAN above 124, a step of C
wider than the fine bank, fails the calibration. When the search was held
at an end of C, so that the two trials are not five steps apart, SPAN keeps
its value. The starting fine code is the one that the fine-0 count and GAIN
predict for the target.

The cold start of the logic of commit 2ad2684 took 1857 reference cycles,
7.43 µs, at every target run on it: the logic bench's cold starts at
T = 384, 403, 480, 576 and 768 (rtl bench on the tree of commit 2ad2684)
and model runs at T = 384, 403, 480, 576, 672 and 768 on the typical
parameter file and on the typical-like and fast-like files of tests/cases.
The logic before the staggered code locked from cold in 6.212 µs at all
eight targets (T = 384, 385, 403, 512, 577, 704, 767 and 768) at every
corner (model bench, run C), and the logic of commit 9fee154 in 7.432 µs at
every corner (model bench of commit 3eb8ed6, single-bench runs).

7.2 Target Change
-----------------

A TARGET write in lock starts a retarget from the current C. The fine code
goes to 31, and after a first trial five steps of C slower, which measures
the step size, C walks toward the new target five steps (one code on every
node) per trial of 64 cycles from the slow side. A move toward a faster
code is taken only while the count of the next code, predicted with three
edges of uncertainty, stays under T·(1 + 1/128), so no move is predicted
to run the ring more than 0.8% above the new target. A five-step move is
predicted at 1.5 times the rise of the last one, or six times when it
carries some node into bit 3 or above, because with the wires doubled such
a carry on every node was 4.4 times the move before it. Where a five-step
move does not fit, the walk takes single steps of C, each predicted at a
quarter of the last five-step rise and one edge, or 1.5 times that rise
when it carries its node into bit 3 or above, and stops where no single
step fits (Design Failures, note 66). The
trim then runs 2n steps of C slower than the final code, n being the carry
size of section 6.5, but 10 steps at least and 20 at most. It keeps SPAN,
and the loop acquires from the final code at fine code 31 with p bounded.

In the logic bench on the tree of commit 2ad2684 (rtl bench) the change
from 1.5 to 3.0 GHz relocked 24.97 µs after the write with the ring at most
at 3.0086 GHz, and the change from T = 767 to 768 relocked after 3.74 µs
with the ring at most at 3.0167 GHz. In the model bench of run C, on the
logic before the staggered code, the highest leaf frequency during the
changes 767 to 768, 768 to 384 and 384 to 768 was 0.5197%, 0.3175% and
0.05083% above the higher target at tt, ss and ff. On the logic of commit
9fee154 it was 0.438%, 0.123% and 0.545% (model bench of commit 3eb8ed6,
single-bench runs).

A TARGET write during search, trim or retarget is held (STATE[4]) and starts
a new calibration when the current one ends. A write while acquiring after a
cold start starts a new cold start.

7.3 Preset
----------

A PRESET write restarts acquisition from the written codes with the current
KP, KI and SPAN and no search or trim. The benches use it to start the loop
at known codes.

7.4 Loss of Lock
----------------

Lock is lost when p stays pinned at its bound for 2048 cycles in lock, the
hold and the longest supply walk, or when a carry is refused at C = 0 or
1275. A loss clears locked, increments the loss count in STATUS, keeps the
coarse code that a supply walk reached, since the walk's steps went the
supply's way (design review R20), and restarts acquisition with p bounded.
A second loss within 25,000 cycles (100 µs) restarts the whole sequence
from WAIT. Note that locked stays asserted for up to 2048 cycles (8.19 µs)
after a sudden frequency error. In the logic bench on the tree of commit
8d9634a (rtl bench, tt) a ring scaled by 1.6 in lock at T = 576, beyond
what the walk covers in 2048 cycles, lost lock after 2053 cycles with C
walked from 282 to 187. C stayed at 187 after the loss, and lock was
regained at C = 97 27.70 µs after the jump, 19.5 µs after the loss, with
one loss counted and no new search (scenario loss_relock). Rings scaled by
1.06 and 0.94 were walked from C = 282 to 256 and from 282 to 311 with no
unlocked cycle and no loss (scenarios walk_slower and walk_faster).

7.5 Calibration Failure
-----------------------

A calibration fails when the trim counts still disagree on the fourth try,
when GAIN is zero or negative, when the fine span is under one step of C
(SPAN above 124), or when the target count lies outside the counts at
fine 0 and fine 31. The first failure repeats the calibration, and in the
repeat a target outside the fine span fails only at C = 0 or 1275. Only
when the repeated calibration fails again is cal_fail asserted, and the
loop is then left open at the last code. A TARGET or PRESET write starts
again from CAL_FAIL. In the logic bench on the tree of commit 2ad2684 (rtl
bench) a model ring whose range misses the target ended in cal_fail at
13.38 µs after two searches, at C = 0 for a ring too slow and at C = 1275
for a ring too fast (scenarios cal_fail_range and cal_fail_scale).

8. Results
==========

The results are listed in the table below, one row for each limit, at the
typical (0.70 V, 25 °C), slow (0.665 V, 105 °C, capacitors +10%) and fast
(0.735 V, 0 °C, capacitors −10%) corners. Every figure comes from the whole
sign-off run of commit edee234 (``.ci/run`` on a clean clone, README section
2, SIGNOFF PASS). Figures and margins are in the unit of the row's
limit, and the margin is the figure minus the limit, signed so that a
positive margin lies inside the limit. The doubled-wire column gives the
worst figure of the three corners with every local wire at 0.30 fF (wire
study of section 11.2, Margins section 1, made on the spine before Design
Failures note 76; for the four rows of a chip at three sigma, a spine bench
single run at ss with wire_ff = 0.30 fF on commit 6dc715b), and "does not
apply" for the
logic, reset and flow rows, which no wire estimate changes. The source is the schematic (kit devices, ideal
capacitors scaled by cap_scale, wire on every local net), the model fitted
at the corner to block measurements of the schematic made by the same bench
run (refitted at the lock code in the loop bench), the logic in Icarus, or
the OpenROAD flow. Rows marked "typical only" are stated at the typical
corner alone. The flow rows come from one run of the flow, which times the
logic at the slow and fast corners of the kit's libraries, and are listed
in the typical column.

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 9 9 13 11 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Margin tt, ss, ff
     - Wires doubled, worst
     - Source, bench
   * - ring_fmax, ring with every switch open
     - ≥ 3.0 GHz
     - 5.575
     - 3.981
     - 7.391
     - +2.575, +0.9814, +4.391
     - 3.445 (ss)
     - schematic, ring
   * - ring_fmin, ring with every switch closed
     - ≤ 1.5 GHz
     - 0.7478
     - 0.469
     - 1.158
     - +0.7522, +1.031, +0.3421
     - 1.157 (ff)
     - schematic, ring
   * - ring_fmax_count (project), ring with every switch open, under the count's 31 edges a reference cycle
     - ≤ 7.75 GHz
     - 5.575
     - 3.981
     - 7.391
     - +2.175, +3.769, +0.3591
     - 6.674 (ff)
     - schematic, ring
   * - fine_span, over the largest step of C
     - ≥ 1.5 steps
     - 7.695
     - 7.477
     - 7.304
     - +6.195, +5.977, +5.804
     - 1.658 (ss)
     - schematic, ring
   * - fine_span_floor (project), lowest span any code can have, in steps of C
     - ≥ 1.5 steps
     - 5.671
     - 5.691
     - 5.48
     - +4.171, +4.191, +3.98
     - 1.658 (ss)
     - schematic, ring
   * - fine_span_all_node (project), over the larger adjacent all-node step, worst of 256 codes
     - ≥ 1.5 all-node steps
     - 1.717
     - 1.664
     - 1.638
     - +0.2171, +0.1636, +0.1379
     - 0.3584 (ss), missed
     - schematic, ring
   * - ring_sum_law (project), staggered and single-node periods against the sum law
     - ≤ 0.2%
     - 0.07737
     - 0.113
     - 0.1002
     - +0.1226, +0.08699, +0.09976
     - 0.11 (ss)
     - schematic, ring
   * - model_fit_error (project), largest error at the held-out settings
     - ≤ 1%
     - 0.0953
     - 0.3418
     - 0.0447
     - +0.9047, +0.6582, +0.9553
     - 0.3355 (ss)
     - schematic against model, model
   * - lock_frequency_error, worst of eight targets
     - ≤ 0.1%
     - 0.0009223
     - 0.0005309
     - 0.0006647
     - +0.09908, +0.09947, +0.09934
     - 0.0009262 (ff)
     - model, model
   * - lock_time, cold start, worst of eight targets
     - ≤ 25 µs
     - 7.432
     - 7.432
     - 7.432
     - +17.57, +17.57, +17.57
     - 7.432 (tt)
     - model, model
   * - bandwidth_low, lowest of eight targets
     - ≥ 0.5 MHz
     - 0.9574
     - 0.9418
     - 0.7981
     - +0.4574, +0.4418, +0.2981
     - 0.7426 (tt)
     - model, model
   * - bandwidth_high, highest of eight targets
     - ≤ 2 MHz
     - 1.189
     - 1.167
     - 1.112
     - +0.811, +0.8328, +0.8883
     - 1.219 (tt)
     - model, model
   * - transistor_lock_typical, hold-window cycles unlocked
     - ≤ 0 cycles
     - 0
     - typical only
     - typical only
     - +0
     - 0 (tt)
     - model, loop run 1 (settle_hold, settle_acquire)
   * - transistor_lock, hold-window cycles unlocked
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - model, loop run 1 (settle_hold, settle_acquire)
   * - lock_count, count errors in the last ten cycles
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - schematic, loop run 2 (in_lock)
   * - lock_correction_sign, wrong-sign corrections in the last ten cycles
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - schematic, loop run 2 (in_lock)
   * - model_agreement, ring phase after a phase step
     - ≤ 20%
     - 0.7953
     - 3.426
     - 0.8331
     - +19.2, +16.57, +19.17
     - 1.707 (tt)
     - schematic against model, loop run 2 and step_model
   * - droop_stretch, leaf period, 35 mV droop with 1 ns fall
     - ≥ 3%
     - 9.332
     - 9.832
     - 8.004
     - +6.332, +6.832, +5.004
     - 8.108 (ff)
     - schematic, droop
   * - droop_stretch_goal (stretch)
     - ≥ 4%
     - 9.332
     - 9.832
     - 8.004
     - +5.332, +5.832, +4.004
     - 8.108 (ff)
     - schematic, droop
   * - duty_low, lowest leaf of 16 seeds
     - ≥ 47%
     - 48.34
     - 47.67
     - 48.82
     - +1.341, +0.6692, +1.82
     - 48.37 (ss)
     - schematic, spine
   * - duty_high, highest leaf of 16 seeds
     - ≤ 53%
     - 51.09
     - 51.14
     - 51.13
     - +1.906, +1.864, +1.868
     - 51.9 (ss)
     - schematic, spine
   * - leaf_duty_3sigma_low (project), lowest leaf of a chip at three sigma, 48 seeds
     - ≥ 47%
     - 48.1
     - 47.35
     - 48.56
     - +1.102, +0.3503, +1.565
     - 47.41 (ss only)
     - schematic, spine
   * - leaf_duty_3sigma_high (project), highest leaf of a chip at three sigma, 48 seeds
     - ≤ 53%
     - 52.24
     - 52.37
     - 52.1
     - +0.7616, +0.6327, +0.9009
     - 52.46 (ss only)
     - schematic, spine
   * - leaf_duty_3sigma_low_slow_cold (project), the same at ss and 0 °C
     - ≥ 47%
     - slow only
     - 47.54
     - slow only
     - +0.542
     - 47.57
     - schematic, spine
   * - leaf_duty_3sigma_high_slow_cold (project), the same at ss and 0 °C
     - ≤ 53%
     - slow only
     - 52.65
     - slow only
     - +0.3548
     - 52.75
     - schematic, spine
   * - period_jitter at 3.0 GHz, estimate
     - ≤ 1.2 ps
     - 0.3309
     - typical only
     - typical only
     - +0.8691
     - 0.3837 (tt)
     - schematic and model, jitter
   * - accumulated_jitter, 8 cycles, estimate (stretch)
     - ≤ 2.5 ps
     - 1.421
     - typical only
     - typical only
     - +1.079
     - 1.309 (tt)
     - schematic and model, jitter
   * - power at 3.0 GHz
     - ≤ 3.0 mW
     - 0.7375
     - typical only
     - typical only
     - +2.263
     - 0.7151 (tt)
     - schematic, power
   * - logic_bench_failures
     - ≤ 0 checks
     - 0
     - typical only
     - typical only
     - +0
     - does not apply
     - Icarus, rtl
   * - logic_bench_scenarios
     - ≥ 6 scenarios
     - 23
     - typical only
     - typical only
     - +17
     - does not apply
     - Icarus, rtl
   * - reset_unknown_outputs
     - ≤ 0 outputs
     - 0
     - typical only
     - typical only
     - +0
     - does not apply
     - Icarus, reset
   * - flow_route_violations
     - ≤ 0 violations
     - 0
     - one run
     - one run
     - +0
     - does not apply
     - OpenROAD, flow
   * - flow_setup_slack, worst of slow and fast, 5% derate
     - ≥ 0 ns
     - 0.4537
     - one run
     - one run
     - +0.4537
     - does not apply
     - OpenROAD, flow
   * - flow_hold_slack, worst of slow and fast, 5% derate
     - ≥ 0 ns
     - 0.01861
     - one run
     - one run
     - +0.01861
     - does not apply
     - OpenROAD, flow
   * - flow_derate, early and late
     - ≥ 5%
     - 5
     - one run
     - one run
     - +0
     - does not apply
     - OpenROAD, flow
   * - flow_coarse_skew (project), 40 coarse code outputs, worst of slow and fast
     - ≤ 170 ps
     - 62.85
     - one run
     - one run
     - +107.2
     - does not apply
     - OpenROAD, flow
   * - counter_top_frequency (project), samples in error at the ring's top, four power-up states
     - ≤ 0 samples
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - schematic, counter
   * - counter_coverage (project), ring edges checked
     - ≥ 64 edges
     - 95
     - 94
     - 94
     - +31, +30, +30
     - 94 (ss)
     - schematic, counter
   * - counter_phase_coverage (project), quarter ring periods with no sample
     - ≤ 0 bins
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - schematic, counter
   * - count_margin (project), counter change after the sampling window
     - ≥ 10 ps
     - 32.02
     - 44.58
     - 20.59
     - +22.02, +34.58, +10.59
     - 29.55 (ff)
     - schematic, counter
   * - carry_period (project), shortest leaf period across a carry of C
     - ≥ −0.5%
     - -0.1004
     - -0.01837
     - -0.07553
     - +0.3996, +0.4816, +0.4245
     - −0.1283 (ff)
     - schematic, carry
   * - leaf_duty_systematic_low (project), no mismatch
     - ≥ 49%
     - 50.16
     - 49.81
     - 50.34
     - +1.161, +0.812, +1.337
     - 49.87 (ss)
     - schematic, droop
   * - leaf_duty_systematic_high (project), no mismatch
     - ≤ 51%
     - 50.16
     - 49.81
     - 50.34
     - +0.8386, +1.188, +0.663
     - 50.44 (ff)
     - schematic, droop
   * - droop_overshoot (project), leaf frequency above target after a droop
     - ≤ 1%
     - 0.8551
     - 0.8274
     - 0.8022
     - +0.1449, +0.1726, +0.1978
     - 0.86 (ss)
     - model, model
   * - droop_losses (project), losses and carries after a droop
     - ≤ 0 events
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - model, model
   * - retarget_overshoot (project), above the higher target
     - ≤ 1%
     - 0.247
     - 0.1458
     - 0.1892
     - +0.753, +0.8542, +0.8108
     - 0.1994 (tt)
     - model, model
   * - supply_step_unlocked_cycles (project), ±10 mV steps in lock
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - +0, +0, +0
     - 0 (tt)
     - model, model
   * - supply_step_relock (project), ±35 mV steps in lock, 0 when lock held
     - ≤ 10 µs
     - 0
     - 0
     - 0
     - +10, +10, +10
     - no relock at ss after +35 mV at T = 384, missed
     - model, model
   * - supply_step_overshoot (project), above target after those steps
     - ≤ 1%
     - 0.6202
     - 0.4666
     - 0.3934
     - +0.3798, +0.5334, +0.6066
     - 0.5444 (ff)
     - model, model
   * - lock_time_goal (project), cold start at every target
     - ≤ 10 µs
     - 7.432
     - 7.432
     - 7.432
     - +2.568, +2.568, +2.568
     - 7.432 (tt)
     - model, model
   * - bandwidth_low_goal (project)
     - ≥ 0.6 MHz
     - 0.9574
     - 0.9418
     - 0.7981
     - +0.3574, +0.3418, +0.1981
     - 0.7426 (tt)
     - model, model
   * - bandwidth_high_goal (project)
     - ≤ 1.6 MHz
     - 1.189
     - 1.167
     - 1.112
     - +0.411, +0.4328, +0.4883
     - 1.219 (tt)
     - model, model
   * - bandwidth_split (project), halves of the staggered runs
     - ≤ 10%
     - 1.321
     - 1.456
     - 0.6804
     - +8.679, +8.544, +9.32
     - 6.829 (ff)
     - model, model
   * - lock_fine_code_error (project), refitted model against transistor ring at 3 GHz
     - ≤ 2 codes
     - 0.1045
     - 0.05867
     - 0.1924
     - +1.896, +1.941, +1.808
     - 0.3411 (ff)
     - schematic against model, loop (three ring settings, the refit through the outer two)
   * - step_agreement_goal (project), ring phase after a phase step
     - ≤ 10%
     - 0.7953
     - 3.426
     - 0.8331
     - +9.205, +6.574, +9.167
     - 1.707 (tt)
     - schematic against model, loop
   * - droop_trim_lock (project), cold start with a 35 mV droop in the trim
     - ≤ 25 µs
     - 9.288
     - typical only
     - typical only
     - +15.71
     - does not apply
     - model, rtl

Every row is met at the design's own wire estimate. droop_losses, which
read 1 at ff in the whole run of commit 3d737f0, when the runs from a lock
at fine code 28 at T = 384 carried once after the 3% and 4% droops held
250 cycles (Design Failures, note 63), reads 0 at every corner in the whole
runs of commits 77f40e7, d870320, 060dd9d and edee234 with the carry
threshold and hold of note 64.

carry_period reads at worst −0.100% at tt in the whole run of edee234, now
that bits 4 to 7 close only
while their node is low (Design Failures, notes 60 to 62), and the phase
study read −0.190% at tt in a single run. The step comparison reads at
most 3.43% (ss) against 20% and the goal of 10%, with the ring of the refit
measured through the bank drivers (notes 55 to 57), and the logic meets
its setup time at the flow's slow library corner (note 53).

With every local wire doubled (Margins section 1, section 11.2) every row
is met but fine_span_all_node, which holds only at the corners' own wires
by design and stands in signoff/pending as wires_doubled.

The figures that the benches print beside the rows are listed below
(single-bench runs of section 1.1, not the whole run).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Largest step of C, in parts of the period (ring bench)
     - 0.465%
     - 0.498%
     - 0.425%
   * - Highest ring frequency of any search trial (model, project limit
       5 GHz)
     - 3.795 GHz
     - 3.477 GHz
     - 3.446 GHz
   * - Loop bandwidth from the linear equations, lowest to highest
       (model bench, gains set by the trim)
     - 0.983 to 0.993 MHz
     - 0.979 to 0.994 MHz
     - 0.986 to 0.994 MHz
   * - Ring frequency at the counter bench's top code
     - 5.325 GHz
     - 3.565 GHz
     - 7.653 GHz
   * - Carry bench, earliest open over the latest close, both from the
       code edge
     - 2.52 times
     - 2.67 times
     - 2.10 times
   * - Carry bench, earliest open less the latest close
     - 655 ps
     - 1043 ps
     - 378 ps
   * - Lock of the global fit at 3.0 GHz, C and mean fine code (model,
       loop bench)
     - 157, 17.71
     - 31, 15.31
     - 357, 13.08
   * - Transistor ring settings of the loop bench, fine codes on C
       (schematic)
     - 14, 18 and 22 on 157, then 11, 15 and 19 on 159
     - 11, 15 and 19 on 31
     - 9, 13 and 17 on 357
   * - Fine code at which the broken line through the three ring periods
       of the lock code meets 3.0 GHz
     - 13.76 (C = 159)
     - 18.01
     - 14.40
   * - Lock of the refitted model, C, mean fine code and GAIN
     - 159, 14.44, 70
     - 31, 18.04, 123
     - 357, 14.34, 47
   * - Carries before lock, start ten steps of C away (refitted model)
     - 3
     - 2
     - 2
   * - Fine code over the 32 cycles compared after the phase step,
       transistors and model (runs of commit 0bcbfcf, before the
       comparison of 20 cycles)
     - 14 to 27, 14 to 26
     - 12 to 18, 11 to 18
     - 14 to 31, 14 to 31

The transistor loop figures come from two runs of the loop bench at each
corner, as the specification allows when a whole transistor run would be
too long. The loop bench measures its own block table and fits the model to
it. It then measures the transistor ring on the global fit's lock code at
three fine codes, four either side of that fit's lock fine code and midway,
eight ring periods a setting. It refits the model's offset t0 and fine gain
kf through the two outer periods and runs the logic's cold start and trim
again on the refitted model (bench/loop.py refit_at_lock, design review
R18). When the refitted model locks on another coarse code, as at tt, the
ring is measured there too and the refit goes through both codes. Run 1 is
two settling runs of the refitted model, one started near lock and one ten
steps of C away that must carry. Run 2 is the whole transistor deck, with
the logic in ngspice through d_cosim, started on the lock codes at the
ring's fine code with the refitted model's gains, and a phase step of 8
ring cycles (512 units of p) toward the wider side of the fine bank. The
d_cosim wrapper (bench/cosim/loop_cosim.sv) drives the bank through five
8-bit ports (Design Failures, note 51), holds the coarse register on the
preset codes, puts TARGET, KP, KI and SPAN straight into the register block
1 ps after reference edge 3 and writes PRESET through the port, so the loop
restarts at edge 5 on a settled bank (note 52). The run stops 3.5 ns
after the code sample of the last compared cycle, 92.5 ns. The lock detector
needs 64 cycles, longer than the run, so its lock flag stays low
throughout, and the run gives the count, sign and code checks of its last
ten cycles, the bank gates checked node by node against the logic's code.
Its ring phase over the 14 cycles after the step is compared with the
model's on the same step (model_agreement and step_agreement_goal), with
the model of the comparison started from the transistors' fine code and p
and fitted through the lock code's own periods, measured through the bank
drivers (notes 55 to 57), and the
bench prints the range of the fine code over those cycles on transistors
and in the model.

The refitted model is straight between the two outer ring settings, and the
ring's target fine code is read on the broken line through all three, so
the lock_fine_code_error row shows the bank's bend between the settings as
well as where the refitted model locks. It still shares its two outer
settings with the refit. The independent checks are the step agreement and
the transistor run started on the lock codes.

Some points lie close to their limits. The leaf duty of a chip at three
sigma lies 0.35% inside its limits at ss (47.35%) and at ss and 0 °C
(52.65%), where the ring stages' own offsets set most of the spread (Design
Failures, note 76). The droop overshoot at tt reads 0.855% against 1%. The
count margin at ff reads 20.59 ps against 10 ps. The lowest bandwidth at
ff, 0.798 MHz, lies 0.198 MHz above its goal, and read 0.687 MHz with
doubled wires in the wire study. The largest step of C reads 0.726% at ss
with doubled wires, against 0.498% at the design's own wires (wire study).

9. Logic Implementation
=======================

The loop logic goes through the stock OpenROAD flow of the kit by one script,
flow/flow.sh, with the configuration flow/config.mk and the constraints
flow/clockgen_ctrl.sdc. The script appends a derate of 5% to the
constraints, early 0.95 and late 1.05 on every cell and net delay, and runs
the flow on four threads, a fixed count, so that the routed block does not
depend on the host: two flow bench runs of commit 44e45d2 gave the same
database after global routing and at the end, and the same figures. The design is read by the slang front end from every file of rtl/.
Synthesis maps to the slow library, and every repair step and the final
report time both the slow and the fast library corners. Hold is repaired
with 20 ps of extra margin, so that a path repaired to zero in the flow's
estimate keeps margin after detailed routing. The floorplan has a core
utilisation of 30%, aspect ratio 1 and placement density 0.50. The logic
maps to 11,288 cells (1,330.5 µm²) after synthesis, most of them below
0.2 µm², and detailed routing takes most of the flow's CPU time: 3,116 of
the 4,137 to 4,294 CPU-s of the flow bench, 14 of its 29 minutes (two flow
bench single runs of commit 44e45d2 on four threads, outside CI). On one
thread the flow had not finished within the bench's 55 minutes on that
host (Design Failures, note 74).

The flow bench (bench/flow.py) first runs the flow to the floorplan and
measures the derate in force there (flow/floorplan_derate.tcl). A flow
timed with no derate is no sign-off, so the bench then stops and prints
only derate_pct. Otherwise it runs the flow to the finished block, and a
script run after the flow's final report (flow/corner_report.tcl) writes the
worst setup and hold slack of each corner, the skew of the coarse code
outputs and the derate in force. The derate is measured as the arrival on
the worst register-to-register path divided by the arrival on the same path
with the derate removed (flow/derate.tcl). The bench reads the worst slack
from the flow's own 6_finish.rpt, checks it against the corner report, and
counts the router's violations in 5_route_drc.rpt, which is empty when the
block is clean.

The constraints time clk_ref at 4000 ps with 20 ps of uncertainty, which
covers the receiver's cycle-to-cycle jitter and the clock skew between this
block and sync2. The interface delays and their reasons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Ports
     - Delay (ps)
     - Reason
   * - count_gray[7:0], input
     - max 80, min 12
     - The count leaves the second flop of sync2 on the rising edge of
       clk_ref. Its clock-to-output is 25, 36 and 19 ps at the typical,
       slow and fast corners (model bench, t_sync_ps, run C). The late
       figure allows over twice the slow one for the wire to this block.
       The early figure is below the fast one, which makes the flow protect
       the count against this block's own clock insertion delay.
   * - coarse[39:0], fine_therm[30:0], output
     - max 3000, min 0
     - The loop's latency of three reference cycles assumes that a new code
       acts from early in the cycle after the edge that launched it, so
       every code bit must settle within a quarter cycle (1000 ps) of that
       edge. The drivers' inputs hold no state, so the early bound only
       keeps a code from changing ahead of the edge that launched it.
   * - reg_addr, reg_wdata, reg_write, input
     - max 1000, min 0
     - The fabric's register port runs on clk_ref, and reg_rdata is a mux
       on reg_addr. A quarter cycle each way for the fabric's own flops and
       wire leaves half a cycle for the read mux.
   * - reg_rdata, locked, cal_fail, output
     - max 1000, min 0
     - As for the register inputs
   * - rst_n
     - false path
     - Reset clears the logic at once and is released through the reset
       synchroniser, so its assertion has no timing to the clock.

The skew between the bits of one coarse code word matters more than their
delay, because the bank drivers order a carry only while the bits arrive
within about 170 ps of each other (at ss they close bits 0 to 4 about
230 ps and bits 5 to 7 about 620 ps after a code edge, and open them about
1.7 ns after it, carry bench single run on the tree of commit 29b933a). No SDC bound states a
skew, so the corner report measures it as the latest late arrival less the
earliest early arrival over the 40 coarse outputs, five node codes of 8
bits, and the project row flow_coarse_skew holds it to 170 ps.

The figures of the flow bench on the logic of commit 2abd4b0 are listed
below (single-bench run of section 1.1). The coarse code skew is now taken
over 40 outputs and reads 64.43 ps, where run C read 162.8 ps over eight,
and the setup slack at the slow corner is 0.162 ns against 0.175 ns in run
C. The flow took 38.7 minutes of wall time on a loaded host, and the
bench's time-out is 55 minutes.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - Setup slack (ns)
     - 0.162
     - 0.7935
     - 0.162
     - ≥ 0
   * - Hold slack (ns)
     - 0.06409
     - 0.01746
     - 0.01746
     - ≥ 0
   * - Coarse code skew (ps)
     - 64.43
     - 29.40
     - 64.43
     - ≤ 170 (project)
   * - Router violations
     -
     -
     - 0
     - 0
   * - Derate in force, smaller of early and late (%)
     -
     -
     - 5
     - ≥ 5
   * - Design area, routed
     -
     -
     - 1443 µm² (33% of the core)
     -
   * - CPU time of the flow bench (s)
     -
     -
     - 2314
     -

10. Ring Figure of Merit, Power and Jitter
==========================================

10.1 Figure of Merit
--------------------

The jitter bench estimates the free-running phase noise of the ring at the
leaf from charge-kick sensitivities and ngspice .noise at 20 bias points
along the cycle. ngspice has no periodic noise analysis, so every phase
noise and random jitter figure here is an estimate. The figure of merit is

::

   FoM = L(Δf) − 20·log10(f0/Δf) + 10·log10(P_ring / 1 mW)

with the ring's own supply power. Its figures are listed below (jitter bench
at tt_0p70v_25c, C = 160 with every node on 32, single-bench run of section
1.1).

==============================================  ==================
Figure                                          Value
==============================================  ==================
Leaf frequency f0                               2.9869 GHz
L(f) at 100 kHz                                 −57.72 dBc/Hz
L(f) at 1 MHz                                   −84.94 dBc/Hz
L(f) at 10 MHz                                  −107.4 dBc/Hz
Ring power P_ring                               0.1110 mW
FoM at 1 MHz                                    −164.0 dB
==============================================  ==================

10.2 Power by Block
-------------------

The power bench runs every transistor block of the top level at 3.0 GHz on
its lock codes (C = 165 with every node on 33, fine 16, ring at 3.0043 GHz)
with the 40 code lines and the leaves loaded, and integrates each block's
supply current over two whole reference cycles. The power by block is
listed below (power bench at tt_0p70v_25c in the whole run of commit
edee234).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Block
     - Power (mW)
     - Share
   * - Ring with banks and tap buffer
     - 0.1124
     - 15.2%
   * - Spine and leaf drivers, with the 16 leaf loads
     - 0.6143
     - 83.3%
   * - Prescaler, counter A and shadow register B
     - 0.008720
     - 1.18%
   * - Synchroniser and reference receiver
     - 0.001993
     - 0.27%
   * - Bank drivers and fine-unit inverters
     - 0.0000060
     - 0.00%
   * - Total
     - 0.7375
     - 100%

The leaf loads alone account for 0.4711 mW of the spine's figure (320 fF at
0.7 V and 3.0042 GHz, C·V²·f). The supply power of the two reference cycles
was 0.7377 and 0.7372 mW. The wire study, made on the spine before Design
Failures note 76, read 0.6989 mW with every local wire doubled.

10.3 Jitter Budget
------------------

The budget at 3.0 GHz is built from three parts. The random part comes from
68 charge kicks for the sensitivity of each node and .noise of 22 device
groups at 20 bias points, with flicker noise integrated from 0.5 MHz, the
lowest loop bandwidth, to f0/2. The loop's part is the deterministic period
motion from the fine-code changes of the fitted model in lock at T = 768.
The pattern part is the deterministic period variation of the leaf in a
noiseless transient. The totals are root sums of squares. The budget is
listed below in ps rms (jitter bench at tt_0p70v_25c in the whole run of
commit edee234).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Source
     - Period, thermal
     - Period, flicker
     - Period
     - 8-cycle, thermal
     - 8-cycle, flicker
     - 8-cycle
   * - Ring stages
     - 0.2487
     - 0.0173
     - 0.2493
     - 0.7091
     - 0.1177
     - 0.7188
   * - Tap buffer
     - 0.1064
     - 0.0009
     - 0.1064
     - 0.1064
     - 0.0014
     - 0.1064
   * - Spine
     - 0.0895
     - 0.0014
     - 0.0895
     - 0.0896
     - 0.0021
     - 0.0897
   * - Leaf drivers
     - 0.0231
     - 0.0003
     - 0.0231
     - 0.0234
     - 0.0005
     - 0.0234
   * - Random, total
     - 0.2859
     - 0.0173
     - 0.2864
     - 0.7230
     - 0.1177
     - 0.7326
   * - Loop fine-code motion (model, deterministic)
     -
     -
     - 0.1641
     -
     -
     - 1.213
   * - Prescaler pattern (noiseless run, deterministic)
     -
     -
     - 0.0233
     -
     -
     - 0.1071
   * - Total
     -
     -
     - 0.3309
     -
     -
     - 1.421

The loop's fine-code motion, 1.213 ps of the 1.421 ps, dominates the
accumulated figure, and the random part dominates the period figure. The
code changes at most once a reference cycle, so the twelve ring periods of
one reference cycle carry the same offset and eight of them add up in the
accumulated figure (Design Failures, note 22). The loop's line comes from
the model that the jitter bench fits to its own block table, locked at
T = 768 on C = 167 and fine code 12, over 5643 reference cycles from cycle
2357, with an rms period deviation of 0.164 ps, the model's periods taken
on the sum law of the node codes. The wire study, made on the spine before
Design Failures note 76, read 0.3879 ps and 1.407 ps with every local wire
doubled.

11. Verification
================

Every bench is a Python command run by signoff. Its ngspice decks are
plain decks under bench/, each with a title line, an ``.include
corner.spi`` line for the corner's header and netlist, and ``.param``
values. The bench sets the values, puts generated lines (PWL code sources,
kick sources) in place of the ``.include NAME.spi`` lines, writes the filled
deck or model run into its run folder, runs them one at a time and measures
the results. A filled deck runs again in ngspice from its run folder. Every
bench measures what it needs in its own folder, and no bench reads a result
of another (Design Failures, note 40). The benches are listed below with
their CPU time in the single-bench runs of section 1.1, on a host that
other runs loaded.

.. list-table::
   :header-rows: 1
   :widths: 11 11 48 30

   * - Bench
     - Corners
     - Content
     - CPU-s, single runs (tt, ss, ff)
   * - ring
     - all
     - Ring loaded by the prescaler and spine inputs, all 256 all-node
       codes at fine 0 and 31, steps of C at every carry of four bits or
       more and single-node moves at 63/64 and 127/128, fine span against
       the largest step of C and in all-node steps, sum law
     - 673, 1099, 514
   * - counter
     - all
     - Ring at its top code driving the Johnson prescaler, counter A,
       shadow register B and the synchroniser from four power-up states,
       and a setup sweep of sync2 for the count margin
     - 110, 140, 115
   * - droop
     - all
     - Ring, spine, leaves and prescaler at 3.0 GHz, duty before the droop,
       then a 35 mV droop with a 1 ns fall
     - 37, 29, 39
   * - carry
     - all
     - Carries of C through the five bank driver blocks, fine code at 16:
       639 to 640 and back (node 0's 127/128), 317 to 318 (node 2's 63/64),
       155 to 156 (node 4's 31/32) and the re-centring carry 637 to 643
     - not kept, 126, not kept
   * - carry_phases
     - all, outside CI
     - The carries that close a large bit with the code edge at eight
       phases of the ring period
     - 896 (tt)
   * - model
     - all
     - Its own block measurements on the 40 code lines and fit, then the
       model with the logic at eight targets, droops from the settled code
       and from fine codes 3 and 28, supply steps and target changes
     - 234, 254, 241
   * - loop
     - all
     - Its own block table and fit, refit of the model at its lock code on
       three transistor ring settings, model settling runs and the whole
       transistor deck started on the lock codes with a phase step
     - 1000, 990, 1143 (ff with the first form of the wrapper)
   * - spine
     - all, and ss at 0 °C
     - Ring, spine and 16 leaves over 48 mismatch seeds, worst leaves over
       the first 16, lowest and highest leaf of a chip at three sigma over
       all 48
     - 468, 373, 485 (commit 596ef19), 460 at ss and 0 °C
   * - jitter
     - typical
     - Its own block table and fit, charge kicks, .noise and the budget by
       source
     - 414
   * - power
     - typical
     - Every transistor block at 3.0 GHz in lock
     - 100
   * - rtl
     - none
     - Self-checking logic bench (tb/logic_tb.sv) around the model, 23
       scenarios
     - 13.8
   * - reset
     - none
     - Icarus reset test (tb/reset_tb.sv)
     - 0.06
   * - flow
     - none
     - Stock OpenROAD flow of the logic, slow and fast library corners
     - 2314

These single runs are no measure of the whole run. The whole sign-off run
of commit edee234 took 13,571 CPU-s, 226.2 CPU-minutes, against the 150
CPU-minutes within which it must stay (design review R17), on a host at
about the speed of the host of the run of commit 77f40e7, which took
12,571 CPU-s; the flow alone took 2,457 CPU-s on four threads and the
spine bench 1,368 CPU-s over its four runs (README section 6). The item
stands in signoff/pending as cpu_budget.

The transistor loop was also run whole at typical from preset codes through
lock and a 100-cycle hold window (make loop-whole of commit d8ae461, README,
section 2). It started from the model's lock code 31 with fine code 21 and
half a prescaled cycle of phase error, locked at reference cycle 73 and held
the window with no unlocked cycle, no count error, no wrong sign and no code
error, in 3167 s of CPU. The prescaler, the count path, the ring and spine
stages, the banks and the bank drivers have changed since that run (Design
Failures, notes 19, 21 and 50, the ring-cycle count of design review R14
and the staggered code), it was not rerun, and the loop bench's two-run
form of section 8 stands in for it on the present schematic.

11.1 Crossings
--------------

Each block's shortest bench was run once at four crossings that the three
sign-off corners do not reach: slow process at 0 °C, fast process at 105 °C
and 0.665 V, slow process with capacitors −10% and fast process with
capacitors +10% (Margins, section 2). The counter, carry, droop, spine and
model benches met every row at every crossing. The carry bench first
stopped at slow process and 0 °C, where the ring runs at 0.87 GHz at code
127 and the fixed windows held too few leaf periods, and it now stretches
its windows in that case (Design Failures, note 24). The lowest bandwidth at
a crossing was 0.6102 MHz and the highest search trial 4.87 GHz. The ring,
loop, jitter and power benches were not run at the crossings. These runs
were made on the design before the ring-cycle count and the staggered code
and were not rerun since. The spine bench's figures of a chip at three
sigma are sign-off rows at slow process and 0 °C as well
(leaf_duty_3sigma_low_slow_cold and _high_slow_cold, section 8), because
the leaf duty with no mismatch is highest there among the slow cases.

11.2 Wires Doubled
------------------

The ring, counter, droop, carry, spine, model and loop benches were run
again at every corner with the wire estimate doubled to 0.30 fF, in place of
a layout, and the jitter and power benches at tt: the model and loop
benches, which run the logic, on commit f5ecd8e, and the others on commit
5aec9d5, whose blocks and benches were this version's but for the tap
buffer and spine of Design Failures note 76, which the study has not run
(Margins section 1).
Every row is met but fine_span_all_node, which reads 0.358 all-node steps
at ss, a row that holds only at the corners' own wires by design, while the
fine span reads 1.66 steps of C; it stands in signoff/pending as
wires_doubled (section 8). The supply-step rows that the study of commit
0310cce missed are met on the supply walk of design review R19 and R20:
supply_step_overshoot reads 0.320%, 0.380% and 0.544% at tt, ss and ff, and
lock held after every step (Design Failures, note 73). Between the model
bench's targets, model runs outside the benches find two misses with the
wires doubled, 2.158% at tt after -10 mV with a 10 µs ramp at T = 512 and
1.164% at ss after -35 mV with a 10 µs ramp at T = 577 (signoff/pending,
supply_step_all_targets).

11.3 Planted Faults
-------------------

Four faults, each a slip that a designer could make, are kept as patches
that are applied to a copy of the project, and each must turn a met row into
a miss. They are listed below with the figures of single runs of the faulty
copies on this version where one was made, and of the faults check of run C
otherwise. The faults check of this version runs with the whole run. The
fault copies measure the blocks afresh.

.. list-table::
   :header-rows: 1
   :widths: 22 34 20 24

   * - Fault
     - Slip
     - Caught by
     - Figure
   * - fault_coarse_msb
     - The coarse MSB switch of the cell on ring node 0 is one fin wide
       instead of 128 (tests/faults/coarse_msb.patch).
     - model bench, model_fit_error
     - 3.08% at tt against at most 1%, 0.41% without the fault (patched
       copy of the tree of commit 3eb8ed6)
   * - fault_prescaler_node
     - The div4 chain of the Johnson prescaler is driven from ja, the
       inverted j0, instead of jb, the inverted j1, so counter A steps and
       register B loads a ring cycle early while the decode still reads
       them (tests/faults/prescaler_node.patch).
     - counter bench, counter_top_frequency
     - 35, 34 and 36 count errors at tt, ss and ff, against 0, with
       count_margin at −160, −242 and −113 ps (run C)
   * - fault_proportional_sign
     - The proportional term is subtracted from the integrator output
       (tests/faults/proportional_sign.patch).
     - logic bench, logic_bench_failures
     - 26 failed checks in 14 of 23 scenarios, against 0
   * - fault_flow_derate
     - The flow script copies the SDC without the 5% derate
       (tests/faults/flow_derate.patch).
     - flow bench, flow_derate
     - 0% measured on the floorplan, against at least 5%, and the block is
       not placed or routed (90 CPU-s)

On the staggered bank the MSB fault sits on node 0's MSB cell alone, which
closes only from C = 640 up. The retarget walks of the model bench run
between C = 158 and 530 at typical, below that cell, so retarget_overshoot,
the row that caught the fault in run C, read 0.252% with it. The fit of the
model spreads the faulty cell over every weight, and its held-out error
catches it (Design Failures, note 41). The same slip on all five cells of
an all-node bank stopped the fit on a non-positive MSB weight (runs of
commit af65ba0 before the ring-cycle count, not rerun), which stops the
bench rather than missing a row, so the planted fault is the single cell on
node 0.

12. Design Review and Design Failures
=====================================

The plan was reviewed four times before and during design, and the
findings are kept in Design Review of the Adaptive Ring Clock
(doc/design_review.rst). Each finding is summarised below with the section
of this datasheet that shows its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 40 36 18

   * - Item
     - Failing case
     - Fix
     - Section
   * - R1
     - Wire and switch drain on an open cell shrink its step, and the fine
       span at 127/128 falls to 0.7 step.
     - Cells sized on C²/(C+Cx). The wire study later showed the sizing
       holds only near the 0.15 fF estimate.
     - 8, 11.2
   * - R2
     - A plain binary search with short windows misreads near 1.574 GHz.
     - Redundant two-sided search with longer windows
     - 7.1
   * - R3
     - An assumed range ratio of 1.7 fails fmin at the fast corner.
     - Closed-to-open ratio from measured rings, counter benched at the top
       of the ring
     - 5, 8
   * - R4
     - Proportional gain 0.025/G puts the bandwidth at 1.5 to 2.6 MHz.
     - Kp·G = 0.015, integral zero at 0.2 MHz
     - 6.1, 6.2
   * - R5
     - A whole transistor loop long enough to read 0.1% is too slow.
     - Two-run form of the loop bench, frequency error from the model
     - 8, 11
   * - R6
     - One offset per device gives about 3% duty error at the worst leaf.
     - Duty-critical devices as repeated instances, spine of fanout-4
       levels
     - 8
   * - R7
     - A droop inside the trim window leaves cal_fail set.
     - Sub-counts with repeat, cal_fail only after a repeated failure
     - 7.1, 7.5
   * - R8
     - 512 code settings on the whole block take 15 to 40 minutes a corner.
     - Ring bench with the input stages of the next blocks only
     - 11
   * - C1
     - A target change keeps the old trim, and the gain ends four times too
       high.
     - Search and trim run again after every accepted target change.
     - 7.2
   * - C2
     - A carry from 63 to 64 opens low bits first and shortens a leaf
       period by about 6%.
     - Bank drivers that close before they open
     - 8 (carry_period)
   * - C3
     - A 7 mV step between the fine-0 and fine-31 counts makes the gain
       five times too high.
     - Fine-0 count split around the fine-31 count
     - 7.1
   * - R9
     - With two settling cycles a search trial misreads about one start in
       ten at the fast corner.
     - Five settling cycles, longer windows, last trial keeps its code
       near the target
     - 7.1
   * - R10
     - After a long droop the carries hunt and the loop wins back the lost
       cycles.
     - Carries from the integrator alone, p bounded to ±T/2, loss after
       512 cycles at the bound
     - 6.4, 6.5
   * - R11
     - The bench plan adds to 189 CPU-minutes before any fault.
     - Faster ring bench, one transistor step run, short model runs
     - 11
   * - R12
     - A target change restarted the search and ran the fabric at
       3.77 GHz.
     - Retarget walk from the slow side, trim 2n steps of C slower (10 to
       20 steps)
     - 7.2
   * - R13
     - Sub-counts of 111 and 112 cycles repeat the trim for ever.
     - Eight equal sub-counts of 112 cycles, now sub-counts of 28 cycles on
       the ring-cycle count
     - 7.1
   * - R14
     - Two free-running counters start with one of eight offsets, and a
       sample from the wrong one is four ring cycles off
     - Johnson prescaler, shadow register B, eight-bit synchroniser, the
       logic reading the counter that moved at least two ring cycles
       before the sample
     - 6.3, 8
   * - R15
     - A persistent supply step keeps p at its bound until a loss
     - Hold of 512 cycles, then the held integrator walks in steps of a
       quarter of the proportional term at the bound, every 8 or 16 cycles,
       loss after 2048 cycles, coarse code back on a loss
     - 6.4, 6.5, 7.4, 8
   * - R16
     - With staggered codes a droop's recovery carries again from a fine
       code beside its rail
     - A carry of as many steps of C as bring the integrator back to the
       middle half of the bank, and after a short pin no carry until p is
       back and the integrator has left its rail, at most 2048 cycles
       (commit 9fee154). droop_losses reads 0 at every corner on it.
     - 6.4, 6.5, 8
   * - R17
     - The second loop's devices and CPU time on a run near its budget
     - Shadow register instead of a second counter, shorter tone window,
       wire estimate on counter A's kit stack nodes so that every corner's
       loop run uses the 3.3 ps step, registers of the transistor run
       preset directly; run C took 136.2 CPU-minutes. The staggered codes
       add five driver blocks to the loop deck and each bench measures its
       own block table (note 40), so single runs now add to about 190
       CPU-minutes, open as cpu_budget
     - 11
   * - R18
     - The model locks up to four fine codes from the transistor ring
     - Offset and fine gain refitted at the lock code through the outer two
       of three transistor ring settings, calibration run again on the
       refitted model
     - 8

The design failures met so far are kept in Design Failures and Their Fixes,
each with its cause and fix. They are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 36 14

   * - Note
     - Failure
     - Fix
     - Section
   * - 1
     - Ring at 7.8 GHz with every switch open at typical
     - 3.2 fF of fixed load per node, later the gate load of note 68
     - 2, 5
   * - 2
     - Whole transistor deck too slow to simulate
     - Own static synchroniser flops, KLU solver
     - 11
   * - 3
     - No operating point for the odd ring
     - Transients start from uic with two ring nodes set apart
     - 11
   * - 4
     - Solver stall on a code line with no capacitance
     - Code lines carry their wire estimate
     - 11
   * - 5
     - Newton stalls in long transients
     - Step of 3.3 ps or less, a stalled run repeated with a shorter step
     - 11
   * - 6
     - Leaf period 5.26% short across a carry
     - Bank drivers that close at once and open late
     - 8
   * - 7
     - Leaf duty near 52.5% with no mismatch
     - Second taper stage skewed to 3 n-fins and 9 p-fins
     - 8
   * - 8
     - Lock declared about 1% off frequency with a bounded accumulator
     - Lock also needs p off its bound, a steady pf and pf within 3T/8
     - 6.3
   * - 9
     - Accumulator flickering off its bound, no loss declared
     - Pinned for 32 cycles after the bound was last touched
     - 6.4
   * - 10
     - Carry rule deadlock in acquisition
     - A further carry 128 cycles after the last while unlocked
     - 6.5
   * - 11
     - Band search outside the fine span after a count slip
     - Longer windows, five settling cycles, last trial keeps its code
     - 7.1
   * - 12
     - Alternating ring periods moved the fine span figure
     - Every setting measured over an even number of periods
     - 11
   * - 13
     - Solver stalls at a step tied to the ring period
     - 3.3 ps step kept, settings timed from a pilot run
     - 11
   * - 14
     - Singular matrix aborting the transistor loop at ff
     - Treated as a stall and run again with a shorter step
     - 11
   * - 15
     - Droop ramp of the model harness arriving as a step
     - Harness writes its droop variables directly
     - 6.4
   * - 16
     - First ring model too slow
     - Half period recomputed only when the codes or supply change
     - 11
   * - 17
     - Bandwidth read through a dead zone
     - \|H\| read at seven modulation frequencies
     - 6.2
   * - 18
     - Dead zone at targets that are multiples of 128
     - Phase sweep of one lattice step while bounded
     - 6.3
   * - 19
     - Leaf duty outside 47 to 53% under mismatch
     - Ring, tap and spine drivers split into instances
     - 8
   * - 20
     - Bandwidth scatter at the lattice targets, 0.4969 MHz at ff
     - Ring-cycle count and staggered runs, 0.8520 MHz at ff in run C
     - 6.2, 8
   * - 21
     - Alternate leaf periods from the prescaler's load on osc
     - Prescaler takes osc through two inverters
     - 10.3
   * - 22
     - Accumulated jitter from the loop's fine-code motion
     - Ring-cycle count, 1.503 ps against 2.5 ps in run C
     - 8, 10.3
   * - 23
     - Charge-kick runs need 200 steps a period
     - Kick transients at 1.65 ps, eight kicks a node
     - 10.3
   * - 24
     - Carry windows too short for a slow ring at a crossing
     - Windows stretched 2.5 times when too few periods are held
     - 11.1
   * - 25
     - Coarse weights lost to the bottom-plate wire with wires doubled
     - None found that keeps the other rows (pending as
       bank_wires_doubled)
     - 8, 11.2
   * - 26
     - Droop carry from a lock near the fine bank's edge
     - Bound change taken back, the margin is not in the design
     - 8
   * - 27
     - Interface budgets that left no room in the logic
     - Quarter-cycle register and code budgets, coarse skew measured on the
       routed block
     - 9
   * - 28
     - Planted faults that did not fail a row
     - MSB slip on one cell, div4 from the first prescaler stage
     - 11.3
   * - 29
     - Flow CPU too large to run twice
     - Derate measured on the floorplan before placement and routing
     - 9
   * - 30
     - Retarget trials too short for the testbench ring
     - Trials of 64 cycles
     - 7.2
   * - 31
     - Last search trial that left the target near a fine rail
     - Code kept only within one ring edge over 300 cycles, cold start
       6.21 µs
     - 7.1
   * - 32
     - Coarse walk that overshot the supply step
     - Held integrator walks the fine code and carries at its rails
     - 6.4, 8
   * - 33
     - Supply walk too slow for a 35 mV step
     - Larger walk steps, carry at the rail with no wait, coarse code back
       on a loss
     - 6.4, 7.4, 8
   * - 34
     - Carry after a droop from fine code 3
     - After a short pin no carry until p is back and the integrator has
       left its rail (note 48), droop_losses 0 at every corner
     - 6.4, 8
   * - 35
     - Fast-corner loop stall, two causes
     - d_cosim delay of 10 ps; the second cause in note 39
     - 11
   * - 36
     - CI jitter bench failed with 'Unknown model' on a two-core host,
       noise decks started two at a time rewrote .spiceinit in place
     - .spiceinit written once per folder, through a rename
     - 11
   * - 37
     - Bandwidth halves 12.1% apart at ff and T = 384
     - Tone runs of one sign, a third set of 16 runs where the halves of
       eight disagree
     - 6.2
   * - 38
     - Supply walk past balance at the slow corner, 1.19% after a −35 mV
       step
     - Walk step of a quarter of the proportional term at the bound, carry
       in the walk by the carry size and a quarter of a step of C
     - 6.4, 6.5
   * - 39
     - Floating p-stack node of a kit next-state cell in counter A, the
       second cause of the fast-corner loop stall
     - Wire estimate on the eight unextracted stack nodes of those cells,
       every corner's loop run at 3.3 ps
     - 11
   * - 40
     - Block table shared between benches, so a bench's figures rested on
       another bench's run
     - Every bench measures its own table in its own folder
     - 11
   * - 41
     - Coarse MSB fault no longer moved the retarget row on the staggered
       bank
     - Fault aimed at the new row model_fit_error, 3.08% at tt
     - 11.3
   * - 42
     - Retarget trim above the higher target, 3.033 GHz at T = 768
     - Trim twice the carry's steps of C slower, 10 to 20 steps
     - 7.2
   * - 43
     - Counter bench pilot stopped at ss with doubled wires
     - Pilot runs again with windows 1.25 times as long
     - 11.2
   * - 44
     - Denser floorplan gave no routing time back
     - Floorplan kept at 30% and 0.50, no CPU recovery
     - 9, 11
   * - 45
     - Ring bench over its costed addition, 2286 CPU-s over three corners
     - None yet, carries of five bits or more alone would halve it
     - 11
   * - 46
     - Fine fall held a cycle after a rising C, a dip at every walk carry
     - Hold taken out, fine fall and rise of C on the same edge
     - 6.5
   * - 47
     - Walk carries larger than a walk step where the bank had no room
     - Walk carry of the steps of C nearest one walk step there
     - 6.4, 6.5
   * - 48
     - Fixed 500-cycle wait after a droop, one carry at ff
     - Wait until p is back and the integrator off its rail, at most
       2048 cycles, droop_losses 0 at every corner
     - 6.4, 8
   * - 49
     - Walk stalls between the bench's supply targets
     - None yet, the walk decision of design review R19
     - 6.4
   * - 50
     - Close kick of a large bit on one node, carry_period −0.725% at ff
     - Six driver attempts, replaced by the low-closing cells of note 60
     - 8
   * - 51
     - A 40-bit d_cosim port that never returned
     - Five 8-bit output ports in XSPICE order
     - 8
   * - 52
     - Restart transient in the step comparison, the bank still on the
       reset code
     - Wrapper puts the preset codes into the coarse register before the
       restart
     - 8
   * - 53
     - Integrator path over 4 ns at the slow library corner, −0.750 ns
     - Proportional term registered beside pf8, carry entries side by side
     - 9
   * - 54
     - Smaller logic gave no routing time back
     - None, the flow stays at about 1,950 CPU-s
     - 9
   * - 55
     - Open switch gates held by the bank drivers, loop deck ring up to 0.66% fast
     - Refit ring measured through the bank drivers
     - 8
   * - 56
     - Step comparison from unequal starts
     - Same preset fine code and p, comparison model fitted on the lock code
     - 8
   * - 57
     - Loop bench window longer than the response
     - 20 compared cycles, shorter transistor run, lean block tables
     - 8
   * - 58
     - Ring bench over its costed addition
     - Single-node steps at the boundaries the sweep chooses, fine_span_floor
     - 8
   * - 59
     - First routing pass does not converge at the pins
     - Four flow settings tried, none kept
     - 9
   * - 60
     - Close kick of a large bit on one node
     - Bits 4 to 7 close only while their node is low
     - 8
   * - 61
     - Close kick of bit 4 outside the carry bench
     - Bit 4 low-closing too, carry 75 to 76 in the bench
     - 8
   * - 62
     - Node-held device grows the major steps
     - Cell capacitor smaller by the device's channel
     - 8
   * - 63
     - Carry after a droop from fine code 28 at ff, droop_losses 1
     - None yet, the whole run fails on it
     - 6.4, 8

13. Plots
=========

The plots of the project are shown below. Each caption names the script and
the run that made it.

.. figure:: tuning.png
   :width: 90%

   Figure 1. Ring frequency against coarse code at fine codes 0 and 31 at the
   three corners, on the schematic. Made by bench/plot_tuning.py from the
   tuning tables of the ring bench in the sign-off run reported with commit
   8dc4985. Its end points with every switch open (5.28, 3.54 and 7.58 GHz)
   and with every switch closed (0.743, 0.462 and 1.168 GHz) lie within
   0.01 GHz of those of run C (section 5).

.. figure:: cold_start.png
   :width: 90%

   Figure 2. Cold start of the model at 3.0 GHz and typical (T = 768,
   model/params_typical.txt), showing the band search, the fine-0 and
   fine-31 settings of the trim and lock at 6.2 µs. Made by
   ``make cold-start-plot`` (bench/plot_lock.py) with the logic and the
   model/params_typical.txt of commit fb94fe7; the model bench of run C
   locks from cold in 6.212 µs at every target.

.. figure:: lock_transient.png
   :width: 90%

   Figure 3. Lock of the whole transistor deck at 3.0 GHz and typical, with
   the logic in ngspice through d_cosim. The run starts from the model's
   lock code 31 and fine code 21 with half a prescaled cycle of phase error
   and locks at reference cycle 73. Made by ``make loop-whole``
   (bench/plot_lock.py) on commit d8ae461, before the changes of Design
   Failures, notes 19 and 21.

.. figure:: phase_noise.png
   :width: 90%

   Figure 4. Free-running phase noise at the leaf by source at typical, an
   estimate from charge kicks and .noise. Made by bench/plot_noise.py from
   the phase_noise.txt of a jitter bench run, plot committed with 2b6f891,
   before the prescaler change of Design Failures, note 21. ``make
   noise-plot`` makes it again from a new jitter bench run. Run C gives
   −84.97 dBc/Hz at 1 MHz.
