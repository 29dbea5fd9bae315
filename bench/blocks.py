# ----------------------------------------------------------------------------
# blocks.py  Transistor block measurements for the model fit
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

import ring
import sim
import waves

FINE_UNITS = 31
NODES      = 5
BITS       = 8
C_TOP      = NODES * 255

# ring settings as (C, fine); C off a multiple of 5 staggers the node codes
# by one, which puts the fit on the sum of the node codes
FIT = ([(5 * code, 0) for code in (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)] +
       [(427, 0), (639, 0), (853, 0)] +
       [(0, 31), (322, 31), (641, 31), (958, 31)])
SUPPLY = [(0, 0), (161, 0), (322, 31), (639, 0), (962, 31)]
LEAN_SUPPLY = [(639, 0)]
SPREAD = [(31, 24), (158, 8), (262, 20), (359, 4), (526, 28), (750, 16), (947, 12),
          (1201, 16)]
EDGE_HZ = (3.0e9, 1.5e9)

STEP     = 3.3e-12
STARTUP  = 1.0e-9
SETTLE   = 0.8          # periods after a code change
WINDOW   = 3.1          # periods measured, at least three rising edges
MARGIN   = 1.25         # on a fitted period estimate

# pessimistic period bounds in ns, linear in the all-node code C/5
SLOW_T0, SLOW_SLOPE = 0.30, 0.0075
FAST_T0, FAST_SLOPE = 0.12, 0.0026

# reference and synchroniser runs, the reference delays as written in
# blocks_chain.sp and blocks_setup.sp
REF_DELAY    = 1e-9
CHAIN_STOP   = 9.6e-9
SKIP         = 2e-9
SETUP_DELAY  = 0.3e-9
SETUP_LOOK   = 0.35e-9
SETUP_STOP   = 0.75e-9
SETUP_SPAN   = (-100e-12, 120e-12)
SETUP_EDGES  = 24
SYNC_BITS    = ["h2", "h1", "h0", "g2", "g1", "g0", "j1", "j0"]
SYNC_OUTPUTS = ["c" + bit for bit in SYNC_BITS]


# ----------------------------------------------------------------------------
# Ring periods
# ----------------------------------------------------------------------------

def slow_period(code, fine=0):
    return 1e-9 * (SLOW_T0 + SLOW_SLOPE * code / NODES)


def fast_period(code, fine=0):
    return 1e-9 * (FAST_T0 + FAST_SLOPE * code / NODES)


def node_codes(code):
    """8-bit code of each ring node for the staggered code C."""
    if not 0 <= code <= C_TOP:
        raise waves.WaveError(f"coarse code {code} is outside 0 to {C_TOP}")
    return [(code + node) // NODES for node in range(NODES)]


def code_sources(rows, starts, vdd, active_low=False):
    """Code line sources by deck slot, each line taking its level of every row."""
    sources = {}
    codes = [node_codes(code) for code, _ in rows]
    for node in range(NODES):
        for bit in range(BITS):
            name = f"{node}_{bit}"
            levels = [((nodes[node] >> bit) & 1) ^ active_low for nodes in codes]
            sources[f"coarse{name}"] = f"vc{name} cs{name} 0 {sim.code_wave(levels, starts, vdd)}"
    for unit in range(FINE_UNITS):
        levels = [1 if unit < fine else 0 for _, fine in rows]
        sources[f"fine{unit}"] = f"vf{unit} fs{unit} 0 {sim.code_wave(levels, starts, vdd)}"
    return sources


def coarse_lines(sources, driven):
    """Coarse code lines of the ring deck from the sources of code_sources.

    Direct lines reach the switch gates through 500 ohm. Driven lines are
    active low and reach them through 200 ohm and one bankdrv block a node,
    as the logic drives clockgen, because the drivers' output devices let an
    open switch's gate follow its bottom plate, which lightens the open
    cells (doc/failures.rst note 55).
    """
    lines = []
    for node in range(NODES):
        for bit in range(BITS):
            name = f"{node}_{bit}"
            target = f"cn{name} 200" if driven else f"c{name} 500"
            lines += [sources[f"coarse{name}"], f"rc{name} cs{name} {target}",
                      f"cwc{name} c{name} 0 {{wire_ff*1f*cap_scale}}"]
    if driven:
        for node in range(NODES):
            codes = " ".join(f"cn{node}_{bit}" for bit in range(BITS - 1, -1, -1))
            gates = " ".join(f"c{node}_{bit}" for bit in range(BITS - 1, -1, -1))
            lines.append(f"xdc{node} {codes} {gates} vdd 0 bankdrv")
    return "\n".join(lines)


def ring_deck(corner, name, rows, supply, slow, fast, window=WINDOW, driven=False,
              startup=STARTUP):
    """Ring with its real loads, settings stepped inside one transient.

    slow and fast bound the period of a setting: slow sets its dwell, fast
    the time step; window is the periods measured of each setting. Driven
    decks hold one coarse code, because a bank driver opens a bit about
    2 ns after its code edge at ss, later than a setting's settle time.
    """
    if driven and len({code for code, _ in rows}) != 1:
        raise waves.WaveError("a deck through the bank drivers holds one coarse code")
    starts, t = [], startup
    for code, fine in rows:
        starts.append(t)
        t += (SETTLE + window) * slow(code, fine)
    stop = t
    step = min(STEP, min(fast(code, fine) for code, fine in rows) / 50)
    values = {"supply": f"{supply:.6g}", "tstep": f"{step:.3e}", "tstop": f"{stop:.4e}",
              "run": name}
    sources = code_sources(rows, starts, supply, active_low=driven)
    fine = {key: value for key, value in sources.items() if key.startswith("fine")}
    text = sim.fill("blocks_ring.sp", values, corner=corner.includes(),
                    coarse=coarse_lines(sources, driven), **fine)
    return text, starts, stop


def ring_periods(path, rows, starts, stop, supply, slow, multiple=2):
    """Mean period of each setting over its window, in seconds, over a
    multiple of `multiple` whole periods."""
    t, wave = waves.read_wrdata(path, ["osc"])
    rise = waves.crossings(t, wave["osc"], supply / 2, "rise")
    ends = list(starts[1:]) + [stop]
    periods = []
    for (code, fine), begin, end in zip(rows, starts, ends):
        inside = rise[(rise > begin + SETTLE * slow(code, fine)) & (rise < end)]
        if len(inside) < 3:
            raise waves.ShortWindow(f"coarse {code} fine {fine}: {len(inside)} edges in its window")

        # an even count of periods, because the prescaler's first stage
        # loads every other ring cycle differently, or a multiple of four,
        # the cycle of the Johnson prescaler's state
        whole = multiple * ((len(inside) - 1) // multiple)
        if whole < multiple:
            raise waves.ShortWindow(f"coarse {code} fine {fine}: {len(inside)} edges "
                                    f"in its window, fewer than {multiple + 1}")
        periods.append((inside[whole] - inside[0]) / whole)
    return periods


def run_ring(corner, folder, name, rows, supply, slow, fast, window=WINDOW, multiple=2,
             driven=False, startup=STARTUP):
    rows = sorted(set(rows))
    text, starts, stop = ring_deck(corner, name, rows, supply, slow, fast, window, driven,
                                   startup)
    sim.run(folder, name, text)
    periods = ring_periods(folder / f"{name}.txt", rows, starts, stop, supply, slow, multiple)
    return dict(zip(rows, periods))


def run_ring_bounded(corner, folder, name, rows, supply):
    """run_ring between the design bounds of the period, run again with every
    window ring.SLOWER times as long when a setting is slower than the bound,
    as at ss with the wires doubled."""
    try:
        return run_ring(corner, folder, name, rows, supply, slow_period, fast_period)
    except waves.ShortWindow as error:
        print(f"note: {name}: {error}; run again with every window "
              f"{ring.SLOWER:g} times as long", flush=True)
        slower = lambda code, fine=0: ring.SLOWER * slow_period(code, fine)
        return run_ring(corner, folder, name, rows, supply, slower, fast_period)


def design_row(code, fine):
    """t0, the share of nodes with each bit set, and the fine code."""
    codes = node_codes(code)
    shares = [sum((node >> bit) & 1 for node in codes) / NODES for bit in range(BITS)]
    return [1.0] + shares + [float(fine)]


def linear_fit(periods):
    """Least-squares t0, w0..w7, kf; returns a period function."""
    settings = list(periods)
    matrix = np.array([design_row(code, fine) for code, fine in settings])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise waves.WaveError("ring settings do not fix every bank weight")
    values = np.array([periods[setting] for setting in settings])
    weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return lambda code, fine: float(np.dot(design_row(code, fine), weights))


def code_for(period, frequency, fine=16):
    """Code C whose period at this fine code is nearest 1/frequency."""
    return min(range(C_TOP + 1), key=lambda code: abs(period(code, fine) - 1 / frequency))


def held_out(period, extra=(), spread=True):
    rows = [(code_for(period, frequency), 16) for frequency in EDGE_HZ]
    rows += (SPREAD if spread else []) + [tuple(setting) for setting in extra]
    for code, fine in rows:
        if not (0 <= code <= C_TOP and 0 <= fine <= FINE_UNITS):
            raise waves.WaveError(f"ring setting coarse {code} fine {fine} is out of range")
    return sorted(set(rows) - set(FIT))


# ----------------------------------------------------------------------------
# Delays along the count path and the spine
# ----------------------------------------------------------------------------

def chain_deck(corner, name, code, fine):
    """Reference, ring, prescaler, counter, synchroniser and spine at one setting."""
    values = {"ref_high": f"{corner.vdd:.6g}", "tstop": f"{CHAIN_STOP:.4e}", "run": name}
    return sim.fill("blocks_chain.sp", values, corner=corner.includes(),
                    **code_sources([(code, fine)], [0.0], corner.vdd))


CHAIN = ["refs", "clk_ref", "osc", "div4", "j1", "j0", "g2", "g1", "g0", "h2", "h1", "h0",
         "ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0", "leaf0"]


def latest_before(causes, effects):
    """Delay from the latest cause at or before each effect."""
    causes = np.asarray(causes)
    index = np.searchsorted(causes, effects, side="right") - 1
    if np.any(index < 0):
        raise waves.WaveError("an effect comes before any cause")
    return np.asarray(effects) - causes[index]


def bit_changes(t, wave, names, level, after):
    times = np.concatenate([np.concatenate([waves.crossings(t, wave[name], level, edge)
                                            for edge in ("rise", "fall")]) for name in names])
    return np.sort(times[times > after])


def consistent(values, what, spread=0.25):
    """Mean of repeated delays that must agree with each other."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise waves.WaveError(f"{what}: no edges measured")
    mean = float(np.mean(values))
    if mean <= 0 or np.ptp(values) > spread * mean + 2e-12:
        raise waves.WaveError(f"{what}: delays {values * 1e12} ps disagree")
    return mean


def chain_delays(t, wave, vdd):
    level = vdd / 2
    rise = {name: waves.crossings(t, wave[name], level, "rise") for name in CHAIN}
    fall = {name: waves.crossings(t, wave[name], level, "fall") for name in CHAIN}

    # reference edges: source to clk_ref, both rising
    clock = rise["clk_ref"][rise["clk_ref"] > REF_DELAY / 2]
    t_rx = consistent(latest_before(rise["refs"], clock), "refrx")

    osc = rise["osc"]
    div4 = rise["div4"][rise["div4"] > SKIP]
    t_pre = consistent(latest_before(osc, div4), "prescaler")

    # j bits at the synchroniser inputs, one change every osc rise; each bit
    # and sense has its own delay, so the mean of those seen
    steps = latest_before(osc, bit_changes(t, wave, ["j1", "j0"], level, SKIP))
    if len(steps) < 2 or steps.min() <= 0 or steps.max() > np.diff(osc).min():
        raise waves.WaveError(f"prescaler j: delays {steps * 1e12} ps out of range")
    t_j = float(np.mean(steps))

    # each Gray bit and sense has its own delay, so the mean of those seen
    gray = bit_changes(t, wave, ["g2", "g1", "g0"], level, SKIP)
    counts = latest_before(rise["div4"], gray)
    if len(counts) < 2 or counts.min() <= 0 or counts.max() > 0.5 * np.diff(div4).min():
        raise waves.WaveError(f"graycnt: delays {counts * 1e12} ps out of range")
    t_cnt = float(np.mean(counts))

    # shadow bits after the falls of div4, the same way
    copies = bit_changes(t, wave, ["h2", "h1", "h0"], level, SKIP)
    loads = latest_before(fall["div4"], copies)
    if len(loads) < 2 or loads.min() <= 0 or loads.max() > 0.5 * np.diff(div4).min():
        raise waves.WaveError(f"shadow: delays {loads * 1e12} ps out of range")
    t_shd = float(np.mean(loads))

    # synchroniser output, first change after each clk_ref edge past start-up
    sync = bit_changes(t, wave, SYNC_OUTPUTS, level, SKIP)
    delays = []
    for edge in clock[clock > SKIP]:
        after = sync[(sync > edge) & (sync < edge + 1e-9)]
        if len(after):
            delays.append(after[0] - edge)
    t_sync = consistent(delays, "sync2")

    # leaf edges against the latest osc edge of either sense; one sense must
    # pair with every leaf edge, which holds while the spine delay stays under
    # half a ring period
    leaf = np.sort(np.concatenate([rise["leaf0"], fall["leaf0"]]))
    leaf = leaf[leaf > SKIP]
    osc_edges = np.concatenate([osc, fall["osc"]])
    sense = np.concatenate([np.ones(len(osc)), -np.ones(len(fall["osc"]))])
    order = np.argsort(osc_edges)
    osc_edges, sense = osc_edges[order], sense[order]
    index = np.searchsorted(osc_edges, leaf, side="right") - 1
    if np.any(index < 0):
        raise waves.WaveError("spine: a leaf edge before any osc edge")
    leaf_sense = np.where(np.isin(leaf, rise["leaf0"]), 1, -1)
    inverting = sense[index] != leaf_sense
    if inverting.any() and not inverting.all():
        raise waves.WaveError("spine: leaf edges pair with osc edges of both senses")
    t_leaf = consistent(leaf - osc_edges[index], "spine")
    delays = {"t_rx_ps": t_rx, "t_pre_ps": t_pre, "t_j_ps": t_j, "t_cnt_ps": t_cnt,
              "t_shd_ps": t_shd, "t_sync_ps": t_sync, "t_leaf_ps": t_leaf}
    spans = {"j": (steps.min(), steps.max()), "graycnt": (counts.min(), counts.max()),
             "shadow": (loads.min(), loads.max())}
    return delays, bool(inverting[0]), spans


# ----------------------------------------------------------------------------
# Synchroniser sampling offset
# ----------------------------------------------------------------------------
# Several copies of refrx and sync2 share one reference source, each bit with
# its own data edge. A bit captured by the first flop had its edge before the
# sampling point, so the boundary between captured and missed offsets is the
# setup time.

def setup_deck(corner, name, edges):
    """edges: one (time, rising) pair per bit, eight bits a copy."""
    width = len(SYNC_BITS)
    if len(edges) % width:
        raise waves.WaveError("setup edges must fill whole synchroniser copies")
    copies = len(edges) // width
    vdd = corner.vdd
    lines, probes = [], []
    for copy in range(copies):
        inputs = " ".join(f"d{copy}_{bit}" for bit in SYNC_BITS)
        outputs = " ".join(f"q{copy}_{bit}" for bit in SYNC_BITS)
        lines += [f"rref{copy} refs ref{copy} 100",
                  f"cref{copy} ref{copy} 0 30f",
                  f"xrx{copy} ref{copy} ck{copy} vdd 0 refrx",
                  f"xsy{copy} ck{copy} {inputs} {outputs} vdd 0 sync2"]
        probes.append(f"ck{copy}")
        for slot, bit in enumerate(SYNC_BITS):
            when, rising = edges[width * copy + slot]
            old, new = (0.0, vdd) if rising else (vdd, 0.0)
            wave = sim.pwl([(0.0, old), (when - 10e-12, old), (when + 10e-12, new)])
            lines += [f"vd{copy}_{bit} ds{copy}_{bit} 0 {wave}",
                      f"rd{copy}_{bit} ds{copy}_{bit} d{copy}_{bit} 1k",
                      f"cwd{copy}_{bit} d{copy}_{bit} 0 {{wire_ff*1f*cap_scale}}"]
            probes += [f"d{copy}_{bit}", f"xsy{copy}.s{bit}"]
    saved = " ".join(f"v({probe})" for probe in probes)
    values = {"ref_high": f"{vdd:.6g}", "tstop": f"{SETUP_STOP:.4e}", "run": name}
    text = sim.fill("blocks_setup.sp", values, corner=corner.includes(),
                    copies="\n".join(lines), probes=f".save {saved}",
                    write=f"wrdata {{$run}}.txt {saved}")
    return text, probes


def captured(t, wave, probes, edges, vdd):
    """Offsets (clock minus data edge) and whether the first flop took the new value."""
    width = len(SYNC_BITS)
    results = []
    for slot, (_, rising) in enumerate(edges):
        copy, bit = slot // width, SYNC_BITS[slot % width]
        clock = waves.crossings(t, wave[f"ck{copy}"], vdd / 2, "rise")
        data = waves.crossings(t, wave[f"d{copy}_{bit}"], vdd / 2, "rise" if rising else "fall")
        if len(clock) != 1 or len(data) != 1:
            raise waves.WaveError(f"setup copy {copy} bit {bit}: {len(clock)} clock and "
                                  f"{len(data)} data edges")
        held = waves.sample_bits(t, [wave[f"xsy{copy}.s{bit}"]], [clock[0] + SETUP_LOOK], vdd / 2)[0, 0]
        results.append((clock[0] - data[0], rising, bool(held) == rising))
    return results


def boundary(results, rising):
    """Setup bracket of one data sense from (offset, rising, taken) results."""
    points = sorted((offset, taken) for offset, sense, taken in results if sense == rising)
    missed = [offset for offset, taken in points if not taken]
    taken = [offset for offset, taken in points if taken]
    if not missed or not taken:
        raise waves.WaveError("setup: the data edges do not bracket the sampling point")
    if max(missed) > min(taken):
        raise waves.WaveError("setup: captured and missed offsets interleave")
    return max(missed), min(taken)


def setup_brackets(corner, folder, clock_estimate):
    """Latest missed and earliest taken offset of each data sense, pooled
    over every bit of the copies. Two rounds: a wide sweep, then a fine one
    inside each bracket."""
    per_sense = SETUP_EDGES // 2

    def sweep(name, spans):
        edges = []
        for rising in (True, False):
            low, high = spans[rising]
            for offset in np.linspace(low, high, per_sense):
                edges.append((clock_estimate - offset, rising))
        text, probes = setup_deck(corner, name, edges)
        sim.run(folder, name, text)
        t, wave = waves.read_wrdata(folder / f"{name}.txt", probes)
        results = captured(t, wave, probes, edges, corner.vdd)
        return {rising: boundary(results, rising) for rising in (True, False)}

    # A clock estimate off by more than the span, as with a slow receiver at
    # ss with the wires doubled, leaves the first sweep on one side of the
    # sampling point, so it is swept once more over three times the span.
    low, high = SETUP_SPAN
    try:
        brackets = sweep("setup0", {True: SETUP_SPAN, False: SETUP_SPAN})
    except waves.WaveError as error:
        if "do not bracket" not in str(error):
            raise
        middle, half = (low + high) / 2, 1.5 * (high - low)
        low, high = middle - half, middle + half
        print(f"note: setup0: {error}; swept again over {low * 1e12:.0f} to "
              f"{high * 1e12:.0f} ps", flush=True)
        brackets = sweep("setup0_wide", {True: (low, high), False: (low, high)})

    # An edge at a bracket's own end, taken or missed by a few fs, can resolve
    # the other way beside other edges in a new deck, so a fine sweep that no
    # longer brackets is run again one coarse step wider on each side.
    try:
        return sweep("setup1", brackets)
    except waves.WaveError as error:
        if "do not bracket" not in str(error):
            raise
        step = (high - low) / (per_sense - 1)
        print(f"note: setup1: {error}; swept again {step * 1e12:.1f} ps wider on each side",
              flush=True)
        return sweep("setup1_wide", {rising: (bracket[0] - step, bracket[1] + step)
                                     for rising, bracket in brackets.items()})


def setup_time(corner, folder, clock_estimate):
    """Setup time of each data sense, the middle of its bracket."""
    brackets = setup_brackets(corner, folder, clock_estimate)
    return {rising: sum(bracket) / 2 for rising, bracket in brackets.items()}


# ----------------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------------

def measure(corner, folder, extra=(), lean=False):
    """Block measurement table at this corner and notes for the log.

    extra adds ring settings of the caller's own, measured as held-out rows.
    A lean table holds only the two held-out settings at the edges of the
    band and one setting at the lowered supply, the least that model/fit.py
    takes, for benches whose rows read neither the fit error nor the
    supply gain.
    """
    vdd = corner.vdd
    droop = float(corner.params.get("droop_v", "nan"))
    if not droop > 0:
        raise sim.SimError("corner parameter droop_v is missing or not positive")

    # fit settings, then the held-out ones chosen from a first fit
    fit = run_ring_bounded(corner, folder, "ring_fit", FIT, vdd)
    period = linear_fit(fit)
    estimate = lambda code, fine: MARGIN * period(code, fine)
    quick = lambda code, fine: period(code, fine) / MARGIN
    rows = held_out(period, extra, spread=not lean)
    check = run_ring(corner, folder, "ring_held", rows, vdd, estimate, quick)
    lowered = vdd - droop
    supply_scale = lambda code, fine: 1.2 * estimate(code, fine)
    low = run_ring(corner, folder, "ring_supply", LEAN_SUPPLY if lean else SUPPLY, lowered,
                   supply_scale, quick)

    ring = [{"coarse": code, "fine": fine, "vdd": vdd, "period_ps": value * 1e12, "role": "fit"}
            for (code, fine), value in sorted(fit.items())]
    ring += [{"coarse": code, "fine": fine, "vdd": lowered, "period_ps": value * 1e12,
              "role": "fit"} for (code, fine), value in sorted(low.items())]
    ring += [{"coarse": code, "fine": fine, "vdd": vdd, "period_ps": value * 1e12,
              "role": "held_out"} for (code, fine), value in sorted(check.items())]

    # delays at the 1.5 GHz setting, where half a ring period exceeds the spine delay
    code = code_for(period, EDGE_HZ[1])
    sim.run(folder, "chain", chain_deck(corner, "chain", code, 16))
    t, wave = waves.read_wrdata(folder / "chain.txt", CHAIN)
    delays, inverting, spans = chain_delays(t, wave, vdd)
    clock_estimate = SETUP_DELAY + 20e-12 + delays["t_rx_ps"]
    setup = setup_time(corner, folder, clock_estimate)
    delays["t_setup_ps"] = (setup[True] + setup[False]) / 2

    notes = [f"ring: {len(fit)} fit settings, {len(low)} at {lowered:.4f} V, {len(check)} held out",
             f"delays at C {code} fine 16; spine {'inverts' if inverting else 'keeps'} the osc sense",
             *[f"{block} delays {low * 1e12:.1f} to {high * 1e12:.1f} ps by bit and sense, "
               "mean taken" for block, (low, high) in spans.items()],
             f"refrx from the 50% point of the source before 100 ohm and 30 fF",
             f"sync2 setup {setup[True] * 1e12:.2f} ps for rising data, "
             f"{setup[False] * 1e12:.2f} ps for falling data, by two sweeps of "
             f"{SETUP_EDGES // 2} edges each"]
    table = {"corner": corner.name, "vdd": vdd, "temp": corner.temp,
             "cap_scale": corner.cap_scale, "wire_ff": corner.wire_ff,
             "ring": ring,
             "delays_ps": {key: value * 1e12 for key, value in delays.items()}}
    return table, notes


def measure_shared(corner, folder):
    """A lean measure() in the bench's own folder, for the loop and jitter
    benches, which run the model at its nominal supply and report no fit
    error.

    Every bench measures its own table, so no figure rests on a run of
    another bench.
    """
    return measure(corner, Path(folder), lean=True)


def write(table, path):
    path.write_text(json.dumps(table, indent=1) + "\n")
