# ----------------------------------------------------------------------------
# ring.py  Ring tuning range, steps of the coarse code and fine span
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import tune
import waves

CHUNKS      = 8
SIGNALS     = ["osc", "n0", "n1", "n2", "n3", "n4"]
EDGES       = ("rise", "fall")

# schedule, in periods of the setting
PERIODS      = 1      # whole periods measured
SETTLE_OPEN  = 1.0    # after a change that opens a coarse switch
SETTLE       = 0.5    # after a change that opens fine units
SETTLE_CLOSE = 0.25   # after a change that only closes switches
STARTUP      = 3.0    # before the first setting of a transient
WAIT         = 0.15   # for the first ring node crossing after settling
MARGIN       = 1.03   # on the predicted period

# A slow code would allow a longer step, but the fast edges of the tap buffer
# and the prescaler, which do not slow down with the ring, stall Newton at
# 4.5 ps at ff. At 4.0 ps the frequencies read up to 0.07% lower than at
# 3.3 ps at the fastest codes and 0.003% at the slowest, nearly the same at
# both ends of a fine span or a step, so no figure moves beyond its noise.
STEP_MAX    = 4.0e-12
STEPS_CYCLE = 50

# pessimistic period models in ns, linear in the coarse code, for the pilot
# run only: slow for its dwell, fast for its time step
SLOW_T0, SLOW_SLOPE = 0.30, 0.0075
FAST_T0             = 0.12
SLOWER              = 1.25    # for a ring slower still, as at ss with wires doubled;
                              # the block fit uses it too

# every coarse bit alone, all open and all closed, and both fine ends
PILOT = ([(0, 0), (0, 31)] + [(1 << bit, 0) for bit in range(8)]
         + [(255, 0), (255, 31)])

# The sweep runs every all-node code. The five steps of C between all-node
# codes k and k + 1 are run one node at a time only where the sweep shows
# that they can set a figure: the boundaries of the RATIO_COUNT lowest fine
# spans over a fifth of the all-node step, every boundary whose fifth, raised
# by a node's excess over it, could reach the largest step of C, and the
# sum-law boundaries. Elsewhere a step of C is a fifth of the all-node step.
RATIO_COUNT = 4

# Least excess of one node's step over a fifth of its all-node step, in
# parts of the frequency, about the period creep of an opened cell (0.05% at
# ff), which also covers the sweep's own error on the all-node step. The
# bench takes the largest excess over the mean measured at a boundary run
# where that is larger.
EXCESS      = 5e-4

# boundaries at which each node also moves alone, for the sum law
SUM_LAW = (63, 127)

# The period keeps creeping for a few nanoseconds after the ring starts, while
# the floating bottom plates of the open cells find their level, so the first
# setting of a run of single-node steps is held this long.
LEAD_IN = 4e-9

NODES = tune.NODES
TOP = NODES * tune.TOP_CODE


# ----------------------------------------------------------------------------
# Settings and schedule
# ----------------------------------------------------------------------------


# ring loads, shared with the block measurements and written out in
# ring_codes.sp; the spine's second stage follows analog/spine.sp. div4
# carries its counter clock load, because the prescaler's 4-fin div4 buffer
# on bare wire overshot the supply within one 3.3 ps step and stalled Newton
# at the fast corner.
LOADS = ["* loads: prescaler and the spine's first two stages",
         "xpre osc j1 j0 div4 vdd 0 prescaler",
         "* j outputs: a synchroniser transmission gate and the master node of its",
         "* flop each, about 0.3 fF beside the wire in the prescaler. Bare, the",
         "* three-fin j edges stalled Newton at 2.9 ps steps at ff.",
         "Cj1 j1 0 {0.3f*cap_scale}",
         "Cj0 j0 0 {0.3f*cap_scale}",
         "* clock gates on div4, 27 fins of graycnt and shadow",
         "Cd4 div4 0 {1.5f*cap_scale}",
         "Nns1 s1 osc 0 0 nmos_rvt l=20n nfin=4",
         "Nps1 s1 osc vdd vdd pmos_rvt l=20n nfin=8",
         "Nns2 s2 s1 0 0 nmos_rvt l=20n nfin=6",
         "Nps2 s2 s1 vdd vdd pmos_rvt l=20n nfin=14",
         "Cws1 s1 0 {wire_ff*1f*cap_scale}",
         "* gate of the spine's third stage, 52 fins",
         "Cs3 s2 0 {2.9f*cap_scale}"]

# A setting is (code, fine), where code is an all-node code or, for the
# staggered and single-node settings, a tuple of the five node codes.

def settings():
    """Every all-node code at fine 0 and at fine 31, in code order."""
    return [(code, fine) for code in range(256) for fine in (0, 31)]


def setting_of(total):
    """Coarse code of staggered code C, an all-node code where C is 5k."""
    codes = tune.staggered(total)
    return codes[0] if total % NODES == 0 else codes


def between(code):
    """Settings at fine 0 of C = 5 code + 1 to 5 code + 4, node 4 moving first."""
    return [(setting_of(NODES * code + offset), 0) for offset in range(1, NODES)]


def boundary_chain(freq, code):
    """Frequencies of all-node code, the settings between and the next
    all-node code, from one run's measured settings."""
    return np.array([freq[(code, 0)]] + [freq[row] for row in between(code)]
                    + [freq[(code + 1, 0)]])


def alone(code):
    """Settings at fine 0 with one node alone a code above all-node code."""
    rows = []
    for node in range(NODES):
        row = (tuple(code + (index == node) for index in range(NODES)), 0)
        if row not in between(code):
            rows.append(row)
    return rows


def chains(boundaries):
    """Settings of the single-node steps at the chosen boundaries.

    Adjacent boundaries form one chain, from all-node code k at fine 0
    through the settings between each code and the next, so the steps of C
    are measured inside one transient. The chain starts with its first
    setting twice, so the one measured settles for a whole setting longer
    after the jump from the chain before, and the sum-law settings follow
    its end, because each of them opens large cells.
    """
    codes = sorted(set(boundaries))
    if any(not 0 <= code < 255 for code in codes):
        raise ValueError(f"a boundary of {codes} is outside 0 to 254")
    rows = []
    for index, code in enumerate(codes):
        if index == 0 or codes[index - 1] != code - 1:
            rows += [(code, 0), (code, 0)]
        rows += between(code) + [(code + 1, 0)]
        if index == len(codes) - 1 or codes[index + 1] != code + 1:
            first = index
            while first > 0 and codes[first - 1] == codes[first] - 1:
                first -= 1
            for each in codes[first:index + 1]:
                if each in SUM_LAW:
                    rows += alone(each)
    return rows


def mean_code(code):
    return float(np.mean(tune.node_codes(code)))


def slow_period(code):
    return 1e-9 * (SLOW_T0 + SLOW_SLOPE * mean_code(code))


def opens(previous, code):
    """True when a coarse switch of any node opens from previous to code."""
    return any(before & ~after for before, after in zip(tune.node_codes(previous),
                                                         tune.node_codes(code)))


def settle_periods(previous, row):
    """Settling before the window, in periods of the new setting.

    A coarse switch that opens leaves its bottom plate floating, and the ring
    takes about a period longer to settle than after a switch closes. Open
    fine units creep less, and a switch that closes has settled within
    about 25 ps of its code edge.
    """
    if previous is None:
        return STARTUP
    if opens(previous[0], row[0]):
        return SETTLE_OPEN
    return SETTLE if previous[1] > row[1] else SETTLE_CLOSE


def dwell(previous, row, period):
    """Time a setting is held, from the predicted period of the setting."""
    return (settle_periods(previous, row) + PERIODS + WAIT) * MARGIN * period


def schedule(rows, period, lead=0.0):
    """Start, settled time and end of every setting of one transient.

    period maps a setting to its predicted period in seconds. The first
    setting holds from time 0, where the ring starts from its initial
    condition, and settles for lead seconds where that is longer than its
    start-up periods.
    """
    starts, settled, ends = [], [], []
    t, previous = 0.0, None
    for row in rows:
        expected = MARGIN * period[row]
        if not expected > 0:
            raise waves.WaveError(f"setting {row}: predicted period {period[row]}")
        extra = 0.0 if previous is not None else max(0.0, lead - STARTUP * expected)
        starts.append(t)
        settled.append(t + extra + settle_periods(previous, row) * expected)
        t += extra + dwell(previous, row, period[row])
        ends.append(t)
        previous = row
    return starts, settled, ends


def max_step(rows, period):
    """50 steps in the shortest predicted period, and never over 3.3 ps."""
    return min(STEP_MAX, min(period[row] for row in rows) / STEPS_CYCLE)


def split(rows, parts, cost=None):
    """Contiguous, non-empty chunks of about equal cost (equal by default)."""
    parts = max(1, min(parts, len(rows)))
    cost = np.ones(len(rows)) if cost is None else np.asarray(cost, dtype=float)
    if cost.shape != (len(rows),) or not np.all(cost > 0):
        raise ValueError("one positive cost a setting is needed")
    total = np.cumsum(cost)
    bounds = [0]
    for part in range(1, parts):
        cut = int(np.searchsorted(total, total[-1] * part / parts)) + 1
        bounds.append(min(max(cut, bounds[-1] + 1), len(rows) - (parts - part)))
    bounds.append(len(rows))
    return [rows[low:high] for low, high in zip(bounds[:-1], bounds[1:])]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(corner, name, rows, starts, stop, step):
    """The ring_codes.sp deck through the settings rows, each from its start."""
    vdd = corner.vdd
    codes = [tune.node_codes(code) for code, _ in rows]
    lines = []
    for node in range(NODES):
        for bit in reversed(range(8)):
            levels = [(each[node] >> bit) & 1 for each in codes]
            lines.append(f"vc{node}_{bit} cs{node}_{bit} 0 "
                         f"{sim.code_wave(levels, starts, vdd)}")
    sources = {"coarse": "\n".join(lines)}
    levels = [1 if fine else 0 for _, fine in rows]
    sources["fine"] = f"vf fs 0 {sim.code_wave(levels, starts, vdd)}"
    values = {"tstep": f"{step:.4e}", "tstop": f"{stop:.4e}", "run": name}
    return sim.fill("ring_codes.sp", values, corner=corner.includes(), **sources)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(path, rows, settled, ends, vdd, periods=PERIODS):
    """Frequency of every setting from whole periods inside its window.

    The window runs from the settled time to the end of the setting. Every
    ring node and the tap, on either edge, gives one train of crossings
    spaced a period apart. The train with the most whole periods, a multiple
    of periods, is taken, and of equal ones the train that starts latest.
    A count of periods that is a multiple of periods can cancel a load that
    alternates from cycle to cycle. The prescaler's input buffer leaves osc
    no such load, so one period a setting is measured.
    """
    t, wave = waves.read_wrdata(path, SIGNALS)
    trains = [waves.crossings(t, wave[name], vdd / 2, edge)
              for name in SIGNALS for edge in EDGES]
    freq = {}
    for row, begin, end in zip(rows, settled, ends):
        best = None
        for train in trains:
            inside = train[(train > begin) & (train < end)]
            count = (len(inside) - 1) // periods * periods
            if count < periods:
                continue
            if best is None or (count, inside[0]) > (best[0], best[1][0]):
                best = (count, inside)
        if best is None:
            raise waves.ShortWindow(f"code {row[0]} fine {row[1]}: fewer than "
                                    f"{periods} whole periods in its window")
        count, inside = best
        freq[row] = count / (inside[count] - inside[0])
    return freq


class SlowerThanPlanned(waves.WaveError):
    """A ring slower than the schedule of its run allowed for."""


def check_schedule(freq, period):
    """Largest measured period over its prediction, minus one.

    A ring slower than the schedule allowed for would have settled for less
    than its share of periods, so it fails the run.
    """
    worst = max(1 / (freq[row] * period[row]) for row in freq) - 1
    if worst > MARGIN - 1:
        raise SlowerThanPlanned(f"a period exceeds its prediction by {100 * worst:.2f}%, "
                                f"more than the {100 * (MARGIN - 1):.0f}% margin")
    return worst


def run_pilot(run):
    """Pilot settings measured on the slow model of the period.

    run(slow) measures the pilot with the settings held for the periods of
    slow. A ring slower than the model, as at ss with the wires doubled,
    leaves a window short of a whole period or a period over its prediction,
    depending on where its edges fall, and either way the pilot runs again
    with every setting held SLOWER times as long.
    """
    slow = {row: slow_period(row[0]) for row in PILOT}
    try:
        pilot = run(slow)
        check_schedule(pilot, slow)
        return pilot
    except (waves.ShortWindow, SlowerThanPlanned) as error:
        print(f"note: pilot: {error}; run again with every setting held {SLOWER:g} times as long",
              flush=True)
    slow = {row: SLOWER * period for row, period in slow.items()}
    pilot = run(slow)
    check_schedule(pilot, slow)
    return pilot


def model_terms(code, fine):
    """Constant, each bit's share of the five nodes, and the fine bank."""
    codes = tune.node_codes(code)
    return ([1.0] + [sum((each >> bit) & 1 for each in codes) / NODES for bit in range(8)]
            + [fine / 31])


def fit_periods(freq, rows):
    """Period of each setting of rows from the pilot settings.

    The period is taken as a constant, one weight per closed coarse bit and
    one for the fine bank, fitted by least squares.
    """
    pilot = list(freq)
    matrix = np.array([model_terms(*row) for row in pilot])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise waves.WaveError("pilot settings do not fix every bit weight")
    values = np.array([1 / freq[row] for row in pilot])
    weights = np.linalg.lstsq(matrix, values, rcond=None)[0]
    period = {row: float(np.dot(model_terms(*row), weights)) for row in rows}
    if min(period.values()) <= 0:
        raise waves.WaveError("pilot fit gives a non-positive period")
    return period


def fine_span(freq):
    """Worst fine span over the larger adjacent all-node step, and its code."""
    worst, where = np.inf, None
    for code in range(256):
        span = freq[(code, 0)] - freq[(code, 31)]
        steps = []
        if code > 0:
            steps.append(abs(freq[(code - 1, 0)] - freq[(code, 0)]))
        if code < 255:
            steps.append(abs(freq[(code, 0)] - freq[(code + 1, 0)]))
        ratio = span / max(steps)
        if ratio < worst:
            worst, where = ratio, code
    return worst, where


def node_runs(runs):
    """Boundary of every set of single-node steps in runs, and its run.

    runs is a list of measured settings, one dict a transient. A boundary
    whose settings between are run in part, or without both all-node ends,
    is a garbled run and fails.
    """
    found = {}
    for index, freq in enumerate(runs):
        for code in range(255):
            present = [row in freq for row in between(code)]
            if not any(present):
                continue
            if not all(present) or (code, 0) not in freq or (code + 1, 0) not in freq:
                raise waves.WaveError(f"boundary {code} to {code + 1}: "
                                      f"{sum(present)} of {NODES - 1} staggered settings "
                                      "or an all-node end missing")
            if code in found:
                raise waves.WaveError(f"boundary {code} to {code + 1} run twice")
            found[code] = freq
    return found


def steps_of_c(sweep, runs=()):
    """Frequency fall of every step of C, C to C + 1, at fine 0, and its source.

    At a boundary whose single-node steps were run, each step is measured
    inside its run. Elsewhere each of the five steps is a fifth of the
    all-node step of the sweep.
    """
    steps, measured = np.zeros(TOP), np.zeros(TOP, dtype=bool)
    chained = node_runs(runs)
    for code in range(255):
        if code in chained:
            steps[NODES * code:NODES * code + NODES] = -np.diff(boundary_chain(chained[code], code))
            measured[NODES * code:NODES * code + NODES] = True
        else:
            steps[NODES * code:NODES * code + NODES] = (sweep[(code, 0)]
                                                        - sweep[(code + 1, 0)]) / NODES
    return steps, measured


def predicted(sweep):
    """Frequency at fine 0, fifth of every all-node step and the smaller fine
    span of each boundary's two all-node codes, from the sweep."""
    low = np.array([sweep[(code, 0)] for code in range(256)])
    span = low - np.array([sweep[(code, 31)] for code in range(256)])
    return low, (low[:-1] - low[1:]) / NODES, np.minimum(span[:-1], span[1:])


def choose(sweep, excess, largest=None):
    """Boundaries whose single-node steps must be run.

    A node's step may exceed a fifth of its all-node step by excess, in parts
    of the frequency, so every boundary whose fifth plus excess reaches the
    largest step of C is run: largest, the largest measured in parts of the
    frequency, or before any is run, the largest fifth. The RATIO_COUNT
    boundaries of the lowest predicted fine span in steps of C and the
    sum-law boundaries are run as well.
    """
    low, fifth, reach = predicted(sweep)
    relative = np.abs(fifth) / low[:-1]
    top = relative.max() if largest is None else largest
    chosen = set(SUM_LAW)
    chosen |= {int(code) for code in np.flatnonzero(relative + excess >= top)}
    ratio = np.full(len(fifth), np.inf)
    np.divide(reach, np.abs(fifth), out=ratio, where=fifth != 0)
    chosen |= {int(code) for code in np.argsort(ratio, kind="stable")[:RATIO_COUNT]}
    return chosen


def node_excess(runs):
    """Largest excess of one node's step over the mean step of its boundary,
    in parts of the frequency, over the boundaries run."""
    chained = node_runs(runs)
    if not chained:
        raise waves.WaveError("no single-node steps were run")
    worst = -np.inf
    for code, freq in chained.items():
        chain = boundary_chain(freq, code)
        steps = -np.diff(chain)
        worst = max(worst, float((steps.max() - steps.mean()) / chain[0]))
    return worst


def fine_span_c(sweep, runs=()):
    """Worst fine span over the larger adjacent step of C, and its C.

    The span between two all-node codes is the smaller of theirs, because
    only the all-node codes run at fine 31.
    """
    span = np.array([sweep[(code, 0)] - sweep[(code, 31)] for code in range(256)])
    steps, _ = steps_of_c(sweep, runs)
    worst, where = np.inf, None
    for total in range(TOP + 1):
        code = total // NODES
        reach = span[code] if total % NODES == 0 else min(span[code], span[code + 1])
        adjacent = []
        if total > 0:
            adjacent.append(abs(steps[total - 1]))
        if total < TOP:
            adjacent.append(abs(steps[total]))
        ratio = reach / max(adjacent)
        if ratio < worst:
            worst, where = ratio, total
    return worst, where


def span_floor(sweep, runs, excess):
    """Lowest fine span in steps of C that any code can have.

    The measured figure where the single-node steps were run, and elsewhere
    the boundary's smaller span over a fifth of its all-node step plus
    excess, returned with the boundary (None for the measured figure).
    """
    worst, _ = fine_span_c(sweep, runs)
    low, fifth, reach = predicted(sweep)
    chained = node_runs(runs)
    where = None
    for code in range(255):
        if code in chained:
            continue
        bound = reach[code] / (abs(fifth[code]) + excess * low[code])
        if bound < worst:
            worst, where = bound, code
    return worst, where


def sum_law(runs):
    """Largest period error of a node-coded setting against the sum law, in %.

    The all-node periods at fine 0 of the same run are interpolated linearly
    at the same sum of node codes. Returns the error and its setting.
    """
    worst, where = None, None
    for freq in runs:
        for row, value in freq.items():
            code, fine = row
            if isinstance(code, (int, np.integer)):
                continue
            if fine != 0:
                raise waves.WaveError(f"node-coded setting {row} is not at fine 0")
            total = sum(tune.node_codes(code))
            low, part = divmod(total, NODES)
            below = 1 / freq[(low, 0)]
            above = 1 / freq[(low + 1, 0)] if part else below
            expected = below + part / NODES * (above - below)
            error = 100 * abs(1 / value - expected) / expected
            if worst is None or error > worst:
                worst, where = error, row
    if worst is None:
        raise waves.WaveError("no node-coded setting to check the sum law on")
    return worst, where


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulate(corner, name, rows, period, step, periods=PERIODS, lead=0.0):
    starts, settled, ends = schedule(rows, period, lead)
    text = deck(corner, name, rows, starts, ends[-1], step)
    sim.run(corner.folder, name, text)
    return measure(corner.folder / f"{name}.ring.txt", rows, settled, ends,
                   corner.vdd, periods)


def main():
    corner = sim.Corner()
    began = time.process_time()

    # pilot on the slow model, one period a setting is enough to predict
    step = min(STEP_MAX, FAST_T0 * 1e-9 / STEPS_CYCLE)
    pilot = run_pilot(lambda slow: simulate(corner, "pilot", PILOT, slow, step, 1))

    # every all-node code at both fine ends
    rows = settings()
    period = fit_periods(pilot, rows)
    cost = [dwell(previous, row, period[row]) / max_step([row], period)
            for previous, row in zip([None] + rows[:-1], rows)]
    sweep = {}
    for index, chunk in enumerate(split(rows, CHUNKS, cost)):
        sweep.update(simulate(corner, f"ring{index}", chunk, period, max_step(chunk, period)))
    error = check_schedule(sweep, period)

    # single-node steps where the sweep shows they can set a figure, and
    # again wherever the measured excess or largest step asks for more; the
    # fastest codes go in a run of their own, so the shorter step they need
    # does not hold for the slow ones
    try:
        runs, done, excess, largest = [], set(), EXCESS, None
        while True:
            wanted = sorted(choose(sweep, excess, largest) - done)
            if not wanted:
                break
            period.update(fit_periods(pilot, chains(wanted)))
            fast = [code for code in wanted if max_step(chains([code]), period) < STEP_MAX]
            for part in (fast, [code for code in wanted if code not in fast]):
                if not part:
                    continue
                rows = chains(part)
                name = f"steps{len(runs)}"
                runs.append(simulate(corner, name, rows, period, max_step(rows, period),
                                     lead=LEAD_IN))
                error = max(error, check_schedule(runs[-1], period))
                print(f"note: {name}: single-node steps at boundaries "
                      f"{', '.join(str(code) for code in part)}", flush=True)
            done |= set(wanted)
            seen = node_excess(runs)
            excess = max(EXCESS, seen)
            steps, measured = steps_of_c(sweep, runs)
            largest = max(abs(steps[c]) / sweep[(c // NODES, 0)]
                          for c in np.flatnonzero(measured))

        span_all, code = fine_span(sweep)
        span_c, total = fine_span_c(sweep, runs)
        floor, floor_code = span_floor(sweep, runs, excess)
        law, law_row = sum_law(runs)
    except KeyError as missing:
        raise waves.WaveError(f"setting {missing} was not measured") from None

    lines = ["code fine0_ghz fine31_ghz"]
    lines += [f"{c} {sweep[(c, 0)] / 1e9:.6f} {sweep[(c, 31)] / 1e9:.6f}" for c in range(256)]
    (corner.folder / "tuning.txt").write_text("\n".join(lines) + "\n")
    lines = ["c step_mhz measured"]
    lines += [f"{c} {steps[c] / 1e6:.4f} {int(measured[c])}" for c in range(TOP)]
    (corner.folder / "steps.txt").write_text("\n".join(lines) + "\n")

    relative = [abs(steps[c]) / sweep[(c // NODES, 0)] for c in range(TOP)]
    biggest = int(np.argmax(relative))
    if not measured[biggest]:
        raise waves.WaveError(f"the largest step of C, at C = {biggest}, was not run node by node")
    sim.figure("fmax_ghz", sweep[(0, 0)] / 1e9)
    sim.figure("fmin_ghz", sweep[(255, 31)] / 1e9)
    sim.figure("fine_span_steps", span_c)
    sim.figure("fine_span_worst_c", total)
    sim.figure("fine_span_floor_steps", floor)
    if floor_code is not None:
        print(f"fine span floor at boundary {floor_code}, not run node by node, with every "
              f"step of C a fifth of the all-node step plus {100 * excess:.3f}% of the frequency",
              flush=True)
    sim.figure("node_step_excess_pct", 100 * seen)
    sim.figure("boundaries_run", len(done))
    sim.figure("fine_span_all_node_steps", span_all)
    sim.figure("fine_span_all_node_worst_code", code)
    sim.figure("step_c_max_pct", 100 * max(relative))
    sim.figure("step_c_max_at", biggest)
    sim.figure("ring_sum_law_pct", law)
    print(f"sum law worst at node codes {law_row[0]}", flush=True)
    sim.figure("period_over_prediction_pct", 100 * error)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("ring", main)
