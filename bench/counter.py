# ----------------------------------------------------------------------------
# counter.py  Ring-cycle count through the synchroniser at the ring's top
# ----------------------------------------------------------------------------

import time

import numpy as np

import blocks
import sim
import waves

SIGNALS = ["osc", "refs", "clk_ref", "div4", "j1", "j0", "g2", "g1", "g0", "h2", "h1", "h0",
           "ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0"]
SAMPLED = ["h2", "h1", "h0", "g2", "g1", "g0", "j1", "j0"]
OUTPUTS = ["ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0"]

# schedule, in ring periods from the pilot
STEPS_CYCLE = 60
STEP_MAX    = 3.3e-12
RING_START  = 0.3e-9     # the ring runs from its .ic within this
REF_START   = 6          # at most four osc rises to the first fall of div4,
                         # one for B to load, one to spare
REF_PERIODS = 1.125      # a ring period and an eighth, so successive samples
                         # step through the four j states and across each
REF_EDGE    = 40e-12
RX_ESTIMATE = 20e-12     # refrx delay, to place the setup sweep

# A j change that reaches the synchroniser inside the spread of its first
# flops' sampling instants (setup sweep, both data senses), widened by this
# on either side, may be counted on either side of the sample.
GUARD = 3e-12

MIN_STEPS  = 64          # two wraps of the count in the long run
PHASE_BINS = 16          # quarter ring periods of the four j states

# Power-up states: j1 j0, counter A and register B (binary), and the master
# and slave bits of the sixteen synchroniser flops. B starts away from A by
# 0, 3, 4 and 5. The first run is the long one.
POWERUP = [((0, 1), 3, 6, 0xffff, 0x0000),
           ((0, 0), 0, 0, 0x0000, 0xffff),
           ((1, 1), 5, 1, 0x5a5a, 0xa5a5),
           ((1, 0), 2, 7, 0xa5a5, 0x5a5a)]
SAMPLES = [60, 8, 8, 8]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def gray(value):
    return value ^ (value >> 1)


def powerup(state, vdd):
    """.ic lines that give every flop its power-up level."""
    (j1, j0), count, shadow, masters, slaves = state
    levels = {}

    # TSPC flops: x and the output hold the output level, y its complement
    def flop(prefix, x, y, q, level):
        levels[f"{prefix}.{x}"] = level
        levels[f"{prefix}.{y}"] = 1 - level
        levels[f"{prefix}.{q}"] = level

    flop("xpre", "xa", "ya", "qa", j0)
    flop("xpre", "xb", "yb", "qb", j1)
    for bit in range(3):
        # graycnt and shadow keep the complement of their bits
        flop("xcnt", f"x{bit}", f"y{bit}", f"g{bit}b", 1 - ((gray(count) >> bit) & 1))
        flop("xshd", f"x{bit}", f"y{bit}", f"h{bit}b", 1 - ((gray(shadow) >> bit) & 1))

    # master-slave flops: m1 and m2 form the master loop, s1 and the output
    # the slave loop
    for index, name in enumerate(SAMPLED):
        for stage, shift in (("a", 0), ("b", 8)):
            master = (masters >> (index + shift)) & 1
            slave = (slaves >> (index + shift)) & 1
            out = f"xsync.s{name}" if stage == "a" else f"c{name}"
            levels[f"xsync.m1{stage}{name}"] = master
            levels[f"xsync.m2{stage}{name}"] = 1 - master
            levels[f"xsync.s1{stage}{name}"] = slave
            levels[out] = 1 - slave

    nodes = sorted(levels)
    lines = []
    for first in range(0, len(nodes), 6):
        lines.append(".ic " + " ".join(f"v({node})={levels[node] * vdd:.4g}"
                                       for node in nodes[first:first + 6]))
    return "\n".join(lines)


def schedule(period, samples):
    """Step, reference timing and stop time of a run of this many samples."""
    step = min(STEP_MAX, period / STEPS_CYCLE)
    ref_period = REF_PERIODS * period
    ref_delay = RING_START + REF_START * period

    # two more edges for the synchroniser's latency, and half a period to read
    stop = ref_delay + (samples + 2.5) * ref_period
    return step, ref_period, ref_delay, stop


def deck(corner, name, state, period, samples):
    step, ref_period, ref_delay, stop = schedule(period, samples)
    values = {"ref_delay": f"{ref_delay:.4e}", "ref_period": f"{ref_period:.4e}",
              "ref_width": f"{ref_period / 2 - REF_EDGE:.4e}", "tstep": f"{step:.3e}",
              "tstop": f"{stop:.4e}", "run": name}
    return sim.fill("counter.sp", values, corner=corner.includes(),
                    powerup=powerup(state, corner.vdd))


# ----------------------------------------------------------------------------
# Count check
# ----------------------------------------------------------------------------

def ring_edges(osc_rises, changes):
    """Time each ring edge reaches the synchroniser, osc rise to j change.

    The first j change after each osc rise and before the next stands for
    that edge. An edge without exactly one is placed at the median delay, so
    a prescaler that skips or doubles shows in the count, not here.
    """
    osc_rises = np.asarray(osc_rises, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    if len(osc_rises) < 2:
        raise waves.WaveError(f"{len(osc_rises)} osc rises, need at least 2")
    bounds = np.append(osc_rises, np.inf)
    first = np.searchsorted(changes, bounds[:-1], side="right")
    after = np.searchsorted(changes, bounds[1:], side="right")
    single = after - first == 1
    if not np.any(single):
        delay = 0.0
    else:
        delay = float(np.median(changes[first[single]] - osc_rises[single]))
    arrive = osc_rises + delay
    arrive[single] = changes[first[single]]
    return np.sort(arrive)


def count_errors(index, mismatch, sample_times, arrivals, window):
    """Samples whose ring count no running offset explains, and mismatches.

    index[k] is the decoded count of the bits sampled at sample_times[k].
    The first sample sets the offset. A ring edge that reaches the
    synchroniser inside window = (early, late) about a sample time may be
    counted on either side, and later samples must agree with the choice.
    A wrong sample restarts the offset, so a lasting slip counts once and a
    single misread sample twice. A mismatch always counts and leaves the
    offset as it was.
    """
    index = np.asarray(index, dtype=int)
    mismatch = np.asarray(mismatch, dtype=bool)
    sample_times = np.asarray(sample_times, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if sample_times.ndim != 1 or len(sample_times) < 2 or index.shape != sample_times.shape \
            or mismatch.shape != sample_times.shape:
        raise waves.WaveError("need one count and one mismatch flag a sample, "
                              "two samples at least")
    for times, what in ((sample_times, "sample times"), (arrivals, "ring edges")):
        if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) <= 0):
            raise waves.WaveError(f"{what} must be increasing, two at least")
    early, late = window
    if not (early <= late and late - early < np.min(np.diff(arrivals)) / 2):
        raise waves.WaveError(f"window {early * 1e12:.1f} to {late * 1e12:.1f} ps is not "
                              "an interval under half a ring period")

    sure = np.searchsorted(arrivals, sample_times + early, side="left")
    possible = np.searchsorted(arrivals, sample_times + late, side="right")

    def offsets(k):
        return {int(index[k] - edges) % waves.RING_MODULUS
                for edges in range(sure[k], possible[k] + 1)}

    errors = int(mismatch[0])
    allowed = offsets(0)
    for k in range(1, len(index)):
        if mismatch[k]:
            errors += 1
            continue
        explained = offsets(k)
        if allowed & explained:
            allowed &= explained
        else:
            errors += 1
            allowed = explained
    return errors


def phase_bins(sample_times, changes, states, period):
    """Bins hit, a quarter ring period each, of the four j states.

    A sample falls in its j state (r 0 to 3) at its time since the last j
    change reached the synchroniser.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    last = np.searchsorted(changes, sample_times, side="right") - 1
    if np.any(last < 0):
        raise waves.WaveError("a sample before any j change")
    quarter = np.floor(4 * (sample_times - changes[last]) / period).astype(int)
    quarter = np.clip(quarter, 0, 3)
    return set((4 * np.asarray(states) + quarter).tolist())


def analyse(t, wave, vdd, period, window):
    """Count errors, ring edges checked, bins hit and the j-to-counter delays."""
    level = vdd / 2
    osc = waves.crossings(t, wave["osc"], level, "rise")
    osc = osc[osc > RING_START]
    changes = {name: np.sort(np.concatenate([waves.crossings(t, wave[name], level, edge)
                                             for edge in ("rise", "fall")]))
               for name in SAMPLED}
    j_changes = np.sort(np.concatenate([changes["j1"], changes["j0"]]))
    arrivals = ring_edges(osc, j_changes)

    # B holds a copy of A from the first fall of div4 after the ring runs
    falls = waves.crossings(t, wave["div4"], level, "fall")
    falls = falls[falls > osc[0]]
    if len(falls) == 0:
        raise waves.WaveError("div4 never falls")
    clock = waves.crossings(t, wave["clk_ref"], level, "rise")
    if len(clock) < 4:
        raise waves.WaveError(f"{len(clock)} reference edges")

    # the outputs after edge k + 1 hold the bits sampled at edge k
    reads = clock[1:] + np.median(np.diff(clock)) / 2
    keep = (clock[:-1] > falls[0] + period) & (reads < t[-1])
    samples = clock[:-1][keep]
    if len(samples) < 2:
        raise waves.WaveError(f"{len(samples)} samples after B was loaded")
    bits = waves.sample_bits(t, [wave[name] for name in OUTPUTS], reads[keep], level)
    index, mismatch = waves.ring_decode(bits)
    errors = count_errors(index, mismatch, samples, arrivals, window)

    steps = int(np.searchsorted(arrivals, samples[-1]) - np.searchsorted(arrivals, samples[0]))
    states = 2 * bits[:, 6] + (bits[:, 6] ^ bits[:, 7])
    bins = phase_bins(samples, j_changes, states, period)
    wraps = int(np.sum(np.diff(index) < 0))

    # every change of A against the nearest rise of j1, of B against the
    # nearest fall, at the synchroniser inputs
    j1_rise = waves.crossings(t, wave["j1"], level, "rise")
    j1_fall = waves.crossings(t, wave["j1"], level, "fall")
    counter = np.concatenate([changes[name] for name in ("g2", "g1", "g0")])
    shadow = np.concatenate([changes[name] for name in ("h2", "h1", "h0")])
    delay_a = nearest_delays(j1_rise, counter[counter > falls[0]])
    delay_b = nearest_delays(j1_fall, shadow[shadow > falls[0]])
    edge_samples = int(np.sum(np.searchsorted(arrivals, samples + window[1], side="right") >
                              np.searchsorted(arrivals, samples + window[0], side="left")))
    return {"errors": errors, "steps": steps, "bins": bins, "wraps": wraps,
            "delay_a": delay_a, "delay_b": delay_b, "edge_samples": edge_samples,
            "samples": len(samples)}


def nearest_delays(causes, effects):
    """Each effect less the cause nearest it in time, so an effect that
    comes first gives a negative delay."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if len(causes) == 0 or len(effects) == 0:
        raise waves.WaveError(f"{len(causes)} j1 edges and {len(effects)} counter changes")
    place = np.searchsorted(causes, effects)
    before = np.clip(place - 1, 0, len(causes) - 1)
    after = np.clip(place, 0, len(causes) - 1)
    pick = np.where(np.abs(effects - causes[before]) <= np.abs(effects - causes[after]),
                    before, after)
    return effects - causes[pick]


def check_coverage(steps, wraps):
    """Fail a long run that holds fewer than two wraps of the count."""
    if steps < MIN_STEPS or wraps < 2:
        raise waves.WaveError(f"the long run checked {steps} ring edges and {wraps} wraps, "
                              f"need {MIN_STEPS} and 2")


# ----------------------------------------------------------------------------
# Count margin
# ----------------------------------------------------------------------------

def sampling_window(brackets, guard):
    """Arrival times about the clock crossing that a first flop may take
    either way: between the latest taken and the earliest missed data edge
    of either sense, widened by the guard."""
    sampling_spread(brackets)
    latest = max(taken for _, taken in brackets.values())
    earliest = min(missed for missed, _ in brackets.values())
    return -latest - guard, -earliest + guard


def sampling_spread(brackets):
    """Widest spread of first-flop sampling instants over both data senses.

    brackets maps each data sense to (latest missed, earliest taken) offset
    of the clock after the data edge, pooled over the bits, so every bit
    and sense samples inside the outer bounds.
    """
    if set(brackets) != {True, False}:
        raise waves.WaveError("setup brackets of both data senses are needed")
    for missed, taken in brackets.values():
        if not missed < taken:
            raise waves.WaveError(f"setup bracket {missed} to {taken} is empty")
    return max(taken for _, taken in brackets.values()) - \
        min(missed for missed, _ in brackets.values())


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = sim.Corner()
    began = time.process_time()
    folder = corner.folder

    # ring period from the block bench's ring deck at the top code
    period = blocks.run_ring_bounded(corner, folder, "pilot", [(0, 0)], corner.vdd)[(0, 0)]

    # first-flop sampling instants of sync2 over bits and data senses
    brackets = blocks.setup_brackets(corner, folder, blocks.SETUP_DELAY + 20e-12 + RX_ESTIMATE)
    spread = sampling_spread(brackets)
    window = sampling_window(brackets, GUARD)
    print(f"note: sync2 setup brackets {format_ps(brackets[True])} ps rising, "
          f"{format_ps(brackets[False])} ps falling; either-side window "
          f"{format_ps(window)} ps about the clk_ref crossing", flush=True)

    results = []
    for run, (state, samples) in enumerate(zip(POWERUP, SAMPLES)):
        name = f"count{run}"
        sim.run(folder, name, deck(corner, name, state, period, samples))
        t, wave = waves.read_wrdata(folder / f"{name}.txt", SIGNALS)
        result = analyse(t, wave, corner.vdd, period, window)
        results.append(result)
        print(f"note: {name}: {result['samples']} samples over {result['steps']} ring edges, "
              f"{result['wraps']} wraps, {result['edge_samples']} inside the window, "
              f"{result['errors']} errors", flush=True)

    delay_a = min(float(np.min(result["delay_a"])) for result in results)
    delay_b = min(float(np.min(result["delay_b"])) for result in results)
    print(f"note: j1 to A at least {delay_a * 1e12:.1f} ps, to B {delay_b * 1e12:.1f} ps, "
          f"sampling spread {spread * 1e12:.2f} ps", flush=True)

    bins = set().union(*(result["bins"] for result in results))
    sim.figure("count_errors", sum(result["errors"] for result in results))
    sim.figure("steps_checked", sum(result["steps"] for result in results))
    sim.figure("phase_bins_missed", PHASE_BINS - len(bins))
    sim.figure("count_margin_ps", (min(delay_a, delay_b) - spread) * 1e12)
    sim.figure("ring_ghz", 1e-9 / period)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)
    check_coverage(results[0]["steps"], results[0]["wraps"])


def format_ps(pair):
    return f"{pair[0] * 1e12:.2f} to {pair[1] * 1e12:.2f}"


if __name__ == "__main__":
    sim.entry("counter", main)
