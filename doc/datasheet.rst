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
8-bit binary coarse bank on every ring node and 31 unary fine units on one
node. The ring and its spine sit on the unregulated fabric supply, so a
supply droop lengthens the clock period in the cycle in which it arrives and
the fabric logic slows down together with its clock.

The loop logic, clockgen_ctrl, is synthesisable SystemVerilog clocked by the
reference. It counts the ring through a divide-by-4 prescaler and a 3-bit
Gray counter and holds the average frequency at the programmed value. The
loop bandwidth is near 1 MHz, and the phase error is bounded while locked,
so the cycles that a droop stretches are forgiven and never won back at full
supply. After reset the logic searches the ring's band, measures the fine
gain, sets its own loop gains and locks with no software involved. A tapered
spine drives 16 leaves of 20 fF each.

The design is pre-layout. Every analog block is a hand-written SPICE
subcircuit of kit devices, with ideal capacitors and an estimated wire of
0.15 fF on every local net. A real-number SystemVerilog model of the analog
blocks, fitted at each corner to measurements of the schematic made once
in the same sign-off run, closes the loop around the unchanged logic for
start-up, calibration and long runs.

The headline figures are listed below. Each is the worst of the three
sign-off corners unless a corner is named, and comes from run C, the whole
sign-off run of commit 1152cdb (section 1.1), unless stated otherwise.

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
   * - Mean frequency error in lock
     - 0.00089% or less
     - model
   * - Cold start to lock
     - 6.212 µs at every target and corner
     - model
   * - Loop bandwidth after trim
     - 0.8520 to 1.125 MHz
     - model
   * - Leaf period stretch, 35 mV droop with 1 ns fall
     - 8.450% or more
     - schematic
   * - Leaf duty cycle under mismatch
     - 48.26% to 51.60%
     - schematic
   * - Period jitter at 3.0 GHz, typical, estimate
     - 0.397 ps rms
     - schematic and model
   * - 8-cycle accumulated jitter, typical, estimate
     - 1.50 ps rms, within the 2.5 ps stretch goal
     - schematic and model
   * - Power at 3.0 GHz, typical, leaf loads included
     - 0.690 mW
     - schematic
   * - Ring figure of merit at 1 MHz offset, typical
     - −164.1 dB
     - schematic, estimate
   * - Leaves
     - 16, 20 fF each
     - design
   * - Loop logic area, routed
     - 1290 µm² (32% of the core)
     - OpenROAD flow

1.1 Runs
--------

Every figure of this datasheet names the run that made it. The runs are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Content
     - Used for
   * - Run C
     - The whole sign-off run of commit 1152cdb, ``signoff run
       signoff/clockgen.toml`` in a clean clone on an eight-core host, one
       run per bench and corner. Its spec check met 44 of 45 items in
       2319 s of wall time and its faults check 4 of 4 in 365 s. The
       benches' cpu_s figures sum to 7232.5 CPU-s, the flow bench included,
       and those of the faults check to 941.2 CPU-s. The commits after
       1152cdb change no figure.
     - Sections 5 to 11.3, unless another run is named
   * - Run B
     - The whole sign-off run of commit fc92000, made in the same way,
       before the wire estimate on counter A's stack nodes, the phase step
       of 8 ring cycles and the three ring settings of the loop bench. Its
       spec check met 44 of 45 items, and its benches and faults check
       took 7874.5 CPU-s.
     - Comparisons of the loop bench's step and refit and of CPU time
       (sections 8 and 11)
   * - Run A
     - The whole sign-off run of commit fb94fe7, made in the same way. Its
       spec check met 40 of 45 items, and its benches and faults check
       took 9932 CPU-s.
     - Comparisons with the design before the refit at the lock code, the
       present supply walk and the shared block measurements (sections 8,
       9 and 11)
   * - Wire study
     - Every bench at every corner with wire_ff = 0.30 fF, runs of commits
       72b59dc and a260dc5 (Margins With Wires Doubled and at the Range
       Crossings, doc/margins.rst, section 1), made on the design before
       the ring-cycle count and not rerun since.
     - Doubled-wire column of section 8
   * - Crossings
     - Each block's shortest bench at four crossings of the supply,
       temperature and capacitor ranges, runs of commits 7470614 and
       72b59dc (Margins, section 2), made on the design before the
       ring-cycle count and not rerun.
     - Section 11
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
           │  coarse[7:0]     │                                     │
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
       instances, 3.2 fF of fixed load per node (0.5 fF on node 0), a coarse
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
     - Two input inverters and two TSPC toggle stages, divide by 4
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
     - Sequencer, band search, trim, phase accumulator, PI filter with IIR,
       sigma-delta modulator, carry, lock detector and registers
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
     - 3
     - clk_ref
     - Gray count of prescaled edges, already synchronised by sync2
   * - coarse
     - out
     - 8
     - clk_ref
     - Coarse code, a 1 closes a switch, so a larger code gives a lower
       frequency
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
     - [7:0] coarse, [12:8] fine
     - 128, 16
     - RW
     - A write restarts acquisition from these codes with the current KP,
       KI and SPAN.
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
     - [4:0]
     - 12
     - RW
     - Fine codes per coarse step, written by the trim of a cold start
   * - 5
     - STATUS
     - [0] locked, [1] cal_fail, [15:8] loss count
     - 0
     - RO
     - The loss count saturates at 255.
   * - 6
     - CODES
     - [7:0] coarse, [12:8] fine
     - 128, 16
     - RO
     - Codes driven to the banks, integer fine code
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
0       WAIT       Open, codes 128 and 16, ring start and count fill
1       SEARCH     Open, band search on the coarse code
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
     - 8 bits, 256 codes, binary weights on every ring node
   * - Fine code
     - 0 to 31 unary units on ring node 0, sized for a span of 2.5 coarse
       steps

The count difference is read modulo 32, so it stays unambiguous only while a
reference cycle holds fewer than 32 ring cycles (a ring below 8 GHz), and
one cycle of sampling uncertainty lowers that bound further. The band
search starts at code 128 and is held by a project limit to rings under
5 GHz. The highest ring frequency of any search trial in the model was
3.762, 3.435 and 3.430 GHz at tt, ss and ff (model bench, run C). A register
write can still reach the top of the ring, so the prescaler and counter are
benched there (section 8, counter_top_frequency).

The ring's frequency at the codes used for 3.0 and 1.5 GHz is listed below.
The codes at 3.0 GHz are those on which the model locked from cold in the
loop bench, and the codes at 1.5 GHz those at which the model bench's band
search ended for T = 384. The frequencies are those of the transistor ring
at the same codes (ring bench tuning tables), and G is the fine gain that the
trim measured, GAIN/(31 × 896) prescaled edges per reference cycle per fine
code (run C). The codes and GAIN at 3.0 GHz are those of the global fit,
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
bench, run C). The fine bank spans at least 2.118 coarse steps at every one
of the 256 codes at every corner.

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
row bandwidth_split.

The gains that the trim set at the two ends of the range are listed below
(model bench, run C).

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
one lattice step of gcd(64, T), one unit every eight cycles. At every target
that is a multiple of 64 the ring phase at the sampling edge would otherwise
stand still and leave a dead zone (Design Failures, note 18). At T = 768 the
triangle lasts 1024 cycles and moves the ring frequency by 0.016%.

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

While p is pinned in lock the integrator holds for the first 384 cycles,
which covers a droop of 1 µs with margin, and no carry is taken; after a
shorter hold no carry goes for 500 cycles (2 µs), so an integrator that sits
near a rail comes back from it first. A pin that lasts longer is a
persistent move of the supply (design review R15). p stays bounded and the
integrator held, and the integrator walks toward the side of the bound until
p leaves its bound. A walk step is a quarter of the proportional term at
the bound, about 0.18% of frequency at every corner and target, because the
trim scales Kp with 1/G. A step is taken every 8 cycles from T = 576 up and
every 16 cycles below, where p gains a count edge half as fast, while p is
on its bound or pf lies within 6 units of it. The pf test is skipped in the
cycle after p was on its bound, because a p that leaves by a count edge
moves pf by 8 only one cycle later. A step that would take the bank past
its rail puts the integrator on its rail instead, and the carry follows in
the next cycle (section 6.5). p leaves its bound only once the ring has
gained one count edge, so the walk ends a little past balance (Design
Failures, note 38, and the figures below). After 2048 cycles at the bound
the logic declares a loss of lock (section 7.4), so a frequency error that
lasts is not hidden by the bound.

In the model bench, 3% and 4% droops held for 50 and 250 reference cycles
(0.2 and 1 µs) in lock at T = 384 and 768, from the settled fine code and
from locks at fine codes 3 and 28, raised the leaf frequency, averaged over
a reference cycle, by at most 0.850%, 0.867% and 0.804% above target at tt,
ss and ff (run C). No run lost lock. At ff and T = 384 the runs from fine
code 3 held 250 cycles carried once after the 3% and after the 4% droop, so
droop_losses reads 1 there and stands in signoff/pending (section 8, Design
Failures, note 34). Persistent supply steps of ±10 mV (1 ns and 1 µs edges)
and ±35 mV (1 ns edge) at T = 384 and 768 were walked in lock with no
unlocked cycle at every corner. The leaf ran at most 0.5471%, 0.6065% and
0.8146% above target after them at tt, ss and ff (run C), after the −10 mV
step with a 1 µs edge, the −10 mV step with a 1 ns edge and the −35 mV
step, all at T = 768 (Design Failures, notes 32, 33 and 38).

6.5 Carry Rules
---------------

The coarse code moves by one step only on a request of the integrator, never
of the proportional term. A request is made after the integrator has stayed
at or above 31 codes, or below one code, for 16 cycles. It is taken only
with the loop closed and never while p is pinned in lock before the supply
walk. After a carry the next one waits until pf has stayed within ±512 for
32 cycles, or, while unlocked, for 128 cycles after the last carry, so that
a start several codes away still converges; in the supply walk it goes at
once, and after a pin shorter than the hold not for 500 cycles. A carry
moves the integrator by SPAN fine codes at once and the coarse code one
cycle later, when the moved integrator reaches the fine code. In the supply
walk a request is made in the cycle after a walk step put the integrator on
its rail. A carry there sets the integrator so that the bank itself moves
by SPAN and a quarter, beyond one coarse step with the bank's DNL, and
lands it at least one code inside its rails, so the ring stays on the
bound's side and no carry back follows (Design Failures, note 38). A
request beyond code 0 or 255 is refused and counts as a loss of lock.

7. Start-up and Calibration
===========================

7.1 Cold Start
--------------

After reset the sequencer runs the steps listed below. The cycle counts are
those of the logic as built, as measured in the model at typical.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Step
     - Action
     - Reference cycles
   * - Wait
     - Coarse code 128 and fine code 16. The ring starts and the
       synchroniser fills, and the target word is latched at the end.
     - 16
   * - Band search
     - Redundant two-sided search from code 128 with steps of 72, 40, 22,
       12, 7, 4, 2, 1 and 1 and windows of 3, 10, 14, 21, 43, 75, 75, 150
       and 300 cycles of ring-edge count, each after five settling cycles.
       A fast ring moves to a larger code. The last trial keeps its code
       when its count lies within one ring edge of the target count.
     - about 890
   * - Trim
     - Four sub-counts of 28 cycles at fine 0, eight at fine 31 and four
       more at fine 0. The trim repeats when two sub-counts of one setting,
       or the two fine-0 halves, differ by more than two ring edges. A
       sequential divider then sets KP, KI, SPAN and the starting fine code.
     - about 585
   * - Acquire and lock
     - Loop closed from the trimmed start until the lock detector of
       section 6.3 is satisfied
     - about 75

The trim computes its results from GAIN, the fine-0 count minus the fine-31
count of ring edges over 224 cycles, as follows.

::

   G    = GAIN / (31 × 896)                          prescaled edges a cycle
   KP   = KPm/2^KPs ≈ 52.08 / GAIN                  so that Kp·G = 0.015
   KI   = KIm/2^KIs ≈ KP · 2π · 0.2 MHz / 250 MHz
   SPAN ≈ ΔN · 6944 / (300 · GAIN)                  fine codes per coarse step

ΔN is the ring-edge count difference between the last two search trials,
which sit on adjacent codes and count over 300 cycles each. The counts keep
the magnitudes of the prescaled counts over four times the windows, so GAIN
and the gain numerators are unchanged. The starting fine code is the
one that the fine-0 count and GAIN predict for the target.

The model locked from cold in 6.212 µs at all eight targets (T = 384, 385,
403, 512, 577, 704, 767 and 768) at every corner (model bench, run C).

7.2 Target Change
-----------------

A TARGET write in lock starts a retarget. The fine code goes to 31 and the
coarse code walks toward the new target one code per trial of 64 cycles,
after a first trial one code slower that measures the step size. A step
toward a faster code is taken only while the count of the next code,
predicted from the last step with three edges of uncertainty, stays under
T·(1 + 1/128), so no step is predicted to run the ring more than 0.8% above
the new target. The trim then runs two codes slower than the final code and
keeps SPAN, and the loop acquires from the final code at fine code 31 with p
bounded.

In the model bench the highest leaf frequency during the changes 767 to 768,
768 to 384 and 384 to 768 was 0.5197%, 0.3175% and 0.05083% above the
higher target at tt, ss and ff (run C). In the logic bench (rtl bench, run
C) the change from 1.5 to 3.0 GHz relocked 23.62 µs after the write and the
change from T = 767 to 768 relocked after 3.19 µs, with the ring at most at
3.0156 GHz in both.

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
hold and the longest supply walk, or when a carry is refused at code 0 or
255. A loss clears locked, increments the loss count in STATUS, puts the
coarse code back where a supply walk began, and restarts acquisition with p
bounded. A second loss within 25,000 cycles (100 µs) restarts the whole
sequence from WAIT. Note that locked stays asserted for up to 2048 cycles
(8.19 µs) after a sudden frequency error. In the logic bench (rtl bench, run
C) a ring scaled by 3.0 in lock at T = 576 lost lock after 2052 cycles at
coarse code 55, and lock was regained 9.68 µs after the jump with one loss
counted (scenario loss_relock). Rings scaled by 1.06 and 0.94 were walked
from coarse code 55 to 51 and from 56 to 62 with no unlocked cycle and no
loss (scenarios walk_slower and walk_faster).

7.5 Calibration Failure
-----------------------

A calibration fails when the trim counts still disagree on the fourth try,
when GAIN is zero or negative, when the fine span is under one coarse step,
or when the target count lies outside the counts at fine 0 and fine 31. The
first failure repeats the calibration, and in the repeat a target outside
the fine span fails only at code 0 or 255. Only when the repeated
calibration fails again is cal_fail asserted, and the loop is then left
open at the last code. A TARGET or PRESET write starts again from CAL_FAIL. In the logic bench
a model ring whose range misses the target ended in cal_fail at 10.94 µs
after two searches, at code 0 for a ring too fast and at code 255 for a
ring too slow (scenarios cal_fail_range and cal_fail_scale, run C).

8. Results
==========

The results are listed in the table below, one row for each limit, at the
typical (0.70 V, 25 °C), slow (0.665 V, 105 °C, capacitors +10%) and fast
(0.735 V, 0 °C, capacitors −10%) corners. Figures and margins are in the
unit of the row's limit, and the margin is the figure minus the limit,
signed so that a positive margin lies inside the limit. The doubled-wire
column gives the worst figure of the three corners with every local wire
at 0.30 fF from the wire study (Margins, section 1), which was made on the
design before the ring-cycle count and was not rerun, so the rows added with
that count read "not run" there. The source is the schematic (kit devices,
ideal capacitors scaled by cap_scale, wire on every local net), the model
fitted at the corner to block measurements of the schematic made once in
the same run (refitted at the lock code in the loop bench), the logic in
Icarus, or the OpenROAD flow. Rows marked "typical only" are stated at the typical corner alone. The flow rows come
from one run of the flow, which times the logic at the slow and fast corners
of the kit's libraries, and are listed in the typical column. Every figure
of the tt, ss and ff columns is of run C.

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
     - 5.285
     - 3.541
     - 7.587
     - +2.285, +0.5408, +4.587
     - 3.084 (ss)
     - schematic, ring
   * - ring_fmin, ring with every switch closed
     - ≤ 1.5 GHz
     - 0.7433
     - 0.4620
     - 1.168
     - +0.7567, +1.038, +0.3319
     - 1.165 (ff)
     - schematic, ring
   * - fine_span, worst of 256 coarse codes
     - ≥ 1.5 coarse steps
     - 2.124
     - 2.118
     - 2.158
     - +0.6239, +0.6176, +0.6581
     - 0.4503 (ss), missed
     - schematic, ring
   * - lock_frequency_error, worst of eight targets
     - ≤ 0.1%
     - 0.000631
     - 0.000868
     - 0.000890
     - +0.09937, +0.09913, +0.09911
     - 3.189 (tt), missed
     - model, model
   * - lock_time, cold start, worst of eight targets
     - ≤ 25 µs
     - 6.212
     - 6.212
     - 6.212
     - +18.79, +18.79, +18.79
     - 76.84 (tt), missed
     - model, model
   * - bandwidth_low, lowest of eight targets
     - ≥ 0.5 MHz
     - 0.9013
     - 0.9349
     - 0.8520
     - +0.4013, +0.4349, +0.3520
     - not run
     - model, model
   * - bandwidth_high, highest of eight targets
     - ≤ 2 MHz
     - 1.123
     - 1.125
     - 1.096
     - +0.8766, +0.8747, +0.9039
     - not run
     - model, model
   * - transistor_lock_typical, hold-window cycles unlocked
     - ≤ 0 cycles
     - 0
     - typical only
     - typical only
     - 0
     - 0 (tt)
     - model, loop run 1 (settle_hold, settle_acquire)
   * - transistor_lock, hold-window cycles unlocked
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - 0, 0, 0
     - 0 (tt)
     - model, loop run 1 (settle_hold, settle_acquire)
   * - lock_count, count errors in the last ten cycles
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - 0, 0, 0
     - 0 (tt)
     - schematic, loop run 2 (in_lock)
   * - lock_correction_sign, wrong-sign corrections in the last ten cycles
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - 0, 0, 0
     - 0 (tt)
     - schematic, loop run 2 (in_lock)
   * - model_agreement, ring phase after a phase step
     - ≤ 20%
     - 4.475
     - 3.462
     - 6.107
     - +15.52, +16.54, +13.89
     - 19.3 (ff)
     - schematic against model, loop run 2 and step_model
   * - droop_stretch, leaf period, 35 mV droop with 1 ns fall
     - ≥ 3%
     - 9.721
     - 10.24
     - 8.450
     - +6.721, +7.238, +5.450
     - 8.462 (ff)
     - schematic, droop
   * - droop_stretch_goal (stretch)
     - ≥ 4%
     - 9.721
     - 10.24
     - 8.450
     - +5.721, +6.238, +4.450
     - 8.462 (ff)
     - schematic, droop
   * - duty_low, lowest leaf of 16 seeds
     - ≥ 47%
     - 48.99
     - 48.26
     - 49.34
     - +1.991, +1.261, +2.340
     - 48.34 (ss)
     - schematic, spine
   * - duty_high, highest leaf of 16 seeds
     - ≤ 53%
     - 51.60
     - 51.53
     - 51.51
     - +1.403, +1.466, +1.490
     - 51.83 (ss)
     - schematic, spine
   * - period_jitter at 3.0 GHz, estimate
     - ≤ 1.2 ps
     - 0.3973
     - typical only
     - typical only
     - +0.8027
     - 0.5835 (tt)
     - schematic and model, jitter
   * - accumulated_jitter, 8 cycles, estimate (stretch)
     - ≤ 2.5 ps
     - 1.503
     - typical only
     - typical only
     - +0.9966
     - 3.716 (tt), missed
     - schematic and model, jitter
   * - power at 3.0 GHz
     - ≤ 3.0 mW
     - 0.6897
     - typical only
     - typical only
     - +2.310
     - 0.6914 (tt)
     - schematic, power
   * - logic_bench_failures
     - ≤ 0 checks
     - 0
     - typical only
     - typical only
     - 0
     - not run
     - Icarus, rtl
   * - logic_bench_scenarios
     - ≥ 6 scenarios
     - 19
     - typical only
     - typical only
     - +13
     - not run
     - Icarus, rtl
   * - reset_unknown_outputs
     - ≤ 0 outputs
     - 0 of 594 bits
     - typical only
     - typical only
     - 0
     - not run
     - Icarus, reset
   * - flow_route_violations
     - ≤ 0 violations
     - 0
     - one run
     - one run
     - 0
     - does not apply
     - OpenROAD, flow
   * - flow_setup_slack, worst of slow and fast, 5% derate
     - ≥ 0 ns
     - 0.175
     - one run
     - one run
     - +0.175
     - does not apply
     - OpenROAD, flow
   * - flow_hold_slack, worst of slow and fast, 5% derate
     - ≥ 0 ns
     - 0.0182
     - one run
     - one run
     - +0.0182
     - does not apply
     - OpenROAD, flow
   * - flow_derate, early and late
     - ≥ 5%
     - 5
     - one run
     - one run
     - 0
     - does not apply
     - OpenROAD, flow
   * - flow_coarse_skew (project), coarse code outputs, worst of slow and fast
     - ≤ 170 ps
     - 162.8
     - one run
     - one run
     - +7.2
     - does not apply
     - OpenROAD, flow
   * - counter_top_frequency (project), samples in error at the ring's top, four power-up states
     - ≤ 0 samples
     - 0
     - 0
     - 0
     - 0, 0, 0
     - 0 (tt), prescaled count
     - schematic, counter
   * - counter_coverage (project), ring edges checked
     - ≥ 64 edges
     - 95
     - 94
     - 95
     - +31, +30, +31
     - not run
     - schematic, counter
   * - counter_phase_coverage (project), quarter ring periods with no sample
     - ≤ 0 bins
     - 0
     - 0
     - 0
     - 0, 0, 0
     - not run
     - schematic, counter
   * - count_margin (project), counter change after the sampling window
     - ≥ 10 ps
     - 29.08
     - 40.77
     - 17.84
     - +19.08, +30.77, +7.837
     - not run
     - schematic, counter
   * - carry_period (project), shortest leaf period across a carry
     - ≥ −0.5%
     - −0.04755
     - −0.09252
     - −0.07639
     - +0.4524, +0.4075, +0.4236
     - −0.1151 (ff)
     - schematic, carry
   * - leaf_duty_systematic_low (project), no mismatch
     - ≥ 49%
     - 50.16
     - 49.63
     - 50.37
     - +1.165, +0.6280, +1.368
     - 49.85 (ss)
     - schematic, droop
   * - leaf_duty_systematic_high (project), no mismatch
     - ≤ 51%
     - 50.16
     - 49.63
     - 50.37
     - +0.8354, +1.372, +0.6317
     - 50.48 (ff)
     - schematic, droop
   * - droop_overshoot (project), leaf frequency above target after a droop
     - ≤ 1%
     - 0.8496
     - 0.8665
     - 0.8036
     - +0.1504, +0.1335, +0.1964
     - 0.8674 (ss)
     - model, model
   * - droop_losses (project), losses and carries after a droop
     - ≤ 0 events
     - 0
     - 0
     - 1, missed (pending)
     - 0, 0, −1
     - 0 (tt)
     - model, model
   * - retarget_overshoot (project), above the higher target
     - ≤ 1%
     - 0.5197
     - 0.3175
     - 0.05083
     - +0.4803, +0.6825, +0.9492
     - 0.2723 (ss)
     - model, model
   * - supply_step_unlocked_cycles (project), ±10 mV steps in lock
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - 0, 0, 0
     - not run
     - model, model
   * - supply_step_relock (project), ±35 mV steps in lock, 0 when lock held
     - ≤ 10 µs
     - 0
     - 0
     - 0
     - +10, +10, +10
     - not run
     - model, model
   * - supply_step_overshoot (project), above target after those steps
     - ≤ 1%
     - 0.5471
     - 0.6065
     - 0.8146
     - +0.4529, +0.3935, +0.1854
     - not run
     - model, model
   * - lock_time_goal (project), cold start at every target
     - ≤ 10 µs
     - 6.212
     - 6.212
     - 6.212
     - +3.788, +3.788, +3.788
     - not run
     - model, model
   * - bandwidth_low_goal (project)
     - ≥ 0.6 MHz
     - 0.9013
     - 0.9349
     - 0.8520
     - +0.3013, +0.3349, +0.2520
     - not run
     - model, model
   * - bandwidth_high_goal (project)
     - ≤ 1.6 MHz
     - 1.123
     - 1.125
     - 1.096
     - +0.4766, +0.4747, +0.5039
     - not run
     - model, model
   * - bandwidth_split (project), halves of the staggered runs
     - ≤ 10%
     - 1.760
     - 2.319
     - 1.842
     - +8.240, +7.681, +8.158
     - not run
     - model, model
   * - lock_fine_code_error (project), refitted model against transistor ring at 3 GHz
     - ≤ 2 codes
     - 0.02445
     - 0.1025
     - 0.03410
     - +1.976, +1.898, +1.966
     - not run
     - schematic against model, loop (three ring settings, the refit
       through the outer two)
   * - step_agreement_goal (project), ring phase after a phase step
     - ≤ 10%
     - 4.475
     - 3.462
     - 6.107
     - +5.525, +6.538, +3.893
     - not run
     - schematic against model, loop
   * - droop_trim_lock (project), cold start with a 35 mV droop in the trim
     - ≤ 25 µs
     - 8.068
     - typical only
     - typical only
     - +16.93
     - not run
     - model, rtl

One row misses at the design's own wire estimate, the project row
droop_losses, and it stands in signoff/pending with its figure. It reads one
carry at ff and T = 384 after the droops held 250 cycles from a lock at fine
code 3 (Design Failures, note 34). The lowest bandwidth, 0.8520 MHz at ff
and T = 384, meets bandwidth_low and its goal, and the 8-cycle accumulated
jitter, a stretch row, is met at 1.503 ps.

With every local wire doubled (wire study, before the ring-cycle count)
three binding rows miss, fine_span,
lock_frequency_error and lock_time. They share one cause. The small coarse
cells lose much of their step to the bottom-plate wire, the steps at the
major carries grow to several LSB, and targets beside those carries can no
longer be reached (Design Failures, note 25). No fix that keeps the other
rows was found, so the bank holds these rows only while every bottom-plate
net stays near its 0.15 fF estimate. The item stands in signoff/pending as
bank_wires_doubled. The model bench printed no bandwidth with doubled wires
because some targets did not lock, and the logic and reset benches do not
depend on wires, so those rows were not run.

The figures that the benches print beside the rows are listed below (run C).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Highest ring frequency of any search trial (model, project limit
       5 GHz)
     - 3.762 GHz
     - 3.435 GHz
     - 3.430 GHz
   * - Model fit, largest error at 10 held-out ring settings
     - 0.3858%
     - 0.4247%
     - 0.4682%
   * - Ring frequency at the counter bench's top code
     - 5.284 GHz
     - 3.541 GHz
     - 7.579 GHz
   * - Lock codes of the global fit at 3.0 GHz, coarse and mean fine
       (model, loop bench)
     - 31, 15.29
     - 5, 24.86
     - 71, 10.64
   * - Transistor ring settings of the loop bench, fine codes on that
       coarse code (schematic)
     - 11, 15, 19
     - 21, 25, 29
     - 7, 11, 15
   * - Fine code at which the broken line through those three ring
       periods meets 3.0 GHz
     - 18.57
     - 26.90
     - 13.32
   * - Lock of the model refitted through the outer two settings, mean
       fine code, and its GAIN
     - 18.59, 92
     - 27.01, 153
     - 13.35, 58
   * - Carries before lock, start two coarse codes away (refitted model)
     - 2
     - 1
     - 2
   * - Fine code over the 32 cycles compared after the phase step,
       transistors and model
     - 9 to 19, 9 to 19
     - 20 to 27, 21 to 27
     - 13 to 26, 13 to 27

The transistor loop figures come from two runs of the loop bench at each
corner, as the specification allows when a whole transistor run would be
too long. Before them the loop bench measures the transistor ring on the
global fit's lock coarse code at three fine codes, four either side of
that fit's lock fine code and midway, eight ring periods a setting. It
refits the model's offset t0 and fine gain kf through the two outer periods
and runs the logic's cold start and trim again on the refitted model
(bench/loop.py refit_at_lock, design review R18). Run 1 is two settling
runs of the refitted model, one started near lock and one two coarse codes
away that must carry. Run 2 is the whole transistor deck, with the logic in
ngspice through d_cosim, started on the lock coarse code at the ring's fine
code with the refitted model's gains, and a phase step of 8 ring cycles
(512 units of p) toward the wider side of the fine bank. The d_cosim
wrapper (bench/cosim/loop_cosim.sv) puts TARGET, KP, KI and SPAN straight
into the register block 1 ps after reference edge 3 and writes PRESET
through the port, so the loop restarts at edge 5. The run is one of 42
reference cycles, in a deck of 44 reference periods. The lock detector
needs 64 cycles, longer than the run, so its lock flag stays low
throughout, and the run gives the count, sign and code checks of its last
ten cycles. Its ring phase over the 32 cycles after the step is compared
with the model's on the same step (model_agreement and
step_agreement_goal), and the bench prints the range of the fine code over
those cycles on transistors and in the model.

The refitted model is straight between the two outer ring settings, and
the ring's target fine code is read on the broken line through all three,
so the lock_fine_code_error row shows the bank's bend between the settings
as well as where the refitted model locks. It read 0.02445, 0.1025 and
0.03410 codes at tt, ss and ff in run C. In run B, where the target was
read on the same two settings as the refit, it read 0.01072 to 0.01402
codes, near zero by construction. The row still shares its two outer
settings with the refit. Before the refit the global fit locked 3.3, 2.0
and 2.7 codes away from the ring's target fine code at tt, ss and ff.

The independent checks are the step agreement and the transistor run
started on the lock codes at the ring's fine code, with no count error,
wrong sign or code error in its last ten cycles. With the step of 8 ring
cycles the fine code stayed off its rails over the compared cycles at
every corner, and the step agreement read 4.475%, 3.462% and 6.107%. In
run B the step of 16 ring cycles held the fine code on its rail for most of
those cycles at tt and ff, so its 3.270%, 3.150% and 2.690% compared the
rail, not the loop. Run A read 7.960%, 1.889% and 13.61% with the global
fit and that same step. The step disagreement of up to 19% that led to
design review R18 came from the model's offset and fine gain at the lock
code, and no other cause was found.

Some points lie close to their limits. The count margin at ff reads
17.84 ps against 10 ps, and the step agreement at ff 6.107% against the
goal of 10%. The droop overshoot at ss reads 0.8665% against 1%,
and the supply-step overshoot at ff 0.8146%. The coarse code skew of the
routed logic reads 162.8 ps against 170 ps (section 9). With the wires
doubled in the wire study, the top frequency at ss fell to 3.084 GHz, so
3.0 GHz was then reached only at coarse code 0 (Margins, section 1).

9. Logic Implementation
=======================

The loop logic goes through the stock OpenROAD flow of the kit by one script,
flow/flow.sh, with the configuration flow/config.mk and the constraints
flow/clockgen_ctrl.sdc. The script appends a derate of 5% to the
constraints, early 0.95 and late 1.05 on every cell and net delay, and runs
the flow on one thread, so that the routed block does not depend on the
host. The design is read by the slang front end from every file of rtl/.
Synthesis maps to the slow library, and every repair step and the final
report time both the slow and the fast library corners. Hold is repaired
with 20 ps of extra margin, so that a path repaired to zero in the flow's
estimate keeps margin after detailed routing. The floorplan has a core
utilisation of 30%, aspect ratio 1 and placement density 0.50. The logic
maps to about 10,400 cells (1,199 µm², run C) after synthesis, most of them
below 0.2 µm², and detailed routing takes most of the flow's CPU time.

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
   * - coarse[7:0], fine_therm[30:0], output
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
within about 170 ps of each other (they close switches about 110 ps and
open them about 280 ps after a code edge at typical). No SDC bound states a
skew, so the corner report measures it as the latest late arrival less the
earliest early arrival over the eight coarse outputs, and the project row
flow_coarse_skew holds it to 170 ps.

The figures of the flow bench in run C are listed below. The worst setup
path runs at the slow corner from the KP register into the integrator, and
the setup slack and the coarse code skew are 0.376 ns smaller and 42.4 ps
larger than in run A, on the logic of commit fb94fe7.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - Setup slack (ns)
     - 0.175
     - 0.774
     - 0.175
     - ≥ 0
   * - Hold slack (ns)
     - 0.0662
     - 0.0182
     - 0.0182
     - ≥ 0
   * - Coarse code skew (ps)
     - 162.8
     - 70.4
     - 162.8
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
     - 1290 µm² (32% of the core)
     -
   * - CPU time of the flow bench (s)
     -
     -
     - 1932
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
at tt_0p70v_25c, coarse code 31, run C).

==============================================  ==================
Figure                                          Value
==============================================  ==================
Leaf frequency f0                               3.0097 GHz
L(f) at 100 kHz                                 −57.75 dBc/Hz
L(f) at 1 MHz                                   −84.97 dBc/Hz
L(f) at 10 MHz                                  −107.4 dBc/Hz
Ring power P_ring                               0.1110 mW
FoM at 1 MHz                                    −164.1 dB
==============================================  ==================

10.2 Power by Block
-------------------

The power bench runs every transistor block of the top level at 3.0 GHz on
its lock codes (coarse 31, fine 16, ring at 3.0074 GHz) with the leaves
loaded, and integrates each block's supply current over two whole reference
cycles. The power by block is listed below (power bench at tt_0p70v_25c,
run C).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Block
     - Power (mW)
     - Share
   * - Ring with banks and tap buffer
     - 0.1110
     - 16.1%
   * - Spine and leaf drivers, with the 16 leaf loads
     - 0.5685
     - 82.4%
   * - Prescaler, counter A and shadow register B
     - 0.008201
     - 1.19%
   * - Synchroniser and reference receiver
     - 0.001953
     - 0.28%
   * - Bank drivers and fine-unit inverters
     - 0.0000037
     - 0.00%
   * - Total
     - 0.6897
     - 100%

The leaf loads alone account for 0.4716 mW of the spine's figure (320 fF at
0.7 V and 3.0074 GHz, C·V²·f). The supply power of the two reference cycles
was 0.6898 and 0.6895 mW.

10.3 Jitter Budget
------------------

The budget at 3.0 GHz is built from three parts. The random part comes from
68 charge kicks for the sensitivity of each node and .noise of 22 device
groups at 20 bias points, with flicker noise integrated from 0.5 MHz, the
lowest loop bandwidth, to f0/2. The loop's part is the deterministic period
motion from the fine-code changes of the fitted model in lock at T = 768.
The pattern part is the deterministic period variation of the leaf in a
noiseless transient. The totals are root sums of squares. The budget is
listed below in ps rms (jitter bench at tt_0p70v_25c, run C).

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
     - 0.2465
     - 0.0170
     - 0.2471
     - 0.7001
     - 0.1160
     - 0.7097
   * - Tap buffer
     - 0.1804
     - 0.0020
     - 0.1805
     - 0.1804
     - 0.0030
     - 0.1805
   * - Spine
     - 0.1717
     - 0.0030
     - 0.1718
     - 0.1717
     - 0.0045
     - 0.1718
   * - Leaf drivers
     - 0.0356
     - 0.0006
     - 0.0356
     - 0.0356
     - 0.0010
     - 0.0356
   * - Random, total
     - 0.3523
     - 0.0174
     - 0.3527
     - 0.7440
     - 0.1162
     - 0.7530
   * - Loop fine-code motion (model, deterministic)
     -
     -
     - 0.1819
     -
     -
     - 1.298
   * - Prescaler pattern (noiseless run, deterministic)
     -
     -
     - 0.0190
     -
     -
     - 0.0883
   * - Total
     -
     -
     - 0.3973
     -
     -
     - 1.503

The loop's fine-code motion, 1.298 ps of the 1.503 ps, dominates the
accumulated figure, and the random part dominates the period figure. The
code changes at most once a reference cycle, so the twelve ring periods of
one reference cycle carry the same offset and eight of them add up in the
accumulated figure (Design Failures, note 22). The loop's line comes from
the model of the global fit, which the jitter bench fits to the corner's
shared block table, locked at T = 768 (codes 31 and 15), 5948 reference
cycles after lock, with an rms period deviation of 0.182 ps.

11. Verification
================

Every bench is a Python command run by signoff. Its ngspice decks are
plain decks under bench/, each with a title line, an ``.include
corner.spi`` line for the corner's header and netlist, and ``.param``
values. The bench sets the values, puts generated lines (PWL code sources,
kick sources) in place of the ``.include NAME.spi`` lines, writes the filled
deck or model run into its run folder, runs them one at a time and measures
the results. A filled deck runs again in ngspice from its run folder. The
model, loop and jitter benches at a corner fit the model to one table of
block measurements. The first of them to need it measures it and keeps it
beside the bench folders under a key of every input (the corner's settings
and header, the block cells of the netlist and the bench sources), and the
others read it. The benches are listed below with their CPU time in run C.

.. list-table::
   :header-rows: 1
   :widths: 11 11 48 30

   * - Bench
     - Corners
     - Content
     - CPU-s in run C (tt, ss, ff)
   * - ring
     - all
     - Ring loaded by the prescaler and spine inputs, all 256 coarse codes
       at fine 0 and 31
     - 441, 718, 305
   * - counter
     - all
     - Ring at its top code driving the Johnson prescaler, counter A,
       shadow register B and the synchroniser from four power-up states,
       and a setup sweep of sync2 for the count margin
     - 89, 123, 97
   * - droop
     - all
     - Ring, spine, leaves and prescaler at 3.0 GHz, duty before the droop,
       then a 35 mV droop with a 1 ns fall
     - 26, 25, 27
   * - carry
     - all
     - Coarse carries 31 to 32, 63 to 64 and 127 to 128 and back through
       bankdrv
     - 80, 89, 90
   * - model
     - all
     - The corner's block table, measured here when the model bench is the
       first to need it, and fit, then the model with the logic at eight
       targets, droops, supply steps and target changes
     - 186, 66, 177 (the block measurements included at tt and ff)
   * - loop
     - all
     - Refit of the model at its lock code on three transistor ring
       settings, model settling runs and the whole transistor deck started
       on the lock codes with a phase step
     - 688, 788, 749 (the block measurements included at ss)
   * - spine
     - all
     - Ring, spine and 16 leaves over 16 mismatch seeds
     - 77, 74, 80
   * - jitter
     - typical
     - Charge kicks, .noise and the budget by source
     - 236
   * - power
     - typical
     - Every transistor block at 3.0 GHz in lock
     - 61
   * - rtl
     - none
     - Self-checking logic bench (tb/logic_tb.sv) around the model, 19
       scenarios
     - 9.0
   * - reset
     - none
     - Icarus reset test (tb/reset_tb.sv)
     - 0.05
   * - flow
     - none
     - Stock OpenROAD flow of the logic, slow and fast library corners
     - 1932

The benches of run C took 7232.5 CPU-s and its faults check 941.2 CPU-s,
8173.7 CPU-s or 136.2 CPU-minutes in all, against the 150 CPU-minutes
within which the whole sign-off run must stay (design review R17). Run B
took 7874.5 CPU-s, 131.2 CPU-minutes, and run A 9932 CPU-s, 166
CPU-minutes. The loop bench took 688, 788 and 749 s against 672, 646 and
715 s in run B and 1012, 965 and 1096 s in run A. Against run B it measures
a third ring setting, and its fast corner runs at the 3.3 ps step of the
other corners where run B's ran at 2.97 ps (Design Failures, notes 35 and
39). At ss the loop bench was the first bench of run C to need the block
table and measured it, so the model bench there read the table and took
66 s. At tt and ff the model bench measured the table, as at every corner
in run B. Against run A the transistor run simulates four fewer reference
cycles and the loop bench reads the corner's block table, and the jitter
bench, which reads that table too, fell from 416 to 236 s. Run C ran with
nothing else on the host for most of its time, run B beside at most two
other processes and run A beside more. The benches whose decks did not
change still took from 11% less (droop) to 22% more (carry) than in run B,
the ring bench 1464 s against 1462 s over three corners and the flow bench
1932 s against 1755 s, so two runs of one bench on this host can differ by
that much. The budget holds with a margin of about 10%, which a host 1.10
times slower would use up.

The transistor loop was also run whole at typical from preset codes through
lock and a 100-cycle hold window (make loop-whole of commit d8ae461, README,
section 2). It started from the model's lock code 31 with fine code 21 and
half a prescaled cycle of phase error, locked at reference cycle 73 and held
the window with no unlocked cycle, no count error, no wrong sign and no code
error, in 3167 s of CPU. The prescaler, the count path and the ring and
spine stages have changed since that run (Design Failures, notes 19 and 21,
and the ring-cycle count of design review R14), it was not rerun, and the
loop bench's two-run form of section 8 stands in for it on the present
schematic.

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
were made on the design before the ring-cycle count and were not rerun
since.

11.2 Wires Doubled
------------------

Every bench was run again at every corner with the wire estimate doubled to
0.30 fF, in place of a layout (Margins, section 1), on the design before the
ring-cycle count. The study was not rerun since. Every row held with
little change except the three that share the coarse bank's loss of weight,
fine_span, lock_frequency_error and lock_time, which stand in
signoff/pending as bank_wires_doubled (section 8). The model agreement rose
to 19.3% at ff against 20%, and the top frequency at ss fell to 3.084 GHz.

11.3 Planted Faults
-------------------

Four faults, each a slip that a designer could make, are kept as patches
that are applied to a copy of the project, and each must turn a met row into
a miss. They are listed below with the figures of the faults check of run
C, which passed all four in 365 s of wall time and 941.2 CPU-s. The fault
copies measure the blocks afresh and share no table with the sign-off
benches.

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
     - model bench, retarget_overshoot
     - 2.10% at tt, 0.32% at ss and 1.04% at ff, against at most 1%
   * - fault_prescaler_node
     - The div4 chain of the Johnson prescaler is driven from ja, the
       inverted j0, instead of jb, the inverted j1, so counter A steps and
       register B loads a ring cycle early while the decode still reads
       them (tests/faults/prescaler_node.patch).
     - counter bench, counter_top_frequency
     - 35, 34 and 36 count errors at tt, ss and ff, against 0, with
       count_margin at −160, −242 and −113 ps
   * - fault_proportional_sign
     - The proportional term is subtracted from the integrator output
       (tests/faults/proportional_sign.patch).
     - logic bench, logic_bench_failures
     - 10 failed checks, against 0
   * - fault_flow_derate
     - The flow script copies the SDC without the 5% derate
       (tests/faults/flow_derate.patch).
     - flow bench, flow_derate
     - 0% measured on the floorplan, against at least 5%, and the block is
       not placed or routed (77 CPU-s)

With the coarse MSB fault the fit still holds, with a largest error of 2.4%
at tt, 2.6% at ss and 2.3% at ff at the held-out settings (run C), and the
retarget walk, which predicts each coarse step from the fitted weights,
overshoots the higher target. The same slip on all five cells stops the fit on a non-positive MSB
weight (−4.29 ps at tt and −4.15 ps at ff, runs of commit af65ba0 before
the ring-cycle count, not rerun), which stops the bench rather than missing
a row, so the planted fault is the single cell on node 0.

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
     - Retarget walk from the slow side, trim two codes slower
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
     - Hold of 384 cycles, then the held integrator walks in steps of a
       quarter of the proportional term at the bound, every 8 or 16 cycles,
       loss after 2048 cycles, coarse code back on a loss
     - 6.4, 6.5, 7.4, 8
   * - R16
     - With staggered codes a droop's recovery carries again from a fine
       code beside its rail
     - No carry for 2 µs after a short pin; the carry to the middle half
       of the bank comes with the next issue (droop_losses pending)
     - 6.4, 8
   * - R17
     - The second loop's devices and CPU time on a run near its budget
     - Shadow register instead of a second counter, shorter tone window,
       wire estimate on counter A's kit stack nodes so that every corner's
       loop run uses the 3.3 ps step, registers of the transistor run
       preset directly, block measurements shared within a run; run C took
       136.2 CPU-minutes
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
     - 3.2 fF of fixed load per node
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
     - No carry for 2 µs after a short pin (droop_losses still pending at
       ff)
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
       in the walk by SPAN and a quarter
     - 6.4, 6.5
   * - 39
     - Floating p-stack node of a kit next-state cell in counter A, the
       second cause of the fast-corner loop stall
     - Wire estimate on the eight unextracted stack nodes of those cells,
       every corner's loop run at 3.3 ps
     - 11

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
