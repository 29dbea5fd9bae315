# ----------------------------------------------------------------------------
# model.py  Block fit and real-number model runs of the loop
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import time

import numpy as np

import blocks
import loopmath
import modelrun
import sim

TARGETS      = (384, 385, 403, 512, 577, 704, 767, 768)
LOCK_BUDGET  = 6250          # reference cycles, 25 us
MARGIN       = 1.02          # on the ring cycles of the frequency window

# bandwidth runs
TONE_HALVES  = (448, 224, 160, 112, 88, 72, 56)   # half periods, 0.28 to 2.23 MHz
TONE_SETS    = (4, 8, 16)   # runs per target, doubled while the halves disagree
SPLIT        = 0.03          # largest difference of the two halves against their mean
TONE_WINDOW  = 2048          # cycles, the longest phase sweep of the logic (T = 768)
SETTLE       = 800           # cycles from PRESET to the modulation
PRESET_AT    = 16
P_SHARE      = 1 / 8         # linear p peak against the target word
FINE_SWING   = 4             # linear fine code peak

# droop and retarget runs
DROOP_TARGETS = (384, 768)
DROOP_PCT     = (3, 4)
DROOP_HOLD    = (50, 250)
DROOP_AT      = 1500
DROOP_ENDS    = (3, 28)      # fine codes near both ends of the bank (review R16)
DROOP_MEAN    = 64           # cycles before the droop of the mean fine code printed
AFTER         = 1500
RETARGETS     = ((767, 768), (768, 384), (384, 768))

# persistent supply steps in lock (design review R15): +-10 mV with 1 ns and
# 1 us edges must leave lock high, +-35 mV must lock again within 10 us
STEP_TARGETS  = (384, 768)
STEP_AT       = 1500
STEP_SMALL    = ((10.0, 1e3), (-10.0, 1e3), (10.0, 1e6), (-10.0, 1e6))   # mV, edge ps
STEP_LARGE    = ((35.0, 1e3), (-35.0, 1e3))
STEP_AFTER    = 3500         # cycles after the step, 14 us
STEP_SETTLE   = 8            # cycles in a row at or below target, for the printed second reading
RETARGET_GAP  = 500
RELOCK_BUDGET = 25000         # cycles, 100 us: a walk across the range takes about 75 trials
RELOCK_AFTER  = 16            # cycles logged after the relock

FAILED = object()


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def fit(folder):
    """model/fit.py on the table; returns its figures."""
    result = subprocess.run([sys.executable, str(sim.ROOT / "model/fit.py"),
                             str(folder / "blocks.json"), str(folder / "params.txt")],
                            capture_output=True, text=True)
    (folder / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise sim.SimError(f"model/fit.py failed: {(result.stdout + result.stderr).strip()}")
    for line in result.stdout.splitlines():
        if line.startswith("fit: "):
            print(line, flush=True)
    return fit_figures(result.stdout)


def fit_figures(text):
    figures = {}
    for name in ("fit_error_pct", "fit_rms_pct"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise sim.SimError(f"model/fit.py printed {len(found)} {name} lines")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise sim.SimError(f"model/fit.py printed a garbled {name}") from None
        if not math.isfinite(figures[name]):
            raise sim.SimError(f"model/fit.py printed a non-finite {name}")
    return figures


def read_params(path):
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            name, value = fields
            params[name] = float(value)
        except ValueError:
            raise sim.SimError(f"{path}:{number}: garbled line {line!r}") from None
    for name in ("vnom", "ks"):
        if not params.get(name, 0) > 0:
            raise sim.SimError(f"{path} has no positive {name}")
    return params


def droop_mv(params, pct):
    """Supply drop that stretches the ring period by pct."""
    return 1000 * params["vnom"] * pct / 100 / params["ks"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def window_cycles(target):
    """Reference cycles that hold the frequency window's ring cycles."""
    return math.ceil(MARGIN * modelrun.RING_CYCLES / (4 * target / 256))


def search_code(log):
    """Code C on the first cycle after the search ends."""
    state = log["state"]
    searched = np.flatnonzero(state == modelrun.SEARCH)
    if len(searched) == 0 or searched[-1] + 1 >= len(state):
        raise modelrun.RunError("the search did not end")
    return int(log["coarse"][searched[-1] + 1])


def settled_codes(log):
    """Code C and mean fine code over the last 256 cycles."""
    tail = slice(-256, None)
    if np.ptp(log["coarse"][tail]) != 0:
        raise modelrun.RunError("C moved in the last 256 cycles")
    return int(log["coarse"][-1]), int(round(float(np.mean(log["fine"][tail]))))


def cold_start(folder, params, target):
    cycles = LOCK_BUDGET + window_cycles(target)
    log = modelrun.run(folder, f"cold_{target}", params, target=target, cycles=cycles)
    result = {"log": log, "cycles": cycles, "end": log["end"]}
    try:
        result["lock_us"] = modelrun.lock_time_us(log)
        result["locked"] = True
    except modelrun.RunError:
        result["lock_us"] = cycles / 250e6 * 1e6
        result["locked"] = False
    try:
        result["error_pct"] = modelrun.freq_error_pct(log)
        result["error_source"] = "in lock"
    except modelrun.RunError as error:
        result["error_pct"] = modelrun.tail_error_pct(log)
        result["error_source"] = f"over the last ring cycles of the run ({error})"
    result["max_search_ghz"] = modelrun.max_search_ghz(log)
    result["search_code"] = search_code(log)
    return result


def tone_plan(target, loop, half):
    """Modulation depth (ppm) of a square wave of half period half: as deep
    as the linear loop allows with p within P_SHARE*T and the fine code
    within FINE_SWING codes of its mean.

    The count adds up to one ring cycle (64) to p at a reference edge and
    the logic's phase sweep moves it further, so at T = 384 a linear peak
    of T/8 (48) with those on top already comes near the bound of T/2 (192,
    three count steps). Touching the bound holds the integrator, which is
    droop handling, not the linear loop, so no deeper tone is used.
    """
    periods = max(4, math.ceil(4096 / (2 * half)))
    x = np.where((np.arange(2 * half * periods) // half) % 2 == 0, 1.0, -1.0)
    p, y = loopmath.step(target, x, **loop)
    tail = slice(len(x) // 2, None)
    fine = np.max(np.abs(y[tail])) * target / (256 * loop["G"])
    depth = min(P_SHARE * target / np.max(np.abs(p[tail])), FINE_SWING / fine)
    return max(1, int(round(1e6 * depth)))


def stagger(index, runs=TONE_SETS[-1]):
    """Bit-reversed place of run index among runs (a power of two), so every
    leading power of two of the runs spreads evenly over [0, 1)."""
    bits = runs.bit_length() - 1
    if runs < 1 or 1 << bits != runs or not 0 <= index < runs:
        raise ValueError(f"run {index} of {runs}")
    return int(format(index, f"0{bits}b")[::-1], 2) / runs if bits else 0.0


def tone_branches(target, plan, indices):
    """Branches of the modulation runs of these indices, one per frequency.

    Run k starts at stagger(k) of a lattice sweep, every run on the rising
    half of the square wave. At the lattice targets the sweep lasts
    TONE_WINDOW, and a run started half a sweep later on the falling half is
    the first run mirrored (sweep and modulation both negated), so runs of
    alternating sign would fold the starts onto half as many states.
    """
    branches = []
    for index in indices:
        start = PRESET_AT + SETTLE + int(round(stagger(index) * TONE_WINDOW))
        for half, ppm in plan.items():
            periods = math.ceil(TONE_WINDOW / (2 * half))
            window = start + 2 * half
            branches.append({"name": f"tone_{target}_{half}_{index}", "at": start,
                             "cycles": window + 2 * half * periods + 2,
                             "fstep_ppm": ppm, "fstep_period": half, "index": index,
                             "window": window, "periods": periods, "half": half})
    return branches


def halves(runs):
    """Run indices of the two halves of the first runs runs; each half is
    spread evenly over the sweep."""
    if runs < 4 or runs % 2:
        raise ValueError(f"{runs} runs do not split into two halves")
    return range(runs // 2), range(runs // 2, runs)


def split_pct(first, second):
    """Difference of two bandwidths against their mean, in %."""
    values = (first, second)
    if any(value is None or not math.isfinite(value) or value <= 0 for value in values):
        raise modelrun.RunError(f"a half gave no bandwidth ({first}, {second})")
    return 200 * abs(first - second) / (first + second)


def crossing_index(transfers):
    """Index, in frequency order, of the first frequency whose mean |H| is
    below -3 dB, or None."""
    level = 1 / math.sqrt(2)
    for index, key in enumerate(sorted(transfers)):
        if transfers[key] and abs(complex(np.mean(transfers[key]))) < level:
            return index
    return None


def bandwidth_runs(folder, params, target, cold):
    """Transfer at each modulation frequency, the mean over staggered runs.

    The runs are branches of one preset run. Their starts lie evenly over a
    lattice sweep in bit-reversed order, so the sweep averages out of the
    mean by construction. Runs are added in sets (TONE_SETS) until the
    bandwidths of the two halves, each spread evenly by itself, differ by at
    most SPLIT. Later sets measure the frequencies up to one past the -3 dB
    point of every mean so far, because higher ones do not move the first
    crossing.

    A run's |H| depends on where in the sweep it starts, most at the
    frequencies near a multiple of the sweep rate (0.24 MHz at the lattice
    targets). The interleaved halves of n runs differ only by the part that
    repeats n/2 times a sweep, near 1 MHz at 8 runs and near 2 MHz at 16,
    which lies above every crossing.
    """
    end = cold["end"]
    loop = loopmath.gains(end)
    coarse, fine = settled_codes(cold["log"])
    plan = {half: tone_plan(target, loop, half) for half in TONE_HALVES}
    frequencies = sorted(250e6 / (2 * half) for half in TONE_HALVES)
    singles = {}
    carries = 0

    def measure(batch, indices, count):
        nonlocal carries
        chosen = [half for half in TONE_HALVES[:count]
                  if any((index, 250e6 / (2 * half)) not in singles for index in indices)]
        if not chosen:
            return
        branches = tone_branches(target, {half: plan[half] for half in chosen}, indices)
        logs = modelrun.run_branches(folder, f"tones_{target}_{batch}", params, branches,
                                     target=target, preset=(coarse, fine, 0),
                                     preset_at=PRESET_AT, **modelrun.trimmed(end))
        for branch in branches:
            value, taken = modelrun.tone_transfer(logs[branch["name"]], branch["window"],
                                                  branch["half"], branch["periods"], target)
            singles[branch["index"], 250e6 / (2 * branch["half"])] = value
            carries += taken

    def pooled(indices):
        values = {f: [singles[index, f] for index in indices if (index, f) in singles]
                  for f in frequencies}
        return {f: found for f, found in values.items() if found}

    def needed(groups):
        """Frequencies, from the lowest, that the -3 dB points of groups need."""
        marks = [crossing_index(pooled(group)) for group in groups]
        if any(mark is None for mark in marks):
            return len(frequencies)
        return min(max(marks) + 2, len(frequencies))

    measure(0, range(TONE_SETS[0]), len(frequencies))
    runs = TONE_SETS[0]
    while True:
        first, second = halves(runs)
        parts = [modelrun.transfer_bandwidth_mhz(pooled(part))[0] for part in (first, second)]
        split = split_pct(*parts)
        if split <= 100 * SPLIT or runs == TONE_SETS[-1]:
            break
        more = TONE_SETS[TONE_SETS.index(runs) + 1]
        later = range(runs, more)
        count = needed([range(runs), first, second])
        measure(len(singles), later, count)
        if needed([range(more), *halves(more)]) > count:
            measure(len(singles), later, len(frequencies))
        runs = more

    transfers = pooled(range(runs))
    measured, magnitude = modelrun.transfer_bandwidth_mhz(transfers)
    return {"measured": measured, "magnitude": magnitude, "depths": list(plan.values()),
            "carries": carries, "counts": [len(transfers.get(f, [])) for f in frequencies],
            "halves": parts, "split_pct": split, "runs": runs}


def bank_ps(params, coarse):
    """Bank part of the fitted period at code C. w_k is the weight of bit k
    on all five nodes, so each node with the bit set adds a fifth of it."""
    if not 0 <= coarse <= blocks.C_TOP:
        raise sim.SimError(f"coarse code {coarse} is outside 0 to {blocks.C_TOP}")
    codes = blocks.node_codes(coarse)
    return sum(params[f"w{bit}_ps"] * sum((code >> bit) & 1 for code in codes)
               for bit in range(blocks.BITS)) / blocks.NODES


def period_ps(params, coarse, fine):
    """Fitted ring period at the nominal supply, ps."""
    return params["t0_ps"] + bank_ps(params, coarse) + params["kf_ps"] * fine


def target_ps(target):
    return 256e12 / (4 * target * 250e6)


def end_scale(params, coarse, fine, target):
    """Ring scale that puts the lock at target on this coarse and fine code:
    the target period over the fitted period there, at the nominal supply."""
    period = period_ps(params, coarse, fine)
    if not period > 0:
        raise sim.SimError(f"fitted period {period} ps at coarse {coarse} fine {fine}")
    return target_ps(target) / period


def end_setting(params, fine, target):
    """Code C on which the fitted ring comes nearest the target at this fine
    code, and the ring scale that puts the lock exactly there."""
    goal = target_ps(target)
    coarse = min(range(blocks.C_TOP + 1),
                 key=lambda code: abs(period_ps(params, code, fine) - goal))
    return coarse, end_scale(params, coarse, fine, target)


def droop_start(log, coarse, fine):
    """Where the loop sits when the droop comes, from the log of the shared
    start: its codes then, and the carries since the preset took. A lock
    whose phase sweep takes the integrator onto a rail is re-centred by the
    logic before the droop, and the droop then comes on the new code."""
    codes = list(zip(log["coarse"], log["fine"]))
    if (coarse, fine) not in codes:
        raise modelrun.RunError(f"the preset C {coarse} fine {fine} never took over")
    taken = codes.index((coarse, fine))
    moves = int(np.count_nonzero(np.diff(log["coarse"][taken:])))
    if not log["locked"][-1]:
        raise modelrun.RunError("not locked when the droop comes")
    mean = float(np.mean(log["fine"][-DROOP_MEAN:]))
    text = f"at the droop C {int(log['coarse'][-1])} mean fine {mean:.2f}"
    if moves:
        text += f" after {moves} carries from cycle {int(log['cycle'][taken])} on"
    return text


def droop_runs(folder, params, target, cold, fine_end=None, at=DROOP_AT):
    """Every droop at one target, branches of one preset run at cycle at.

    With fine_end the run is preset on the code C beside the settled one on
    which the loop locks nearest that fine code, and the ring is scaled by
    under a step of C so that it locks exactly there: a lock near an end of
    the fine bank, which a carry or the cold start may leave (design review
    R16, doc/failures.rst note 26).

    Returns a description of the start and {(pct, hold): (millivolts,
    overshoot, losses)}, or the error of a droop in place of its tuple.
    """
    end = cold["end"]
    coarse, fine = settled_codes(cold["log"])
    values = read_params(params)
    extra, tag = {}, ""
    start = f"settled C {coarse} fine {fine}"
    if fine_end is not None:
        coarse, scale = end_setting(values, fine_end, target)
        fine, tag = fine_end, f"_f{fine_end}"
        extra["ring_scale"] = f"{scale:.6f}"
        start = f"C {coarse} fine {fine_end}, ring scale {scale:.6f}"
    if at != DROOP_AT:
        tag += f"_at{at}"
    branches = []
    for pct in DROOP_PCT:
        for hold in DROOP_HOLD:
            branches.append({"name": f"droop_{target}{tag}_{pct}_{hold}", "at": at,
                             "cycles": at + hold + AFTER,
                             "droop_mv": f"{droop_mv(values, pct):.3f}", "droop_hold": hold,
                             "pct": pct})
    logs = modelrun.run_branches(folder, f"droops_{target}{tag}", params, branches,
                                 target=target, preset=(coarse, fine, 0), preset_at=PRESET_AT,
                                 **extra, **modelrun.trimmed(end))
    start += "; " + droop_start(modelrun.read_log(folder / f"droops_{target}{tag}.log"),
                                coarse, fine)
    results = {}
    for branch in branches:
        log, hold = logs[branch["name"]], branch["droop_hold"]

        # the supply is back one reference cycle after the rise starts
        back = at + hold + 1
        try:
            results[branch["pct"], hold] = (float(branch["droop_mv"]),
                                            modelrun.droop_overshoot_pct(log, back),
                                            modelrun.droop_losses(log, at, back))
        except modelrun.RunError as error:
            results[branch["pct"], hold] = error
    return start, results


def step_runs(folder, params, target, cold):
    """Every supply step at one target, each a preset run stepped at STEP_AT.

    Returns {(mv, edge_ps): (unlocked, relock_us, overshoot, overshoot
    counted from STEP_SETTLE cycles in a row at or below target)}, or the
    error of a run in place of its tuple.
    """
    end = cold["end"]
    coarse, fine = settled_codes(cold["log"])
    results = {}
    for mv, edge in STEP_SMALL + STEP_LARGE:
        name = f"step_{target}_{mv:+.0f}mv_{edge / 1e3:.0f}ns"
        try:
            log = modelrun.run(folder, name, params, target=target,
                               cycles=STEP_AT + STEP_AFTER, preset=(coarse, fine, 0),
                               preset_at=PRESET_AT, step_mv=f"{mv:.3f}", step_at=STEP_AT,
                               step_edge_ps=f"{edge:.1f}", **modelrun.trimmed(end))
            edge_cycles = math.ceil(edge * 250e6 * 1e-12)
            results[mv, edge] = (modelrun.step_unlocked_cycles(log, STEP_AT),
                                 modelrun.step_relock_us(log, STEP_AT),
                                 modelrun.step_overshoot_pct(log, STEP_AT, edge_cycles),
                                 modelrun.step_overshoot_pct(log, STEP_AT, edge_cycles,
                                                             settle=STEP_SETTLE))
        except modelrun.RunError as error:
            results[mv, edge] = error
    return results


def retarget_run(folder, params, old, new, lock_cycle):
    write = lock_cycle + RETARGET_GAP
    log = modelrun.run(folder, f"retarget_{old}_{new}", params, target=old,
                       cycles=write + RELOCK_BUDGET, retarget=[(write, new)],
                       stop_relocked=RELOCK_AFTER)
    return modelrun.retarget_overshoot_pct(log, write, old, new)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst(values, key=abs):
    """Value of largest key; FAILED if any is missing."""
    values = list(values)
    if not values or any(value is FAILED for value in values):
        return FAILED
    return max(values, key=key)


def lowest(values):
    values = list(values)
    if not values or any(value is FAILED for value in values):
        return FAILED
    return min(values)


def report(name, value, why):
    if value is FAILED:
        print(f"{name} not printed: {why}", flush=True)
    else:
        sim.figure(name, value)


def loop_figures(folder, params):
    """Model runs on a built folder; prints the loop figures."""

    # cold starts and bandwidth
    print(f"bandwidth: square-wave reference modulation, depth set so that the linear loop "
          f"keeps p within T/{round(1 / P_SHARE)} and the fine code within {FINE_SWING} codes. "
          f"A deeper tone cannot stay linear, because p is bounded at T/2 in lock, three count "
          f"steps (64 each) for the target word 384. Runs are staggered "
          f"evenly over the {TONE_WINDOW}-cycle lattice sweep, in sets of "
          f"{', '.join(str(runs) for runs in TONE_SETS)} until the two halves agree within "
          f"{100 * SPLIT:.0f}%", flush=True)
    colds, bands, lines = {}, {}, {}
    for target in TARGETS:
        cold = colds[target] = cold_start(folder, params, target)
        end = cold["end"]
        if not cold["locked"]:
            print(f"T={target}: the loop did not lock in {cold['cycles']} cycles; "
                  f"lock_time_us is the run length, a lower bound", flush=True)
        try:
            linear = lines[target] = loopmath.bandwidth_mhz(250e6, **loopmath.gains(end))
            linear = f"{linear:.3f} MHz"
        except loopmath.LoopError as error:
            lines[target] = FAILED
            linear = f"not computed ({error})"
        try:
            band = bands[target] = bandwidth_runs(folder, params, target, cold)
            magnitude = " ".join(f"{value:.2f}" for value in band["magnitude"])
            measured = f"{band['measured']:.3f} MHz (|H| {magnitude} at " \
                       f"{', '.join(f'{250 / (2 * half):.2f}' for half in TONE_HALVES)} MHz, " \
                       f"{min(band['depths'])} to {max(band['depths'])} ppm, " \
                       f"runs {' '.join(str(count) for count in band['counts'])}, " \
                       f"halves {band['halves'][0]:.3f} and {band['halves'][1]:.3f} MHz, " \
                       f"split {band['split_pct']:.1f}%, {band['carries']} carries)"
        except (modelrun.RunError, loopmath.LoopError) as error:
            bands[target] = None
            measured = f"not measured ({error})"
        print(f"T={target}: search C {cold['search_code']}, GAIN {end.get('gain')}, "
              f"KP {end.get('kp_m')}/2^{end.get('kp_s')}, KI {end.get('ki_m')}/2^{end.get('ki_s')}, "
              f"SPAN {end.get('span')}, lock {cold['lock_us']:.3f} us, "
              f"error {cold['error_pct']:+.4f}% {cold['error_source']}, "
              f"bandwidth {measured}, linear {linear}", flush=True)

    # droops
    droops = []
    for target in DROOP_TARGETS:
        for fine_end in (None,) + DROOP_ENDS:
            start = "settled fine code" if fine_end is None else f"fine code {fine_end}"
            try:
                start, results = droop_runs(folder, params, target, colds[target], fine_end)
            except (modelrun.RunError, sim.SimError) as error:
                print(f"droops T={target} from {start}: {error}", flush=True)
                droops.append((FAILED, FAILED))
                continue
            for (pct, hold), result in results.items():
                if isinstance(result, Exception):
                    print(f"droop T={target} from {start}: {pct}% {hold} cycles: {result}",
                          flush=True)
                    droops.append((FAILED, FAILED))
                    continue
                millivolts, overshoot, losses = result
                print(f"droop T={target} from {start}: {pct}% ({millivolts:.2f} mV) held {hold} "
                      f"cycles: overshoot {overshoot:+.3f}%, losses and carries {losses}",
                      flush=True)
                droops.append((overshoot, losses))

    # persistent supply steps
    unlocked, relocks, step_over = [], [], []
    for target in STEP_TARGETS:
        for (mv, edge), result in step_runs(folder, params, target, colds[target]).items():
            what = f"supply step T={target} {mv:+.0f} mV, {edge / 1e3:.0f} ns edge"
            if isinstance(result, Exception):
                print(f"{what}: {result}", flush=True)
                failed = FAILED
                result = (failed, failed, failed, failed)
            else:
                print(f"{what}: {result[0]} unlocked cycles, locked again after "
                      f"{result[1]:.3f} us, overshoot {result[2]:+.3f}% ({result[3]:+.3f}% "
                      f"from the first {STEP_SETTLE} cycles in a row at or below target)",
                      flush=True)
            if (mv, edge) in STEP_SMALL:
                unlocked.append(result[0])
            else:
                relocks.append(result[1])
            step_over.append(result[2])

    # retargets
    overshoots = []
    for old, new in RETARGETS:
        if not colds[old]["locked"]:
            print(f"retarget {old} to {new}: no lock at {old} to start from", flush=True)
            overshoots.append(FAILED)
            continue
        lock_cycle = int(round(colds[old]["lock_us"] * 250))
        try:
            overshoot = retarget_run(folder, params, old, new, lock_cycle)
        except modelrun.RunError as error:
            print(f"retarget {old} to {new}: {error}", flush=True)
            overshoots.append(FAILED)
            continue
        print(f"retarget {old} to {new}: overshoot {overshoot:+.3f}%", flush=True)
        overshoots.append(overshoot)

    values = [band for band in bands.values()]
    measured = [FAILED if band is None else band["measured"] for band in values]
    linear = list(lines.values())
    missing = "a target gave no value, see the lines above"
    report("freq_error_pct", worst(abs(cold["error_pct"]) for cold in colds.values()), missing)
    report("lock_time_us", worst(cold["lock_us"] for cold in colds.values()), missing)
    report("bw_min_mhz", lowest(measured), missing)
    report("bw_max_mhz", worst(measured), missing)
    report("bw_split_pct", worst(FAILED if band is None else band["split_pct"] for band in values),
           missing)
    report("bw_lin_min_mhz", lowest(linear), missing)
    report("bw_lin_max_mhz", worst(linear), missing)
    report("max_search_ghz", worst(cold["max_search_ghz"] for cold in colds.values()), missing)
    report("droop_overshoot_pct", worst((value for value, _ in droops), key=lambda v: v), missing)
    report("droop_losses", worst(losses for _, losses in droops), missing)
    report("retarget_overshoot_pct", worst(overshoots, key=lambda v: v), missing)
    report("supply_step_unlocked_cycles", worst(unlocked), missing)
    report("supply_step_relock_us", worst(relocks), missing)
    report("supply_step_overshoot_pct", worst(step_over, key=lambda v: v), missing)


def main():
    corner = sim.Corner()
    began = time.process_time()
    folder = corner.folder

    # block table and fit, measured here
    table, notes = blocks.measure(corner, folder)
    for note in notes:
        print(f"blocks: {note}", flush=True)
    blocks.write(table, folder / "blocks.json")
    fitted = fit(folder)
    sim.figure("fit_error_pct", fitted["fit_error_pct"])
    sim.figure("fit_rms_pct", fitted["fit_rms_pct"])
    print(f"blocks: cpu_s {sim.cpu_seconds() + time.process_time() - began:.1f} "
          f"to the end of the fit", flush=True)
    params = folder / "params.txt"
    modelrun.build(folder)

    loop_figures(folder, params)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("model", main)
