# Adaptive Ring Clock Generator

A frequency-locked ring clock for the network-on-chip fabric of a packet-switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. A five-stage inverter ring with switched-capacitor banks runs on the unregulated fabric supply, so a supply droop lengthens the clock period within the cycle in which it arrives. A slow digital loop, clocked by a 250 MHz reference, holds the programmed average frequency (1.5 to 3.0 GHz in 3.906 MHz steps) and never fights a droop, because its bandwidth is near 1 MHz. After reset the loop searches the ring's band, trims its own gain and locks by itself. A tapered spine distributes the clock to 16 leaves of 20 fF each.

The design is pre-layout. Every analog block is a hand-written SPICE subcircuit of kit devices. The loop logic is SystemVerilog, which runs inside ngspice through d_cosim in the transistor loop, and against a real-number SystemVerilog model of the analog blocks for start-up, calibration and long runs.

## 1. Block Diagram

```
 ref_in ──[refrx]── clk_ref ─────────────┬───────────────────────┐
                                         │                       │
        ┌──────────[ring]── osc ──[spine]── leaf[15:0]           │
        │  coarse[39:0]    │                                     │
        │  fine[30:0]      └─[prescaler ÷4]── div4 ──[graycnt]── gray[2:0]
        │                                                        │
        └── bankdrv, 31 × INVx1 ◄── [clockgen_ctrl] ◄── count_gray ◄──[sync2]─┘
```

The blocks are listed in the table below.

| Block | File | Content |
|---|---|---|
| refrx | analog/refrx.sp | Two-inverter squarer of the reference |
| ring | analog/ring.sp | Five 8/10-fin inverters, fixed node load, an 8-bit coarse bank on every node (bits 4 to 7 closing only while their node is low), 31 fine units on node 0, tap buffer |
| cap_coarse | analog/cap_coarse.sp | Coarse bit, capacitor to a bottom-plate switch of 2^k fins |
| coarse_low | analog/coarse_low.sp | Coarse bits 4 to 7, a cap_coarse whose switch gate rises only through a device held by the ring node |
| cap_fine | analog/cap_fine.sp | Unary fine unit, 31 of them on ring node 0 |
| bankdrv | analog/bankdrv.sp | Drivers of one node's coarse bank, every bit closing at once and opening late |
| prescaler | analog/prescaler.sp | Two TSPC toggle stages, j outputs on three fins (note 67) |
| graycnt | analog/graycnt.sp | Three TSPC flops with Gray next-state logic from kit cells |
| sync2 | analog/sync2.sp | Two static master-slave flops per count bit |
| spine | analog/spine.sp | Three-stage taper, four level-1 and sixteen leaf drivers |
| clockgen | analog/clockgen.sp | Top level, with one bankdrv block on each node's code and one kit INVx1 on each fine unit |
| clockgen_ctrl | rtl/clockgen_ctrl.sv | Sequencer, band search on the coarse code C, trim, phase accumulator, PI filter with IIR, sigma-delta, re-centring carry, node codes from C, lock detector, registers |
| model | model/*.sv | Real-number model of every analog block, fitted at each corner by model/fit.py |

## 2. Results

The figures below come from the whole sign-off run of commit edee234, `.ci/run` on a clean clone with an empty HOME on an eight-core host (25 December; SIGNOFF PASS, rc 0 after 2535 s; spec 54 of 54 items in 1796 s; faults 4 of 4 in 703 s). Against the run of commit 060dd9d before it, the tap buffer and the spine are larger (doc/failures.rst note 76), which moves every row whose bench runs them, and the spine bench adds the rows of a chip at three sigma; the logic and the flow are unchanged, and the flow rows read the figures of that run. The table is printed by `bench/study.py results` from that run's values.csv, one row for each limit of signoff/clockgen.toml and its locked limits, at the typical (0.70 V, 25 °C), slow (0.665 V, 105 °C) and fast (0.735 V, 0 °C) corners; the flow, logic and reset rows run once and stand in the tt column. The source of each row is the schematic (kit devices, ideal capacitors with cap_scale, wire_ff of wire on every local net), the real-number model fitted at the corner to block measurements of the schematic made by the same bench run, the logic, or the stock OpenROAD flow. doc/datasheet.rst section 8 gives the same figures with each row's margin, its source and the wire study's figure.

| Row | Limit | tt | ss | ff | Worst |
|---|---|---|---|---|---|
| counter_top_frequency | ≤ 0 samples | 0 | 0 | 0 | met |
| counter_coverage | ≥ 64 edges | 95 | 94 | 94 | met |
| counter_phase_coverage | ≤ 0 bins | 0 | 0 | 0 | met |
| count_margin | ≥ 10 ps | 32.02 | 44.58 | 20.59 | met |
| carry_period | ≥ -0.5 % | -0.1004 | -0.01837 | -0.07553 | met |
| leaf_duty_systematic_low | ≥ 49 % | 50.16 | 49.81 | 50.34 | met |
| leaf_duty_systematic_high | ≤ 51 % | 50.16 | 49.81 | 50.34 | met |
| leaf_duty_3sigma_low | ≥ 47 % | 48.1 | 47.35 | 48.56 | met |
| leaf_duty_3sigma_high | ≤ 53 % | 52.24 | 52.37 | 52.1 | met |
| leaf_duty_3sigma_low_slow_cold | ≥ 47 % |  | 47.54 |  | met |
| leaf_duty_3sigma_high_slow_cold | ≤ 53 % |  | 52.65 |  | met |
| fine_span_all_node | ≥ 1.5 all-node steps | 1.717 | 1.664 | 1.638 | met |
| ring_sum_law | ≤ 0.2 % | 0.07737 | 0.113 | 0.1002 | met |
| fine_span_floor | ≥ 1.5 steps of C | 5.671 | 5.691 | 5.48 | met |
| ring_fmax_count | ≤ 7.75 GHz | 5.575 | 3.981 | 7.391 | met |
| model_fit_error | ≤ 1 % | 0.0953 | 0.3418 | 0.0447 | met |
| droop_overshoot | ≤ 1 % | 0.8551 | 0.8274 | 0.8022 | met |
| droop_losses | ≤ 0 events | 0 | 0 | 0 | met |
| retarget_overshoot | ≤ 1 % | 0.247 | 0.1458 | 0.1892 | met |
| supply_step_unlocked_cycles | ≤ 0 cycles | 0 | 0 | 0 | met |
| supply_step_relock | ≤ 10 us | 0 | 0 | 0 | met |
| supply_step_overshoot | ≤ 1 % | 0.6202 | 0.4666 | 0.3934 | met |
| lock_time_goal | ≤ 10 us | 7.432 | 7.432 | 7.432 | met |
| bandwidth_low_goal | ≥ 0.6 MHz | 0.9574 | 0.9418 | 0.7981 | met |
| bandwidth_high_goal | ≤ 1.6 MHz | 1.189 | 1.167 | 1.112 | met |
| bandwidth_split | ≤ 10 % | 1.321 | 1.456 | 0.6804 | met |
| lock_fine_code_error | ≤ 2 codes | 0.1045 | 0.05867 | 0.1924 | met |
| step_agreement_goal | ≤ 10 % | 0.7953 | 3.426 | 0.8331 | met |
| droop_trim_lock | ≤ 25 us | 9.288 |  |  | met |
| flow_coarse_skew | ≤ 170 ps | 62.85 |  |  | met |
| ring_fmax | ≥ 3 GHz | 5.575 | 3.981 | 7.391 | met |
| ring_fmin | ≤ 1.5 GHz | 0.7478 | 0.469 | 1.158 | met |
| fine_span | ≥ 1.5 coarse steps | 7.695 | 7.477 | 7.304 | met |
| lock_frequency_error | ≤ 0.1 % | 0.0009223 | 0.0005309 | 0.0006647 | met |
| lock_time | ≤ 25 us | 7.432 | 7.432 | 7.432 | met |
| bandwidth_low | ≥ 0.5 MHz | 0.9574 | 0.9418 | 0.7981 | met |
| bandwidth_high | ≤ 2 MHz | 1.189 | 1.167 | 1.112 | met |
| transistor_lock_typical | ≤ 0 cycles | 0 |  |  | met |
| transistor_lock | ≤ 0 cycles | 0 | 0 | 0 | met |
| lock_count | ≤ 0 cycles | 0 | 0 | 0 | met |
| lock_correction_sign | ≤ 0 cycles | 0 | 0 | 0 | met |
| model_agreement | ≤ 20 % | 0.7953 | 3.426 | 0.8331 | met |
| droop_stretch | ≥ 3 % | 9.332 | 9.832 | 8.004 | met |
| droop_stretch_goal | ≥ 4 % | 9.332 | 9.832 | 8.004 | met (stretch) |
| duty_low | ≥ 47 % | 48.34 | 47.67 | 48.82 | met |
| duty_high | ≤ 53 % | 51.09 | 51.14 | 51.13 | met |
| period_jitter | ≤ 1.2 ps | 0.3309 |  |  | met |
| accumulated_jitter | ≤ 2.5 ps | 1.421 |  |  | met (stretch) |
| power | ≤ 3 mW | 0.7375 |  |  | met |
| logic_bench_failures | ≤ 0 checks | 0 |  |  | met |
| logic_bench_scenarios | ≥ 6 scenarios | 23 |  |  | met |
| reset_unknown_outputs | ≤ 0 outputs | 0 |  |  | met |
| flow_route_violations | ≤ 0 violations | 0 |  |  | met |
| flow_setup_slack | ≥ 0 ns | 0.4537 |  |  | met |
| flow_hold_slack | ≥ 0 ns | 0.01861 |  |  | met |
| flow_derate | ≥ 5 % | 5 |  |  | met |

The fine span is judged in steps of C, the step the logic takes, against the largest step of C over the whole code (7.69, 7.48 and 7.30 steps at tt, ss and ff), and fine_span_floor bounds it at every boundary that the ring bench did not run node by node (doc/failures.rst note 58). Read in all-node steps, every node one code up, the same bank spans 1.72, 1.66 and 1.64 steps. Across the staggered and single-node settings the period follows the sum of the node codes within 0.11% at worst, the law that the model and the logic rest on. The top frequency, 7.39 GHz at ff, stays under the 7.75 GHz that the count's 31 edges a reference cycle can read (project row ring_fmax_count, note 68).

The shortest leaf period across a carry of C reads −0.100%, −0.018% and −0.076% at tt, ss and ff, with bits 4 to 7 closing only while their node is low (section 4, doc/failures.rst notes 60 to 62). The step comparison of the loop bench reads 0.80%, 3.43% and 0.83% against 20% and the goal of 10%, with the ring of the refit measured through the bank drivers (notes 55 to 57) and 14 compared cycles (note 65). The logic meets its setup time at the flow's slow library corner with 0.454 ns of slack and its hold time with 0.019 ns.

The loop bench measures the transistor ring through the five bank drivers at three fine codes on the model's lock coarse code and refits the model's offset t0 and fine gain kf through the outer two (design review R18). The model's lock fine code lies 0.105, 0.0587 and 0.192 codes from the transistor ring's at tt, ss and ff.

The model bench's droops at every target and 16 starts over the phase sweep (`make droop-study`, outside CI) read no loss or carry in 4,608 droops at the three corners on the logic of this version (model, parameters of single model bench runs, note 69).

The wire study (doc/margins.rst, `make wire-study`) ran the ring, counter, droop, carry, spine, model and loop benches at every corner and the jitter and power benches at tt with wire_ff = 0.30 fF: the model and loop benches, which run the logic, on commit f5ecd8e, and the others on commit 5aec9d5, whose blocks and benches were this version's but for the tap buffer and spine of doc/failures.rst note 76, which the study has not run. With the wires doubled every row is met but fine_span_all_node, which reads 0.358 all-node steps at ss and by design holds only at the corners' own wires (the span reads 1.66 steps of C there); it stands in signoff/pending as wires_doubled. The supply-step rows that the study of commit 0310cce missed are met on the supply walk of design review R19 and R20 (doc/failures.rst note 73): supply_step_overshoot reads 0.320%, 0.380% and 0.544% at tt, ss and ff with the wires doubled, and lock held after every step. Model runs outside the benches at 11 targets from 384 to 768 find two misses between the bench's targets with the wires doubled and a loss of lock during slow +35 mV ramps at the corners' own wires; they stand in signoff/pending as supply_step_all_targets. The ring reaches 3.445 GHz at code 0 at ss and the count reads no error at any corner with doubled wires.

The tuning curves of the first ring bench are plotted in doc/tuning.png. doc/cold_start.png shows a cold start of the model at 3.0 GHz and typical (make cold-start-plot): the search, the two fine-code settings of the trim, and lock. doc/lock_transient.png is the whole transistor deck at typical (make loop-whole, outside CI, on commit d8ae461, before the ring-cycle count and the staggered code, not rerun since): it starts from the model's lock code 31 with fine code 21 and the gains that the model's trim set, with half a prescaled cycle of phase error, locks at reference cycle 73 and holds the 100-cycle window with no unlocked cycle, no count error, no wrong sign and no code error, in 3167 s of CPU. The three plots were made on designs before the staggered code.

## 3. Use

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45 with d_cosim and the ASAP7 OSDI model, Icarus Verilog 13, Yosys with read_slang, the stock OpenROAD flow scripts with their ASAP7 platform in `$FLOW_HOME`, and Python 3 with NumPy, Matplotlib and pytest (Debian packages python3-numpy, python3-matplotlib and python3-pytest). doc/datasheet.rst is the datasheet of the IP, the document to read first. Only `SIGNOFF PASS` on the last line of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job runs the loop bench at the typical corner (block measurements, fit, the model's cold start, the refit at the transistor ring's lock code, the settling runs and the transistor step run) and plots the model's acquisition into build/lock_transient.png:

```
make loop
```

The tests of the measurement code and the logic testbench run with:

```
make test
```

`make signoff` prints signoff/pending and runs `signoff run signoff/clockgen.toml` whole, which is what CI does after `make test`. The CI run of commit 0803a26 on a two-core host failed the jitter bench with 'Unknown model', because noise decks started two at a time rewrote .spiceinit in place. bench/sim.py now writes that file once per folder, through a rename (doc/failures.rst note 36). `make loop-whole` runs the whole transistor deck from preset codes through lock and the hold window, which takes about an hour and is left out of CI. `make flow` runs the flow bench alone: the logic through the stock OpenROAD flow by flow/flow.sh on four threads, about half an hour (29 minutes and 69 to 72 CPU-minutes in the flow bench runs of doc/failures.rst note 74).

## 4. Design

The ring inverters use 8 n-fins and 10 p-fins. Nodes 1 to 4 each carry the gates of a 29-fin n device and a 29-fin p device as fixed load, and node 0, which holds the open fine units and the tap buffer, none. Gate charge grows at the fast corner and shrinks at the slow one, while the banks and wires follow the capacitor spread the other way, so the top frequency keeps 3.45 GHz at ss with the wires doubled and stays at 7.47 GHz at ff, under the 31 edges a reference cycle that the count can read (Design Failures and Their Fixes, note 68). Each node has its own 8-bit coarse bank, one cell per bit. Bit k has a switch of 2^k fins at the bottom plate and a capacitor solved from C²/(C+Cx) = 2^k × 0.2 fF, where Cx is the design bottom-plate wire (0.15 fF) plus the switch drain (0.0113 fF per fin). The fine unit is solved the same way for a span of 2.0 all-node coarse steps (every node one code up, five steps of C) over the 31 units on node 0. Every ideal capacitor scales with cap_scale, and every local net carries wire_ff of wire.

The coarse codes reach their bank gates through analog/bankdrv.sp, one block for each ring node. Each bit's first stage pulls up hard and pulls down through two stacked fins into a 55 fF delay capacitor, so a switch opens only after every closing bit has settled. An open cell's bottom plate follows its node up through the capacitor, so a large switch that closed while its node was high would drain that charge out of the node and bring the next edge early, and on one node alone that kick reached −1.7% of a period (close kick, doc/failures.rst notes 50 and 60). Bits 4 to 7 are therefore coarse_low cells, whose switch gate is charged from the driver's output through a PMOS gated by the ring node and pulled down at once through an NMOS, so the switch closes while its node is low and the plate sits near ground, and opens in the order the drivers give. The PMOS adds its channel to the node only while the cell is closed, and the cell's capacitor is made smaller by as much (note 62). Bits 0 to 3 close within about 140 ps of the code edge at tt, bits 4 to 7 within 240 to 460 ps including the wait for a low node, and the opens start about 1.1 ns after the edge at tt and 1.7 ns at ss, later than a close that waits half a ring period on the slowest codes in use (schematic, carry bench figures close_ps, open_ps and margin_ps, single runs on commit c1d31fc). A carry then passes only through larger codes and can only lengthen a period. The fine units move one at a time and keep one kit INVx1 each.

The spine is a three-stage taper, four level-1 drivers and sixteen leaf drivers, five inversions from the ring tap to every leaf. An offset in the tap buffer or the taper moves the duty of every leaf of a chip, so these stages carry more fins than their fanout needs: the tap buffer is six n-fins and six p-fins, the first taper stage four and eight and the second six and fourteen, all as one-fin instances. The skew of the second stage balances the rise and fall delays of the path, so the leaves run at 49.81% to 50.34% duty with no mismatch at the three corners (schematic, droop bench single runs on commit 596ef19). The level-1 and leaf drivers have 24 n-fins and 30 p-fins, each device three 8/10-fin instances, and the leaf drivers work at about fanout 7 into 20 fF. The ring stages' own offsets now set most of the spread common to a chip (doc/failures.rst note 76).

The loop is a count-based frequency loop on a ring-cycle count. The prescaler is a Johnson divide-by-4 of two TSPC flops on osc, whose state j steps once per ring cycle in Gray order (00, 01, 11, 10), with div4 = j1. A 3-bit TSPC Gray counter A counts the rises of div4, and a shadow register B of three TSPC flops loads A on the falls of div4, so its offset from A is fixed by construction (design review R14). A static two-flop synchroniser samples all eight bits on clk_ref. The logic decodes the ring-cycle index modulo 32 from j, reading B in the two ring cycles after A moved and A otherwise, so that the counter it reads moved at least two ring cycles before the sample, and counts any disagreement of A and B in the states where both are settled (STATUS[7:2]). Each reference cycle it takes the modulo-32 difference c and accumulates p = p + 64c − T in 1/64 ring cycles, the unit of the prescaled count before, so the count's quantum is 64 units. A proportional path through a first-order IIR (pole near 5 MHz) and an integrator drive a fine code with five fractional bits, and a first-order sigma-delta modulator toggles between adjacent fine codes. The gains are a 6-bit mantissa and a shift each, set by the trim to Kp·G = 0.015 prescaled edges per reference cycle per prescaled cycle of phase, with the integral zero at 0.2 MHz. p takes values on a lattice of gcd(64, T), so in lock the phase the loop holds is swept in a triangle of one lattice step, one unit every 16 cycles, which removes the dead zone at the targets that are multiples of 64 with a frequency swing of 0.008% at T = 768. The triangle lasts 2048 cycles (0.12 MHz), below the loop's tone band, because a 1024-cycle triangle split the bandwidth runs at ff and T = 384 with doubled wires by 22.7% (Design Failures and Their Fixes, note 69).

The logic steps one coarse code C from 0 to 1275. Ring node i (i = 0 to 4) runs on the 8-bit code floor((C + i)/5), from flops that load on the same edge as C, so the five codes sum to C, a step of C moves one node by one code, and a major carry (127 to 128) happens on one node at a time (architecture section 10.3). C = 640, every node on 128, is the start code. The integrator alone requests a carry, after 16 cycles at 0 or 31 codes, and only while pf pushes it into that rail by more than 16 units (a quarter ring cycle), so an integrator that rests on a rail with the ring at balance does not carry away from a lock at the end of the bank. In lock, outside a supply walk, pf must pass 80 units (a count step and a quarter): where T is a multiple of 64 the count moves p only by whole ring cycles, and between count edges the phase sweep takes pf to about 40 units in a lock that rides a few fine codes inside a rail (Design Failures and Their Fixes, note 64). A carry moves C by n steps, the number of steps whose span in fine codes, n·SPAN/4, comes nearest to 15 codes (a tie goes to the larger n, and n lies between 1 and 60). The logic finds n by repeated addition, one step a cycle, after every change of SPAN, and takes no carry until it is found. A carry moves the integrator by n·SPAN quarter codes at once and C one cycle later, when the moved integrator reaches the fine code, so an integrator on its rail comes back to the middle half of the bank (design review R16). The fine code's fall on a carry up therefore reaches the bank on the edge on which C rises, and ctrl_tb scenario 29 checks that edge. Holding that fall for one reference cycle (design review R21) waits for the carry bench to step the fine code with C. A carry near an end of C stops there, and a request down at C = 0 or up at C = 1275 is refused (carry_fail) and counts as a loss of lock.

While locked, p saturates at ±T/2, so the cycles that a droop stretches are forgiven and the proportional term after a droop stays under 0.75% of frequency. While p sits at its bound no carry is taken and the integrator holds for 512 cycles. That covers a 1 µs droop and the time p then takes to come off its bound, up to about 240 cycles at ff and T = 384 from a lock three fine codes inside the fast rail, where the ring at that rail gains a count edge only slowly (note 64). After a pin that ends within the hold and that p reached from within half its bound, as after a droop from lock, no carry goes until pf has come back within ±16 units and the integrator has then left its rails, so an integrator that the droop's recovery took onto a rail comes back from it first (design review R16). A walk that ends near balance leaves p touching its bound from inside now and then, and such a touch does not start the wait: it held a carry for 8 µs with the ring 0.18% fast after a 10 µs supply ramp at T = 384 (model, typical, doubled wires; note 73). With the fine code clipped at its end, p comes back only as fast as the ring runs there, in about 500 cycles at ff and T = 384 from fine code 3. The wait lasts at most 2048 cycles (8 µs), counted while p is off its bound, so a balance truly past the rail still carries. A pin inside the wait does not start it again, and a walk, a loss, an unlocked loop or a restart ends it. A hold that lasts longer is a persistent supply move (design review R15). p stays bounded, and the held integrator walks toward the bound's side in steps of a quarter of the proportional term at the bound, about 0.18% of frequency at every corner and target, because the trim scales Kp with 1/G. The walk's clock ticks every 8 cycles. At each tick a step is taken if p was on its bound, or pf within 6 units of it (not in the cycle after p was on it), in any cycle of the 8, unless the ring count of those 8 cycles shows the ring past the target on the side away from the bound: more than T/8 ring cycles with p on its low bound, fewer with p on its high one (design review R19). A walk that looked at p in the tick's own cycle alone stalled 1.6% slow on a count pattern of period 8, whose bound cycles all fell between its samples; ctrl_tb scenario 34 runs such a pattern from every phase of the walk clock. A step that would take the bank past its rail puts the integrator on its rail, and the carry follows in the next cycle. A carry in the walk moves C by one step, one node's code, and the integrator by that step's SPAN quarter codes and a quarter of a step of C more, which keeps the ring on the bound's side despite the bank's DNL and lands it a code inside its rails, so no carry back follows (Design Failures and Their Fixes, notes 38 and 73). The walk ends when p has been off its bound for 32 cycles. 2048 cycles at the bound count as a loss of lock, and the coarse code keeps what the walk reached, so acquisition starts from there (design review R20).

The sequencer runs the steps below after reset. The cycle counts are those of the logic of commit 2ad2684 in the model at typical (model/model_run.sv at T = 384 and 768 on that commit's model/params_typical.txt). Its cold start took 1857 reference cycles, 7.43 µs, at every target run on it: the logic bench's cold starts at T = 384, 403, 480, 576 and 768 (rtl bench on the tree of commit 2ad2684), and model runs at T = 384, 403, 480, 576, 672 and 768 on the typical parameter file and on the typical-like and fast-like files of tests/cases. Run C of section 2 was made on the logic before the staggered code. Commit 9fee154 changed the carry rules to those given above, and the model bench on its tree (single-bench runs at tt, ss and ff) reads a cold start of 7.432 µs at every corner.

| Step | Action | Reference cycles |
|---|---|---|
| Wait | C = 640 (every node on 128), fine 16, the target word latched at the end | 16 |
| Band search | Redundant two-sided search on C from 640 in ten trials, with steps of 360, 200, 110, 60, 35, 20, 10, 5 and 2 and a last step of 1, and windows of 3, 10, 14, 21, 43, 75, 75, 300, 300 and 300 cycles, each after five settling cycles. The last trial keeps its code when its count of ring edges is within one edge of the target. SPAN comes from the eighth and ninth trials, five steps of C apart | about 1190 |
| Trim | Four sub-counts of 28 cycles at fine 0, eight at fine 31, four more at fine 0; repeated when two sub-counts of a setting or the two fine-0 halves differ by more than two ring edges; then G, KP, KI, SPAN and the starting fine code by a sequential divider | about 585 |
| Acquire and lock | Loop closed from the trimmed start, lock after the filtered phase error has stayed within ±512 for 64 cycles with p off its bound | about 65 |

A TARGET write in lock starts a retarget from the current C. The fine code goes to 31, a first trial five steps of C slower measures the step size, and C then walks toward the new target five steps (one code on every node) per trial of 64 cycles from the slow side, never taking a move predicted to run above the higher of the two targets. A five-step move that carries some node into bit 3 or above is predicted at six times the last rise, and where no five-step move fits the walk takes single steps of C, so a carry on every node at once cannot run the ring past the target (note 66). The trim runs 2n steps of C slower than the final code, n being the carry size, but 10 steps at least and 20 at most, and the loop acquires from the final code. A write during calibration is held and starts a new calibration when the current one ends. A loss of lock restarts the acquisition from the current codes, and two losses within 100 µs restart the whole sequence. Calibration fails only when a repeated calibration fails again (the search at C = 0 or 1275 with the target outside the fine span, a zero gain, or a fine span under one step of C, a SPAN above 124), and then cal_fail is set and the loop is left open at the last code.

The registers of clockgen_ctrl are listed below.

| Addr | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | TARGET | [9:0] | 768 | RW. Writes outside 384 to 768 are refused. An accepted write in lock starts a retarget, is held during a calibration, and starts a new calibration in cal_fail |
| 1 | PRESET | [10:0] C, [15:11] fine | 640, 16 | RW. A write restarts the acquisition from these codes with the current KP, KI and SPAN. A C above 1275 is stored as 1275 |
| 2 | KP | [5:0] mantissa, [11:8] shift | 40, 6 | RW, written by the trim |
| 3 | KI | [5:0] mantissa, [11:8] shift | 51, 14 | RW, written by the trim |
| 4 | SPAN | [6:0] | 12 | RW, quarter fine codes per step of C, written by the cold-start trim. A write of 0 is taken as 1 |
| 5 | STATUS | [0] locked, [1] cal_fail, [7:2] A/B count disagreements (to 63), [15:8] loss count | 0 | RO |
| 6 | CODES | [10:0] C, [15:11] fine | 640, 16 | RO |
| 7 | STATE | [3:0] sequencer state, [4] target change held | 0 | RO |
| 8 | GAIN | [15:0] fine-0 count minus fine-31 count of ring edges over 224 cycles | 0 | RO |

The sequencer states are 0 WAIT, 1 SEARCH, 2 TRIM, 3 ACQUIRE, 4 LOCKED, 5 RETARGET and 6 CAL_FAIL.

## 5. Model

Each analog block has a real-number SystemVerilog module in model/. The ring period is T = (t0 + Σ_i Σ_k w_k·bit(i,k)/5 + kf·n_fine)·(1 + ks·(vnom − vdd)/vnom), where bit(i,k) is bit k of node i's code and w_k the weight of bit k switched on all five nodes, so each node's bank counts as a fifth of an all-node bank. It is evaluated every half period from the bank codes and the supply. The parameter file keeps its keys. The prescaler, counter, shadow register, synchroniser, receiver and spine are delays measured on the schematic (t_pre_ps and t_j_ps from osc to div4 and to the j bits, t_cnt_ps and t_shd_ps from the rise and fall of div4 to A and B), and the synchroniser samples the eight count bits a measured setup time before the reference edge. model/clockgen_model.sv closes the loop around the unchanged rtl/ logic, and model/model_run.sv is the run harness (reference and supply sources, register writes, a per-cycle log).

bench/blocks.py measures the blocks on the schematic at the bench's corner: ring periods at 16 settings for the fit, 5 at the supply lowered by the droop, and 10 held out of the fit, and the delays along the count path and the spine. model/fit.py fits the parameters by least squares and prints the largest error at the held-out settings. The model, loop and jitter benches each measure their own table in their own run folder and fit the model to it, so no bench's figures rest on a run of another (doc/failures.rst note 40). The fit rows and the held-out rows include staggered settings of C, which test the sum law of the period. The loop bench then refits t0 and kf to the transistor ring at the lock code (section 2). model/params_typical.txt is a parameter file generated by model/fit.py from the model bench's block measurements at the typical corner, for the logic bench.

## 6. Verification

Every bench is a Python command run by signoff. Its ngspice decks are plain decks under bench/ (bench/counter.sp, bench/ring_codes.sp, bench/tune_ring.sp, bench/blocks_*.sp, bench/loop_top.sp, bench/jitter_*.sp and bench/power_top.sp), each with a title line, an `.include corner.spi` line for the corner's header and netlist, and `.param` values. The Python sets the values, puts generated lines such as PWL code sources and kick sources in place of the `.include NAME.spi` lines, writes the filled deck into its run folder, runs the decks one at a time, and measures the results with bench/waves.py and bench/modelrun.py. A filled deck runs again in ngspice from its run folder. Every bench measures what it needs in its own folder, and no bench reads a result of another (doc/failures.rst note 40). The benches are listed below.

| Bench | Corners | Figures | Content |
|---|---|---|---|
| ring | all | fmax_ghz, fmin_ghz, fine_span_steps, fine_span_floor_steps, fine_span_all_node_steps, ring_sum_law_pct | Ring loaded by the prescaler and the spine input stages, all 256 all-node codes at fine 0 and 31, steps of C node by node at the boundaries that the sweep shows can set a figure (the four with the lowest predicted span, every one that could hold the largest step of C, and 63 and 127 for the sum law; doc/failures.rst note 58), each setting held for its period predicted from a 12-setting pilot run and measured over one period. The fine span is read against the largest step of C and in all-node steps, and the staggered and single-node periods at fine 0 against the all-node periods at the same sum of node codes |
| counter | all | count_errors, steps_checked, phase_bins_missed, count_margin_ps | Ring at its highest code driving the Johnson prescaler, counter A, shadow register B and the eight-bit synchroniser from four power-up states, the reference edge stepped across the ring period, every sample's decoded ring count checked against the osc edges, and a setup sweep of sync2 for the count margin (project rows). The pilot run and the setup sweep run again wider when the ring or the sweep falls outside its first window |
| droop | all | stretch_pct, leaf_duty_min_pct, leaf_duty_max_pct | Ring, spine, 16 leaves and prescaler at 3.0 GHz with codes found by a secant search, leaf duty before the droop, then a 35 mV droop with a 1 ns fall |
| carry | all | shortest_pct | Ring, spine and leaves with C stepped through the five bank driver blocks, fine code held at 16: 639 to 640 and back (node 0's 127/128), 317 to 318 (node 2's 63/64), 155 to 156 (node 4's 31/32), 75 to 76 (node 4's 15/16, bit 4 closing alone) and the re-centring carry 637 to 643 across three nodes' 127/128. Shortest leaf period against the shorter settled one, the mean of the last three periods of each side, switch close and open times, windows stretched 2.5 times for a ring under about 1 GHz (project row) |
| carry_phases | all, outside CI | phase_shortest_pct | The carries that close a large bit, with the code edge at eight phases of one ring period (bench/carry.py --phases 8) |
| model | all | freq_error_pct, lock_time_us, bw_min_mhz, bw_max_mhz, bw_split_pct, max_search_ghz, fit_error_pct, droop_overshoot_pct, droop_losses, retarget_overshoot_pct, supply_step_unlocked_cycles, supply_step_relock_us, supply_step_overshoot_pct | Its own block measurements on all 40 code lines with staggered settings in the fit and held out, fit on the sum of node codes, then the model with the logic from cold at T = 384, 385, 403, 512, 577, 704, 767 and 768, droops in lock from the settled code and from fine codes 3 and 28, persistent supply steps of ±10 and ±35 mV in lock at T = 384 and 768, target changes in lock |
| loop | all | unlocked_cycles, count_errors, wrong_sign, code_errors, step_agreement_pct, lock_fine_code_error | Its own block table and fit, the model's cold start at 3.0 GHz, the transistor ring through the five bank drivers at three fine codes (four either side of the model's lock fine code and midway), the model's offset and fine gain refitted through the outer two periods and its cold start run again, once more on the new code when the refitted model locks on another coarse code, two settling runs of the refitted model (one near lock, one ten steps of C away that must carry), then the whole transistor deck started on the lock codes at the ring's fine code with a phase step of 8 ring cycles, compared with the model on the same step, and the bank gates checked node by node against the logic's code |
| spine | all, and ss at 0 °C | duty_min_pct, duty_max_pct, duty_low_3sigma_pct, duty_high_3sigma_pct | Ring, tap buffer, spine and 16 leaves of 20 fF at 3.0 GHz over 48 fixed mismatch seeds, every clock-path device with its own threshold offset. The worst leaves are read over the first 16 seeds (mismatch_runs), and each seed's lowest and highest leaf over all 48 give the chip at three sigma, mean less and plus three standard deviations (project rows) |
| jitter | typical | period_rms_ps, acc8_rms_ps, pn_1mhz_dbc_hz, fom_db | 68 charge kicks for the sensitivity of each node, .noise at 20 bias points along the cycle, the budget by source in bench/budget.py, the loop's line from the model fitted to its own block table, model periods on the sum law |
| power | typical | total_mw and one figure a block | Every transistor block at 3.0 GHz in lock on its codes, the 40 code lines driven, leaves loaded, supply current over whole reference cycles |
| rtl | none | failures, scenarios, droop_trim_lock_us | Self-checking logic bench tb/logic_tb.sv around the model, 23 scenarios |
| reset | none | unknown_outputs | Icarus reset test tb/reset_tb.sv |
| loop_whole | typical, outside CI | the loop figures | Whole transistor deck from presets through lock and a 100-cycle hold (make loop-whole) |
| flow | none | route_violations, setup_slack_ns, hold_slack_ns, derate_pct, coarse_skew_ps | The stock OpenROAD flow on the logic through flow/flow.sh, slow and fast library corners, figures read from its reports 6_finish.rpt, 5_route_drc.rpt and 6_corners.rpt, coarse skew over the 40 node-code outputs |

The whole transistor deck costs about 5 s of CPU per simulated nanosecond at its 3.3 ps step with the five driver blocks (loop bench single runs), so a run from presets through lock and the hold window takes more than an hour. The specification lets two runs stand in for such a run, so the loop bench prints its lock figures from the model's settling runs and its count and sign figures from a transistor run started on the lock codes that stops 3.5 ns after the code sample of the last compared cycle (92.5 ns), and says which run each figure came from. The lock detector needs 64 cycles, longer than that run, so its lock flag stays low throughout, and the run gives the count, sign and code checks of its last ten cycles. The d_cosim wrapper (bench/cosim/loop_cosim.sv) drives the bank through five 8-bit output ports in the order of the XSPICE port list, because the Icarus shim keeps a port in one 32-bit word and a 40-bit port never returned (doc/failures.rst note 51). It holds the coarse register on the preset codes from the start of the run, puts TARGET, KP, KI and SPAN straight into the register block 1 ps after reference edge 3 and writes PRESET through the port, so the loop restarts at edge 5 on a bank that has settled on its codes (note 52). The step comparison uses that same transistor run: a phase step of 8 ring cycles (512 units of p) is added to the accumulator four cycles after the restart, toward the wider side of the fine bank, and the ring phase gained against the target over the next 14 cycles, taken from the osc edge times, is compared with the model's. The fine code settles within about 12 cycles of the step, so 14 cycles hold the response (doc/failures.rst notes 57 and 65). The model of the comparison starts from the transistor run's preset fine code with the same p after the step, and its offset and fine gain are fitted through the transistor ring's own periods on the lock code, measured through the five bank drivers as the IP drives them, because the drivers' hold on the open switch gates makes the ring up to 0.66% faster than gates held through 500 ohm (notes 55 and 56). The bench prints the range of the fine code over those cycles on transistors and in the model, so a comparison made with the bank on its rail can be seen.

The CPU time of each bench, as its cpu_s figure printed it (ngspice, Icarus and OpenROAD children included), is listed below for the whole sign-off run of commit edee234 (`.ci/run` on a clean clone with an empty HOME, eight benches at a time on an eight-core host, 25 December) beside the whole run of commit 060dd9d (25 December, on a host at about half the speed). The whole `signoff run` must stay within 150 CPU-minutes, because CI may run on two cores and stops at 120 minutes.

| Bench | edee234, tt (s) | ss (s) | ff (s) | 060dd9d, tt, ss, ff (s) |
|---|---|---|---|---|
| ring | 723 | 1069 | 573 | 1271, 1810, 922 |
| counter | 118 | 139 | 126 | 222, 252, 249 |
| droop | 48 | 48 | 47 | 63, 86, 95 |
| carry | 192 | 193 | 220 | 316, 311, 302 |
| model | 396 | 393 | 376 | 642, 691, 691 |
| loop | 918 | 948 | 902 | 1400, 1261, 1341 |
| spine | 328 | 338, and 346 at 0 °C | 356 | 192, 210, 215 |
| jitter | 613 | | | 941 |
| power | 132 | | | 180 |
| rtl | 17.3 | | | 35.1 |
| reset | 0.06 | | | 0.07 |
| flow | 2457 | | | 3850 |
| Benches | 12,016 | | | 17,547 |
| Faults check | 1,555 | | | 2,172 |

Together that is 13,571 CPU-s, 226.2 CPU-minutes, against the 150 of the budget, and cpu_budget stays in signoff/pending (design review R17). The host ran the benches at about the speed of the host of the run of commit 77f40e7, which took 12,571 CPU-s on the spine before doc/failures.rst note 76: the ring bench took 723, 1069 and 573 CPU-s against 791, 1140 and 659 there, and the loop bench 902 to 948 s a corner against 845 to 878. The spine bench now runs 48 seeds, and a fourth time at ss and 0 °C, 1,368 CPU-s in all against 393 for 16 seeds in the run of 77f40e7; its larger tap buffer and spine cost about a quarter more a seed (spine bench single runs). The host's speed moves the whole run by more than the budget (note 74). The flow, 2,457 CPU-s here on four threads and 89 CPU-s more in the faults check, is the largest single cost; its four threads cost some 10% more CPU than one (note 74). The loop bench's 14 compared cycles and 92.5 ns transistor run gave about 300 CPU-s a corner back (note 65). Earlier recoveries were the ring bench's chosen boundaries (about 545 s over three corners on the host of 77f40e7, note 58), the loop bench's lean block tables (note 57), shorter spine and droop runs (about 30 s), and a logic 8% smaller, which gave the flow almost nothing (note 54). Four attempts on the flow's routing gave no time back (note 59).

The planted faults rerun their rows' benches in a copy: the model bench at three corners with the coarse MSB fault (measuring its own blocks), the counter bench at three corners, the logic bench, and the flow bench, which stops after the floorplan when no derate is in force (89 CPU-s in the run of edee234). Most of the flow bench's time goes to detailed routing, whose first pass leaves some 2,200 violations at the cell pins for the later passes (doc/failures.rst note 59).

Four planted faults, each a patch under tests/faults/ whose first lines say that it is a deliberate test bug, stand as [[fault]] entries in signoff/clockgen.toml, and the faults check of `signoff run` applies each to a copy of the project and needs its row to turn from met to missed. They are listed below with the figures of the faults check of the whole run of commit edee234, which caught all four.

| Fault | Slip | Row that misses | Figure |
|---|---|---|---|
| fault_coarse_msb | Switch of the coarse MSB cell on ring node 0 one fin wide | model_fit_error (model bench) | 2.88%, 2.03% and 1.90% at tt, ss and ff against 1%; 0.095%, 0.342% and 0.045% without the fault |
| fault_prescaler_node | div4 chain of the Johnson prescaler driven from ja, the inverted j0, instead of jb, the inverted j1, so A steps and B loads a ring cycle early | counter_top_frequency (counter bench) | 31, 31 and 34 count errors at tt, ss and ff |
| fault_proportional_sign | Proportional term subtracted in rtl/ctrl_filter.sv | logic_bench_failures (rtl bench) | 25 failed checks in 12 of 23 scenarios |
| fault_flow_derate | flow/flow.sh without the 5% derate | flow_derate (flow bench) | 0%, block not placed or routed, 89 CPU-s |

The coarse MSB fault sits on node 0's MSB cell alone, which closes only from C = 640 up. The retarget walks of the model bench run below that code at typical, so retarget_overshoot, the row that caught the fault in run C, read 0.252% with it. The fit spreads the faulty cell over every weight, and its held-out error catches it (doc/failures.rst note 41).

The review findings are kept in doc/design_review.rst, and the design failures met so far in doc/failures.rst.

## 7. Open Items

This version steps one coarse code C over five node codes, with an 8-bit bank and a bank driver block on every ring node, bits 4 to 7 of every node closing only while their node is low, and the fine unit at 2.0 all-node steps, its supply walk follows design review R19 and R20 (doc/failures.rst note 73), and its tap buffer and spine are sized for the leaf duty of a chip at three sigma (note 76). The whole sign-off run of commit edee234 (`.ci/run` on a clean clone with an empty HOME, 25 December) ended in SIGNOFF PASS, rc 0 after 2535 s: make test passed (806 pytest tests, 508 ctrl_tb checks), spec 54 of 54 items in 1796 s, faults 4 of 4 in 703 s. The rows of the specification are met at every corner; the project's own items below are open.

signoff/pending holds the items below.

| Item | Figure | Limit | Status |
|---|---|---|---|
| wires_doubled | Wire study with wire_ff = 0.30 fF (model and loop benches on f5ecd8e, the rest on 5aec9d5): fine_span_all_node 0.358 all-node steps at ss | ≥ 1.5 | Every other row is met with the wires doubled; this row holds only at the corners' own wires by design, and the fine span reads 1.66 steps of C there (doc/margins.rst section 1) |
| supply_step_all_targets | Model runs outside the benches at 11 targets with wire_ff = 0.30 fF: supply_step_overshoot 2.158% at tt after −10 mV with a 10 µs ramp at T = 512, 1.164% at ss after −35 mV with a 10 µs ramp at T = 577 | ≤ 1% | Overshoot is met at every target and corner at the corners' own wires, but +35 mV with a 10 µs ramp at T = 385, 403 and 577 loses lock during the ramp, because the walk follows it with p on its bound for 2048 cycles, and lock returns 9.7 to 12.4 µs after the ramp begins. With doubled wires a carry of C across the 63/64 codes of four nodes at T = 512 is larger than the fine span and cycles between C = 316 and 320, and near C = 77 every walk step is a carry of up to 0.73%; three attempts are in note 73. On the spine of note 76 the tt case reads 2.204% and the ss case 0.554%, and the +35 mV ramps still lose lock (note 76). The model bench runs supply steps at T = 384 and 768 only |
| cpu_budget | 226.2 CPU-minutes in the whole run of edee234, on a host at about the speed of that of the run of 77f40e7, which took 209.5 | ≤ 150 | The flow takes 41 CPU-minutes there, the loop bench about 15 a corner, the ring bench 10 to 18 and the spine bench 23 over its four runs (section 6). Recoveries were taken from single runs, and four flow attempts gave nothing (notes 54, 57 to 59 and 65) |

Some points are open or close to their limits and are watched. The leaf duty of a chip at three sigma lies 0.35% inside its limits at ss and at ss and 0 °C, where the ring stages' own offsets set most of the spread (note 76). Design review R21 stays open: the carry bench holds the fine code at 16 and does not step it with C as the logic does, and with bits 4 to 7 closing while their node is low the coarse close now comes 240 to 460 ps after the code edge at tt. The supply walk decides on the ring count of its 8-cycle window (design review R19), and the model runs of note 73 found no stall at 11 targets from 384 to 768, but a loss during slow +35 mV ramps; the model bench itself steps the supply at T = 384 and 768 only, and after a step the leaf takes up to 12 µs to come within 0.1% of target over 256 cycles. A code that arrives just before a node rises leaves a low-closing switch gate part-way up for one high half-period, which is the −0.190% of the phase study at tt; a gate latched on the node's falling edge would remove it (note 60). The phase study at ss passed its 30-minute limit before its last carry. The three plots of section 2 were made before the staggered code.
