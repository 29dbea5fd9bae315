# Adaptive Ring Clock Generator

A frequency-locked ring clock for the network-on-chip fabric of a packet-switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. A five-stage inverter ring with switched-capacitor banks runs on the unregulated fabric supply, so a supply droop lengthens the clock period within the cycle in which it arrives. A slow digital loop, clocked by a 250 MHz reference, holds the programmed average frequency (1.5 to 3.0 GHz in 3.906 MHz steps) and never fights a droop, because its bandwidth is near 1 MHz. A tapered spine distributes the clock to 16 leaves of 20 fF each.

The design is pre-layout. Every analog block is a hand-written SPICE subcircuit of kit devices, and the loop logic is SystemVerilog that runs inside ngspice through d_cosim.

## 1. Block Diagram

```
 ref_in ──[refrx]── clk_ref ─────────────┬───────────────────────┐
                                         │                       │
        ┌──────────[ring]── osc ──[spine]── leaf[15:0]           │
        │  coarse[7:0]     │                                     │
        │  fine[30:0]      └─[prescaler ÷4]── div4 ──[graycnt]── gray[2:0]
        │                                                        │
        └── 39 × INVx1 ◄── [clockgen_ctrl] ◄── count_gray ◄──[sync2]─┘
```

The blocks are listed in the table below.

| Block | File | Content |
|---|---|---|
| refrx | analog/refrx.sp | Two-inverter squarer of the reference |
| ring | analog/ring.sp | Five 8/10-fin inverters, fixed node load, tap buffer |
| cap_coarse | analog/cap_coarse.sp | Coarse bit, capacitor to a bottom-plate switch of 2^k fins |
| cap_fine | analog/cap_fine.sp | Unary fine unit, 31 of them on ring node 0 |
| prescaler | analog/prescaler.sp | Two TSPC toggle stages |
| graycnt | analog/graycnt.sp | Three TSPC flops with Gray next-state logic from kit cells |
| sync2 | analog/sync2.sp | Two static master-slave flops per count bit |
| spine | analog/spine.sp | Three-stage taper, four level-1 and sixteen leaf drivers |
| clockgen | analog/clockgen.sp | Top level, with one kit INVx1 from each code bit to its bank gates |
| clockgen_ctrl | rtl/clockgen_ctrl.sv | Count difference, phase accumulator, PI filter with IIR, sigma-delta, carry, lock detector, registers |

## 2. Results

All figures below come from the schematic (kit devices, ideal capacitors with cap_scale, wire_ff of wire on every local net), made by `signoff run signoff/clockgen.toml` on this version, one run per bench and corner. The loop figures name their run. Rows of the specification that are not built yet are listed in section 6.

| Row | Limit | tt 0.70 V 25 °C | ss 0.665 V 105 °C | ff 0.735 V 0 °C | Run |
|---|---|---|---|---|---|
| Ring frequency, all switches open | ≥ 3.0 GHz | 5.28 | 3.54 | 7.58 | ring bench |
| Ring frequency, all switches closed | ≤ 1.5 GHz | 0.743 | 0.462 | 1.168 | ring bench |
| Fine span over the adjacent coarse step, worst code | ≥ 1.5 steps | 2.07 | 2.13 | 2.10 | ring bench, 512 settings |
| Leaf period stretch, 35 mV droop with 1 ns fall | ≥ 3% (goal 4%) | 9.33% | 9.82% | 8.09% | droop bench |
| Hold-window cycles with the lock flag low | 0 | 0 | 0 | 0 | loop bench, run 1: settling on a behavioural ring fitted at the corner |
| Count errors, last ten reference cycles | 0 | 0 | 0 | 0 | loop bench, run 2: whole transistor deck started in lock |
| Corrections of the wrong sign, last ten cycles | 0 | 0 | 0 | 0 | loop bench, run 2 |
| Bank gates differing from the logic's code, last ten cycles | (project) | 0 | 0 | 0 | loop bench, run 2 |
| Whole transistor deck: hold-window cycles unlocked, count errors, wrong signs | 0, 0, 0 | 0, 0, 0 | not run | not run | make loop-whole, locked at reference cycle 73, 57 minutes of CPU |
| Prescaler and counter errors at the ring's top frequency | 0 (project) | 0 at 5.28 GHz | 0 at 3.54 GHz | 0 at 7.58 GHz | counter bench |
| Shortest leaf period across a coarse carry | ≥ −0.5% (project) | −5.26% | +0.35% | −2.59% | carry bench, not met |

The ring reaches 3.0 GHz at coarse code 31 (tt), 6 (ss) and 71 (ff) with fine code 16. The fine gain measured by the loop bench at 3.0 GHz is 0.0032 (tt), 0.0051 (ss) and 0.0020 (ff) prescaled edges per reference cycle per fine code. Each ring bench run takes about 37 minutes of CPU, and each loop bench run about 10 minutes.

The tuning curves of the ring bench are plotted in doc/tuning.png. The lock transient in doc/lock_transient.png is the whole transistor deck at typical (make loop-whole): the loop starts from coarse 31 and fine 13, six codes above its lock point, with half a prescaled cycle of phase error, and the lock flag rises at reference cycle 73 and stays high through the 100-cycle hold.

## 3. Use

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45 with d_cosim and the ASAP7 OSDI model, Icarus Verilog 13, and Python 3 with NumPy, Matplotlib and pytest (Debian packages python3-numpy, python3-matplotlib and python3-pytest). Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job runs the closed loop at the typical corner and plots its lock transient into build/lock_transient.png:

```
make loop
```

The tests of the measurement code and the logic testbench run with:

```
make test
```

`make signoff` prints signoff/pending and runs `signoff run signoff/clockgen.toml` whole, which is what CI does after `make test`. `make loop-whole` runs the whole transistor deck from preset codes through lock and the hold window, which takes about an hour and is left out of CI.

## 4. Design

The ring inverters use 8 n-fins and 10 p-fins. Without a fixed load they ran near 7.8 GHz with every switch open, so each node carries 3.2 fF of fixed capacitance (0.5 fF on node 0, which also holds the open fine units and the tap buffer). Every node holds one coarse cell per bit. Bit k has a switch of 2^k fins at the bottom plate and a capacitor solved from C²/(C+Cx) = 2^k × 0.2 fF, where Cx is the design bottom-plate wire (0.15 fF) plus the switch drain (0.0113 fF per fin, measured on the kit). The fine unit is solved the same way for a span of 2.5 coarse steps over 31 units on node 0. Every ideal capacitor scales with cap_scale, and every local net carries wire_ff of wire.

The loop is a count-based frequency loop. Each reference cycle the logic takes the modulo-8 difference of two synchronised Gray samples and accumulates p = p + 256c − T in 1/256 prescaled cycles. A proportional path through a first-order IIR (pole near 5 MHz) and an integrator drive a fine code with five fractional bits, and a first-order sigma-delta modulator toggles between adjacent fine codes. The fine code carries into the coarse code after 16 cycles at either end. The gains are register values of a 6-bit mantissa and a shift. In this version the loop starts from preset codes and gains written to its registers, and the start-up sequencer, band search and trim are not built yet.

The registers of clockgen_ctrl are listed below.

| Addr | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | TARGET | [9:0] | 768 | RW, writes outside 384 to 768 are refused |
| 1 | PRESET | [7:0] coarse, [12:8] fine | 128, 16 | RW, a write restarts the loop from these codes |
| 2 | KP | [5:0] mantissa, [11:8] shift | 40, 6 | RW |
| 3 | KI | [5:0] mantissa, [11:8] shift | 51, 14 | RW |
| 4 | SPAN | [4:0] | 12 | RW, fine codes per coarse step |
| 5 | STATUS | [0] locked, [1] cal_fail, [15:8] loss count | 0 | RO |
| 6 | CODES | [7:0] coarse, [12:8] fine | | RO |

## 5. Verification

Every bench is a Python command run by signoff at each corner. It writes plain ngspice decks into its run folder, runs them one at a time, and measures the waveforms with bench/waves.py. The benches are listed below.

| Bench | Figures | Content |
|---|---|---|
| ring | fmax_ghz, fmin_ghz, fine_span_steps, cpu_s | Ring loaded by the prescaler and the spine input stages, all 256 coarse codes at fine 0 and 31, stepped inside six transients |
| counter | count_errors | Ring at its highest code driving prescaler and Gray counter, every Gray step and every divide-by-4 checked (project row) |
| droop | stretch_pct | Ring, spine, 16 leaves and prescaler at 3.0 GHz with codes found by a secant search, 35 mV droop with a 1 ns fall |
| carry | shortest_pct | Ring, spine and leaves with the coarse code stepped 63 to 64 and 127 to 128 through the kit inverters, shortest leaf period against the settled one (project row) |
| loop | unlocked_cycles, count_errors, wrong_sign, code_errors | Two runs: a settling run on a behavioural ring fitted at the corner, then the whole transistor deck started in lock for 16 reference cycles |
| loop_whole | the same | Whole transistor deck from presets through lock and a 100-cycle hold (make loop-whole, outside CI) |

The whole transistor deck holds about 410 devices and costs about 5 s of CPU per simulated nanosecond at its 3.3 ps step, so a run from presets through lock and the hold window (700 ns) takes about an hour. The specification lets two runs stand in for such a run, so the loop bench at every corner prints its lock figures from the behavioural settling run and its count and sign figures from the transistor run, and says which run each figure came from.

The review findings and the cases of the second review are kept in doc/design_review.rst, and the design failures met so far in doc/failures.rst.

## 6. Open Items

Everything of the specification that is not built or not met yet stands in signoff/pending with its reason: the real-number model and its rows, the sequencer, band search and trim, the spine duty, jitter and power benches, the logic bench, the reset test and the OpenROAD flow, the planted faults, the wire study and the corner crossings.
