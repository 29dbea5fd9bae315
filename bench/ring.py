# ----------------------------------------------------------------------------
# ring.py  Ring tuning range and fine span over every code
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import waves

CHUNKS      = 8
SIGNALS     = ["osc", "n0", "n1", "n2", "n3", "n4"]
EDGES       = ("rise", "fall")

# schedule, in periods of the setting
PERIODS     = 1       # whole periods measured
SETTLE_OPEN = 1.0     # after a change that opens a coarse switch
SETTLE      = 0.5     # after any other change
STARTUP     = 3.0     # before the first setting of a transient
WAIT        = 0.15    # for the first ring node crossing after settling
MARGIN      = 1.03    # on the predicted period

# A slow code would allow a longer step, but steps of 5 ps and more stall
# Newton at the fast edges of the tap buffer and the prescaler, which do not
# slow down with the ring.
STEP_MAX    = 3.3e-12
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
         "* clock gates on div4, 27 fins of graycnt and shadow",
         "Cd4 div4 0 {1.5f*cap_scale}",
         "Nns1 s1 osc 0 0 nmos_rvt l=20n nfin=1",
         "Nps1 s1 osc vdd vdd pmos_rvt l=20n nfin=2",
         "Nns2 s2 s1 0 0 nmos_rvt l=20n nfin=3",
         "Nps2 s2 s1 vdd vdd pmos_rvt l=20n nfin=9",
         "Cws1 s1 0 {wire_ff*1f*cap_scale}",
         "* gate of the spine's third stage, 36 fins",
         "Cs3 s2 0 {2f*cap_scale}"]

def settings():
    """Every coarse code at fine 0 and at fine 31, in code order."""
    return [(code, fine) for code in range(256) for fine in (0, 31)]


def slow_period(code):
    return 1e-9 * (SLOW_T0 + SLOW_SLOPE * code)


def settle_periods(previous, row):
    """Settling before the window, in periods of the new setting.

    A coarse switch that opens leaves its bottom plate floating, and the ring
    takes about a period longer to settle than after a switch closes.
    """
    if previous is None:
        return STARTUP
    return SETTLE_OPEN if previous[0] & ~row[0] else SETTLE


def dwell(previous, row, period):
    """Time a setting is held, from the predicted period of the setting."""
    return (settle_periods(previous, row) + PERIODS + WAIT) * MARGIN * period


def schedule(rows, period):
    """Start, settled time and end of every setting of one transient.

    period maps a setting to its predicted period in seconds. The first
    setting holds from time 0, where the ring starts from its initial
    condition.
    """
    starts, settled, ends = [], [], []
    t, previous = 0.0, None
    for row in rows:
        expected = MARGIN * period[row]
        if not expected > 0:
            raise waves.WaveError(f"setting {row}: predicted period {period[row]}")
        starts.append(t)
        settled.append(t + settle_periods(previous, row) * expected)
        t += dwell(previous, row, period[row])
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
    sources = {}
    for bit in range(8):
        levels = [(code >> bit) & 1 for code, _ in rows]
        sources[f"coarse{bit}"] = f"vc{bit} cs{bit} 0 {sim.code_wave(levels, starts, vdd)}"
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


def check_schedule(freq, period):
    """Largest measured period over its prediction, minus one.

    A ring slower than the schedule allowed for would have settled for less
    than its share of periods, so it fails the run.
    """
    worst = max(1 / (freq[row] * period[row]) for row in freq) - 1
    if worst > MARGIN - 1:
        raise waves.WaveError(f"a period exceeds its prediction by {100 * worst:.2f}%, "
                              f"more than the {100 * (MARGIN - 1):.0f}% margin")
    return worst


def model_terms(code, fine):
    return [1.0] + [(code >> bit) & 1 for bit in range(8)] + [fine / 31]


def fit_periods(freq):
    """Period of every setting from the pilot settings.

    The period is taken as a constant, one weight per closed coarse bit and
    one for the fine bank, fitted by least squares.
    """
    rows = sorted(freq)
    matrix = np.array([model_terms(*row) for row in rows])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise waves.WaveError("pilot settings do not fix every bit weight")
    values = np.array([1 / freq[row] for row in rows])
    weights = np.linalg.lstsq(matrix, values, rcond=None)[0]
    period = {row: float(np.dot(model_terms(*row), weights)) for row in settings()}
    if min(period.values()) <= 0:
        raise waves.WaveError("pilot fit gives a non-positive period")
    return period


def fine_span(freq):
    """Worst fine span over the larger adjacent coarse step, and its code."""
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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulate(corner, name, rows, period, step, periods=PERIODS):
    starts, settled, ends = schedule(rows, period)
    text = deck(corner, name, rows, starts, ends[-1], step)
    sim.run(corner.folder, name, text)
    return measure(corner.folder / f"{name}.ring.txt", rows, settled, ends,
                   corner.vdd, periods)


def main():
    corner = sim.Corner()
    began = time.process_time()

    # pilot on the slow model, one period a setting is enough to predict
    slow = {row: slow_period(row[0]) for row in PILOT}
    step = min(STEP_MAX, FAST_T0 * 1e-9 / STEPS_CYCLE)
    try:
        pilot = simulate(corner, "pilot", PILOT, slow, step, 1)
    except waves.ShortWindow as error:
        print(f"note: pilot: {error}; run again with every setting held {SLOWER:g} times as long",
              flush=True)
        slow = {row: SLOWER * period for row, period in slow.items()}
        pilot = simulate(corner, "pilot", PILOT, slow, step, 1)
    check_schedule(pilot, slow)
    period = fit_periods(pilot)

    rows = settings()
    cost = []
    for previous, row in zip([None] + rows[:-1], rows):
        cost.append(dwell(previous, row, period[row]) / max_step([row], period))
    freq = {}
    for index, chunk in enumerate(split(rows, CHUNKS, cost)):
        freq.update(simulate(corner, f"ring{index}", chunk, period, max_step(chunk, period)))
    error = check_schedule(freq, period)

    span, code = fine_span(freq)
    lines = ["code fine0_ghz fine31_ghz"]
    lines += [f"{c} {freq[(c, 0)] / 1e9:.6f} {freq[(c, 31)] / 1e9:.6f}" for c in range(256)]
    (corner.folder / "tuning.txt").write_text("\n".join(lines) + "\n")

    sim.figure("fmax_ghz", freq[(0, 0)] / 1e9)
    sim.figure("fmin_ghz", freq[(255, 31)] / 1e9)
    sim.figure("fine_span_steps", span)
    sim.figure("fine_span_worst_code", code)
    sim.figure("period_over_prediction_pct", 100 * error)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("ring", main)
