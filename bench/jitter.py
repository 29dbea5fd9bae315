# ----------------------------------------------------------------------------
# jitter.py  Leaf jitter estimate, phase noise and ring figure of merit
# ----------------------------------------------------------------------------
# ngspice devices are silent in a transient, so no run here shows random
# jitter. The random parts are estimates from kick sensitivities and .noise
# at bias points along the cycle. The loop part is deterministic motion of
# the fitted model.

import math
import time

import numpy as np

import blocks
import budget
import model
import modelrun
import sim
import tune
import waves

TARGET      = 3.0e9
FINE        = 16            # written out in jitter_ring.sp
TARGET_WORD = 768
SETTLE      = 2.0e-9
TIMING_FROM = 4.0e-9         # the period still creeps up by 0.1 ps before this
TIMING_PERIODS = 8
BIAS_POINTS = 20            # along one period, for every device group

# kicks
RING_KICKS   = 20           # over the five ring nodes, one phase grid
BUFFER_KICKS = 8            # around the transition that makes a leaf rise
TAIL_LIMIT   = 0.2          # of the peak, at either end of a buffer span
Q_KICK       = 0.05e-15     # C, under 1% of a ring node's swing charge
KICK_RISE    = 0.5e-12
KICK_FLAT    = 1.0e-12
RING_WINDOW  = 2            # leaf periods a kick owns
BUFFER_WINDOW = 2
LINEAR_TOL   = 0.05

# noise decks
NOISE_START  = 1e3
NOISE_STOP   = 1e10
NOISE_PER_DEC = 5
FIT_STOP     = 1e9          # induced gate noise lifts the spectrum above this

# model run for the loop line
COLD_CYCLES  = 8000
LOCK_CYCLES  = 3000         # reference cycles kept after lock and settling
LOCK_SETTLE  = 500
LOOP_BANDWIDTH = 0.5e6      # lowest the loop may have; slower wander is tracked

LEAF = "leaf0"
ACC_CYCLES = 8

# staggered coarse code C
NODES = 5
C_TOP = 1275


class Device:
    """One path device line of the netlist, or a group of equal ones."""

    def __init__(self, name, drain, gate, source, bulk, model, length, fins):
        self.name = name
        self.terminals = (drain, gate, source, bulk)
        self.model = model
        self.length = length
        self.fins = fins
        self.count = 1
        self.source_class = None

    @property
    def key(self):
        return self.terminals + (self.model, self.length, self.fins)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt_lines(text, name):
    """Port list and body lines of one subcircuit, continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, ports = None, None
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports = [field for field in fields[2:] if "=" not in field]
            body = []
        elif body is not None and fields[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise sim.SimError(f"subcircuit {name} is not in the netlist")


def devices_of(body):
    """Kit transistors written directly in a subcircuit body."""
    found = []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "Nn":
            continue
        if len(fields) < 6:
            raise sim.SimError(f"device line cannot be read: {line!r}")
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            length = params["l"]
            fins = int(params["nfin"])
        except (KeyError, ValueError):
            raise sim.SimError(f"device line without a plain l and nfin: {line!r}") from None
        found.append(Device(fields[0], *fields[1:5], fields[5], length, fins))
    return found


def trace(devices, start, stop):
    """Nets from start back through drain-to-gate steps, in path order.

    The walk ends at a net in stop or on a net already seen, which closes a
    ring.
    """
    path, net = [], start
    while net not in stop and net not in path:
        path.append(net)
        gates = {device.terminals[1] for device in devices if device.terminals[0] == net}
        if len(gates) != 1:
            raise sim.SimError(f"net {net} is driven from {len(gates)} gate nets, not one")
        net = gates.pop()
    return path, net


def top_name(net, ports, connections, instance):
    """Top-level name of a subcircuit net in one instance."""
    if net in ports:
        return connections[ports.index(net)]
    if net in ("0", "gnd"):
        return "0"
    return f"{instance}.{net}"


RING_CONNECTIONS = ([f"c{node}_{bit}" for node in range(NODES) for bit in range(7, -1, -1)] +
                    [f"f{unit}" for unit in range(30, -1, -1)] + ["osc", "rvdd", "0"])
SPINE_CONNECTIONS = ["osc"] + [f"leaf{index}" for index in range(15, -1, -1)] + ["fab", "0"]


class ClockPath:
    """Devices from the ring to leaf0, grouped, with their source classes."""

    def __init__(self, netlist_text):
        self.groups = []

        ports, body = subckt_lines(netlist_text, "ring")
        if len(ports) != len(RING_CONNECTIONS):
            raise sim.SimError(f"ring has {len(ports)} ports, expected {len(RING_CONNECTIONS)}")
        ring_devices = devices_of(body)
        tap = ports[RING_CONNECTIONS.index("osc")]
        chain, closing = trace(ring_devices, tap, set(ports) - {tap})
        if closing not in chain:
            raise sim.SimError("the ring tap does not lead back into a ring")
        loop = chain[chain.index(closing):]
        self._add(ring_devices, [tap], "tap", ports, RING_CONNECTIONS, "xr")
        self._add(ring_devices, loop, "ring", ports, RING_CONNECTIONS, "xr")
        self.ring_nodes = [top_name(net, ports, RING_CONNECTIONS, "xr") for net in loop]

        ports, body = subckt_lines(netlist_text, "spine")
        if len(ports) != len(SPINE_CONNECTIONS):
            raise sim.SimError(f"spine has {len(ports)} ports, expected {len(SPINE_CONNECTIONS)}")
        spine_devices = devices_of(body)
        leaf = ports[SPINE_CONNECTIONS.index(LEAF)]
        chain, closing = trace(spine_devices, leaf, set(ports) - {leaf})
        if top_name(closing, ports, SPINE_CONNECTIONS, "xs") != "osc":
            raise sim.SimError(f"the path from {LEAF} ends at {closing}, not at the spine input")
        self._add(spine_devices, [leaf], "leaves", ports, SPINE_CONNECTIONS, "xs")
        self._add(spine_devices, chain[1:], "spine", ports, SPINE_CONNECTIONS, "xs")

        # buffer nodes in signal order, osc first
        self.buffer_nodes = ["osc"] + [top_name(net, ports, SPINE_CONNECTIONS, "xs")
                                       for net in reversed(chain)]

    def _add(self, devices, drains, source_class, ports, connections, instance):
        grouped = {}
        for device in devices:
            if device.terminals[0] not in drains:
                continue
            terminals = [top_name(net, ports, connections, instance)
                         for net in device.terminals]
            mapped = Device(f"{instance}.{device.name}", *terminals,
                            device.model, device.length, device.fins)
            if mapped.key in grouped:
                grouped[mapped.key].count += 1
            else:
                mapped.source_class = source_class
                grouped[mapped.key] = mapped
        if not grouped:
            raise sim.SimError(f"no {source_class} devices found")
        self.groups += grouped.values()

    def nets(self):
        return sorted({net for group in self.groups for net in group.terminals} - {"0"})


# ----------------------------------------------------------------------------
# Transient decks
# ----------------------------------------------------------------------------

def kick_source(name, node, times, charge):
    """One current source into node, a short trapezoid of charge at each time."""
    height = charge / (KICK_RISE + KICK_FLAT)
    points = [(0.0, 0.0)]
    for centre in sorted(times):
        start = centre - KICK_FLAT / 2 - KICK_RISE
        points += [(start, 0.0), (start + KICK_RISE, height),
                   (start + KICK_RISE + KICK_FLAT, height),
                   (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return f"{name} 0 {node} {sim.pwl(points)}"


def ring_deck(corner, name, code, stop, saves, ic, kicks=(), power=False):
    """Ring on its own supply net, spine, leaves and prescaler.

    code is an all-node code or five node codes, as tune.coarse_lines takes
    them. ic names the two ring nodes that start low and high. kicks holds
    (node, time, charge). The ring takes its supply through a 0 V source from
    the fabric supply, so its current can be read.
    """
    by_node = {}
    for node, when, charge in kicks:
        by_node.setdefault((node, charge), []).append(when)
    sources = [kick_source(f"ik{index}", node, times, charge)
               for index, ((node, charge), times) in enumerate(by_node.items())]

    vectors = [f"v({net})" for net in saves]
    if power:
        vectors.append("i(vring)")
    values = {"tstop": f"{stop:.4e}", "run": name}
    return sim.fill("jitter_ring.sp", values,
                    corner=corner.includes(),
                    coarse="\n".join(tune.coarse_lines(code)),
                    kicks="\n".join(sources),
                    ic=f".ic v({ic[0]})=0 v({ic[1]})={{vdd}}",
                    save=f".save {' '.join(vectors)}",
                    write=f"wrdata {{$run}}.txt {' '.join(vectors)}")


# ----------------------------------------------------------------------------
# Timing of the unkicked run
# ----------------------------------------------------------------------------

class Timing:
    """Leaf edge grid and the crossing of every kicked node on it."""

    def __init__(self, t, wave, path, vdd):
        every = waves.crossings(t, wave[LEAF], vdd / 2, "rise")
        rise = every[every > SETTLE]
        if len(rise) < 4:
            raise waves.WaveError(f"{len(rise)} {LEAF} edges after the settling time")

        # eight periods, two whole cycles of the prescaler state, so a load
        # that follows the state cancels from the grid
        late = every[every > TIMING_FROM][:TIMING_PERIODS + 1]
        if len(late) < TIMING_PERIODS + 1:
            raise waves.WaveError(f"{len(late) - 1} {LEAF} periods after "
                                  f"{TIMING_FROM * 1e9:.1f} ns, need {TIMING_PERIODS}")
        self.period = float((late[-1] - late[0]) / TIMING_PERIODS)
        self.first = float(rise[0])
        self.edges = late

        # ring nodes from their own rising crossing
        self.crossing, self.width = {}, {}
        for node in path.ring_nodes:
            crossings = waves.crossings(t, wave[node], vdd / 2, "rise")
            self.crossing[node] = float(crossings[crossings > self.first][0])

        # buffer nodes from the crossing that makes the next-but-one leaf edge
        for node in path.buffer_nodes:
            target = rise[2]
            found = []
            for edge in ("rise", "fall"):
                times = waves.crossings(t, wave[node], vdd / 2, edge)
                times = times[times <= target]
                if len(times):
                    found.append((times[-1], edge))
            if not found:
                raise waves.WaveError(f"{node} does not switch before {LEAF} rises")
            when, edge = max(found)
            if not target - when < self.period / 2:
                raise waves.WaveError(f"{node} switches {1e12 * (target - when):.0f} ps "
                                      f"before {LEAF} rises, more than half a period")
            low = waves.crossings(t, wave[node], 0.1 * vdd, edge)
            high = waves.crossings(t, wave[node], 0.9 * vdd, edge)
            near = lambda times: float(times[np.argmin(np.abs(times - when))])
            self.crossing[node] = float(when)
            self.width[node] = abs(near(high) - near(low))

    def offset(self, when):
        """Time after the last leaf edge of the grid, in [0, period)."""
        return float(np.mod(when - self.first, self.period))


def buffer_span(timing, path, node):
    """Phases around a buffer node's crossing over which a kick moves the leaf.

    A kick counts until the next node of the chain has switched, because
    that stage is still deciding its edge. The leaf is the last node.
    """
    start = -2 * timing.width[node]
    chain = path.buffer_nodes
    if node == chain[-1]:
        return start, 0.5 * timing.width[node]
    following = chain[chain.index(node) + 1]
    return start, (timing.crossing[following] - timing.crossing[node]
                   + timing.width[following])


def kick_plan(timing, path):
    """Kicks as (node, phase, window), the phase from the node's own crossing.

    Ring nodes share one phase grid: kick k goes to node k mod 5 at phase
    k/RING_KICKS of a period, so the five nodes together sample the cycle
    finely. Buffer kicks span the node's transition that makes a leaf rise.
    """
    plan = []
    for index in range(RING_KICKS):
        node = path.ring_nodes[index % len(path.ring_nodes)]
        plan.append((node, index * timing.period / RING_KICKS, RING_WINDOW))
    for node in path.buffer_nodes:
        for phase in np.linspace(*buffer_span(timing, path, node), BUFFER_KICKS):
            plan.append((node, float(phase), BUFFER_WINDOW))

    # twice-charge kicks go first: a ring node at its crossing and half a
    # period later, and every buffer node nearest its transition
    chosen = [min(plan[:RING_KICKS], key=lambda item: abs(item[1] - phase))
              for phase in (0.0, timing.period / 2)]
    for node in path.buffer_nodes:
        chosen.append(min((item for item in plan if item[0] == node),
                          key=lambda item: abs(item[1])))
    return chosen + [item for item in plan if item not in chosen], len(chosen)


GUARD = KICK_RISE + KICK_FLAT / 2 + 0.5e-12
EDGE_MARGIN = 2e-12          # for the grid's drift from the kicked runs


def schedule(timing, plan):
    """Absolute kick times, each kick in its own run of leaf periods, with
    the grid times of its first and settled edges."""
    times, firsts, ends, cursor = [], [], [], 1
    for node, phase, window in plan:
        offset = timing.offset(timing.crossing[node] + phase)
        if offset < GUARD + EDGE_MARGIN:
            offset += timing.period
        times.append(timing.first + cursor * timing.period + offset)
        firsts.append(timing.first + (cursor + 1) * timing.period)
        cursor += window
        ends.append(timing.first + cursor * timing.period)
    return times, firsts, ends


# ----------------------------------------------------------------------------
# Kick sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(reference, kicked, firsts, windows):
    """Leaf edge shifts of each kick on its first edge and settled, and the
    drift of that first edge from its grid time.

    reference and kicked are the leaf edges of the unkicked and kicked runs,
    and firsts the grid times of the edges each kick comes just before.
    Shifts are taken against the edge before the first, which carries the
    settled shifts of earlier kicks. The settled shift is read window - 1
    edges after the first.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.ndim != 1 or kicked.shape != reference.shape or len(reference) < 3:
        raise waves.WaveError(f"{len(kicked)} kicked edges against {len(reference)} unkicked")
    delta = kicked - reference
    half = float(np.median(np.diff(reference))) / 2
    results, last = [], -1
    for when, window in zip(firsts, windows):
        first = int(np.argmin(np.abs(reference - when)))
        drift = reference[first] - when
        if abs(drift) > half / 2:
            raise waves.WaveError(f"no leaf edge near {when * 1e9:.4f} ns")
        if first - 1 < max(last, 0):
            raise waves.WaveError(f"kick before {when * 1e9:.4f} ns falls inside the previous window")
        settled = first + window - 1
        if settled >= len(reference):
            raise waves.WaveError(f"kick before {when * 1e9:.4f} ns has no settled edge")
        base = delta[first - 1]
        results.append((delta[first] - base, delta[settled] - base, drift))
        last = settled
    return results


def sensitivities(plan, shifts, charge):
    """Settled and edge sensitivities (s/C) by node, against the node phase.

    The whole waveform drifts with its leaf edge, so a kick's phase from its
    node is the planned one less that drift.
    """
    table = {}
    for (node, phase, _), (first, settled, drift) in zip(plan, shifts):
        table.setdefault(node, []).append((phase - drift, settled / charge,
                                           (first - settled) / charge))
    return {node: np.array(sorted(rows)) for node, rows in table.items()}


def ring_isf(sensitivity, ring_nodes):
    """One ring sensitivity against the phase from a node's own rising crossing.

    The ring nodes are taken as equal, so the kicks of all five fill one
    phase grid.
    """
    rows = np.concatenate([sensitivity[node] for node in ring_nodes])
    return rows[np.argsort(rows[:, 0])]


def span_tail(sensitivity, nodes):
    """Largest first-edge shift at either end of a span, against its peak."""
    worst = 0.0
    for node in nodes:
        shift = np.abs(sensitivity[node][:, 1] + sensitivity[node][:, 2])
        if not shift.max() > 0:
            raise waves.WaveError(f"kicks on {node} moved no leaf edge")
        worst = max(worst, max(shift[0], shift[-1]) / shift.max())
    return float(worst)


def write_isf(path, sensitivity):
    lines = ["# leaf edge shift per kick charge, against the phase from the node's crossing",
             "node phase_ps settled_ps_fc edge_ps_fc"]
    for node, rows in sensitivity.items():
        lines += [f"{node} {1e12 * phase:.3f} {1e-3 * settled:.5f} {1e-3 * edge:.5f}"
                  for phase, settled, edge in rows]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Device noise along the cycle
# ----------------------------------------------------------------------------

def bias_phases(timing, group, path):
    """Phases from the drain's own crossing, and the integration weights."""
    drain = group.terminals[0]
    if drain in path.ring_nodes:
        phases = np.arange(BIAS_POINTS) * timing.period / BIAS_POINTS
        return phases, np.full(BIAS_POINTS, timing.period / BIAS_POINTS)
    phases = np.linspace(*buffer_span(timing, path, drain), BIAS_POINTS)
    step = phases[1] - phases[0]
    weights = np.full(BIAS_POINTS, step)
    weights[[0, -1]] = step / 2
    return phases, weights


def noise_deck(corner, name, entries):
    """Every device alone on DC sources, its drain current read by a 0 V
    source into a 1 ohm CCVS, and one noise analysis per device."""
    lines, analyses = [], []
    for index, (group, volts) in enumerate(entries):
        drain, gate, source, bulk = group.terminals
        nodes = []
        for role, net in zip("dgsb", (drain, gate, source, bulk)):
            if net == "0":
                nodes.append("0")
                continue
            node = f"{role}{index}"
            supply = f"{node}s" if role == "d" else node
            lines.append(f"v{role}{index} {supply} 0 dc {volts[net]:.6f}")
            nodes.append(node)
        lines.append(f"vi{index} d{index}s d{index} 0")
        lines.append(f"N{index} {' '.join(nodes)} {group.model} l={group.length} nfin={group.fins}")
        lines.append(f"h{index} o{index} 0 vi{index} 1")
        analyses.append(f"noise v(o{index}) vin dec {NOISE_PER_DEC} "
                        f"{NOISE_START:.0e} {NOISE_STOP:.0e}")
    spectra = " ".join(f"noise{2 * index + 1}.onoise_spectrum" for index in range(len(entries)))
    return sim.fill("jitter_noise.sp", {"run": name},
                    corner=corner.includes(),
                    devices="\n".join(lines),
                    analyses="\n".join(analyses),
                    write=f"wrdata {{$run}}.txt {spectra}")


def device_noise(corner, path, timing, t, wave):
    """Thermal level and flicker coefficient of every group at its bias points."""
    phases = {group.name: bias_phases(timing, group, path) for group in path.groups}
    decks = {}
    for point in range(BIAS_POINTS):
        entries = []
        for group in path.groups:
            when = timing.crossing[group.terminals[0]] + phases[group.name][0][point]
            if not t[0] <= when <= t[-1]:
                raise waves.WaveError(f"bias point at {when * 1e9:.4f} ns is outside the run")
            volts = {net: float(np.interp(when, t, wave[net]))
                     for net in group.terminals if net != "0"}
            entries.append((group, volts))
        decks[f"noise_{point:02d}"] = noise_deck(corner, f"noise_{point:02d}", entries)
    run_pairs(corner.folder, decks)

    names = [group.name for group in path.groups]
    thermal = {name: np.zeros(BIAS_POINTS) for name in names}
    flicker = {name: np.zeros(BIAS_POINTS) for name in names}
    worst = 0.0
    for point in range(BIAS_POINTS):
        f, spectra = waves.read_wrdata(corner.folder / f"noise_{point:02d}.txt", names)
        for name in names:
            white, pink, error = budget.fit_noise(f, spectra[name] ** 2, FIT_STOP)
            thermal[name][point], flicker[name][point] = white, pink
            worst = max(worst, error)
    return phases, thermal, flicker, worst


def run_pairs(folder, decks):
    """Run decks two at a time, each ngspice on one thread."""
    names = list(decks)
    for index in range(0, len(names), 2):
        batch = names[index:index + 2]
        started = [(name, sim.start(folder, name, decks[name])) for name in batch]
        for name, process in started:
            sim.finish(folder, name, process)


def run_matched(folder, decks):
    """Run decks two at a time on one time step.

    Kicked and unkicked runs are compared edge by edge, so a solver stall in
    any of them reruns all of them with the same shorter step.
    """
    for attempt in range(sim.RETRIES + 1):
        try:
            return run_pairs(folder, decks)
        except sim.SimError as error:
            if not sim.STALL.search(str(error)) or attempt == sim.RETRIES:
                raise
            step = float(sim.TRAN.search(next(iter(decks.values()))).group(1))
            decks = {name: sim.TRAN.sub(f".tran {0.9 * step:.4e}", deck, count=1)
                     for name, deck in decks.items()}
            print(f"note: a kick run stalled, all run again with a {0.9 * step:.3e} s step",
                  flush=True)


# ----------------------------------------------------------------------------
# Loop motion in the model
# ----------------------------------------------------------------------------

def model_periods(params, log):
    """Ring period in each reference cycle from the codes and the fitted law.

    The log's coarse column is C, node i holds floor((C + i) / 5), and w_k
    is the weight of bit k on all five nodes, so each node adds a fifth.
    """
    coarse = np.asarray(log["coarse"])
    if coarse.dtype.kind not in "iu" or np.any(coarse < 0) or np.any(coarse > C_TOP):
        raise waves.WaveError(f"a coarse code of the log is not an integer from 0 to {C_TOP}")
    ps = params["t0_ps"] + params["kf_ps"] * np.asarray(log["fine"], dtype=float)
    for node in range(NODES):
        code = (coarse + node) // NODES
        ps = ps + sum(params[f"w{bit}_ps"] * ((code >> bit) & 1) for bit in range(8)) / NODES
    return ps * 1e-12


def loop_line(corner, folder):
    """Deterministic period motion of the locked loop in the fitted model."""
    table, notes = blocks.measure_shared(corner, folder)
    blocks.write(table, folder / "blocks.json")
    for note in notes:
        print(f"blocks: {note}", flush=True)
    fit = model.fit(folder)
    params = folder / "params.txt"
    modelrun.build(folder)
    log = modelrun.run(folder, "lock", params, target=TARGET_WORD, cycles=COLD_CYCLES)
    locked = np.flatnonzero(log["locked"] == 1)
    if len(locked) == 0:
        raise waves.WaveError(f"the model did not lock within {COLD_CYCLES} cycles")
    start = int(locked[0]) + LOCK_SETTLE
    if len(log["locked"]) - start < LOCK_CYCLES:
        raise waves.WaveError(f"{len(log['locked']) - start} cycles in lock after settling, "
                              f"need {LOCK_CYCLES}")
    window = slice(start, None)
    if np.any(log["locked"][window] != 1):
        raise waves.WaveError("the model lost lock in the window of the loop line")
    reference = 1 / float(corner.params["fref"])
    periods = model_periods(model.read_params(params), {key: log[key][window]
                                                        for key in ("coarse", "fine")})
    period_rms, acc_rms = budget.loop_motion(periods, reference, ACC_CYCLES)

    # the model's own ring phase as a check on the period law
    phase = np.diff(log["ring_phase"][start - 1:])
    check, _ = budget.loop_motion(reference / phase, reference, ACC_CYCLES)
    print(f"loop line: model at T = {TARGET_WORD}, locked at cycle {int(log['cycle'][locked[0]])}, "
          f"{len(periods)} reference cycles from cycle {int(log['cycle'][start])}, "
          f"C {int(log['coarse'][-1])} fine {int(log['fine'][-1])}; rms period deviation "
          f"{1e12 * period_rms:.3f} ps from the codes and the period law, "
          f"{1e12 * check:.3f} ps from the model's ring phase; deterministic motion "
          "from the model, not random jitter", flush=True)
    return period_rms, acc_rms, fit


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def leaf_edges(corner, name, cut):
    t, wave = waves.read_wrdata(corner.folder / f"{name}.txt", [LEAF])
    if t[-1] < cut:
        raise waves.WaveError(f"{name} ends at {t[-1] * 1e9:.3f} ns, before {cut * 1e9:.3f} ns")
    rise = waves.crossings(t, wave[LEAF], corner.vdd / 2, "rise")
    return rise[rise < cut]


def ring_power(t, wave, timing, vdd):
    inside = (t >= timing.edges[0]) & (t <= timing.edges[-1])
    if len(timing.edges) < 3 or np.count_nonzero(inside) < 10:
        raise waves.WaveError("fewer than two whole periods for the ring power")
    current = np.trapezoid(wave["i(vring)"][inside], t[inside]) / np.ptp(t[inside])
    return vdd * current


def main():
    corner = sim.Corner()
    began = time.process_time()
    folder = corner.folder
    path = ClockPath(corner.netlist.read_text())
    ic = (path.ring_nodes[0], path.ring_nodes[-1])

    # all-node code for 3.0 GHz, every node on it
    tuner = tune.Tuner(corner)
    code = tuner.coarse_for(TARGET, FINE)

    # unkicked run for timing, bias points and ring power
    saves = path.nets()
    stop = TIMING_FROM + (TIMING_PERIODS + 1.5) / tuner.frequency(code, FINE)
    sim.run(folder, "bias", ring_deck(corner, "bias", code, stop, saves, ic, power=True))
    t, wave = waves.read_wrdata(folder / "bias.txt", saves + ["i(vring)"])
    timing = Timing(t, wave, path, corner.vdd)
    f0 = 1 / timing.period
    ring_w = ring_power(t, wave, timing, corner.vdd)

    # kicks at q and a reference run with the same breakpoints, then the
    # first kicks again at 2q for linearity
    plan, linear = kick_plan(timing, path)
    times, firsts, ends = schedule(timing, plan)
    windows = [window for _, _, window in plan]
    cut = ends[-1] + timing.period / 2
    cut_linear = ends[linear - 1] + timing.period / 2
    def kick_deck(name, charges, until):
        kicks = [(node, when, charge)
                 for (node, _, _), when, charge in zip(plan, times, charges)]
        return ring_deck(corner, name, code, until + timing.period / 4, [LEAF], ic, kicks)

    double = [2 * Q_KICK] * linear + [Q_KICK] * (len(plan) - linear)
    decks = {"kick_0": kick_deck("kick_0", [0.0] * len(plan), cut),
             "kick_1": kick_deck("kick_1", [Q_KICK] * len(plan), cut),
             "kick_2": kick_deck("kick_2", double, cut_linear)}
    run_matched(folder, decks)
    reference = leaf_edges(corner, "kick_0", cut)
    shifts = kick_shifts(reference, leaf_edges(corner, "kick_1", cut), firsts, windows)
    short = reference[reference < cut_linear]
    twice = kick_shifts(short, leaf_edges(corner, "kick_2", cut_linear),
                        firsts[:linear], windows[:linear])
    linear_pct = linearity_pct(shifts[:linear], twice)

    # Deterministic period pattern of the noiseless run. Runs of the tuning
    # deck at 3.0 GHz and this deck's step with the Johnson prescaler, with
    # the former toggle divider and with no prescaler gave the same 15 to
    # 19 fs rms and no two- or four-cycle part above 3 fs, so the pattern
    # comes from the solver and not from a load.
    pattern_period, pattern_acc = budget.edge_motion(reference[reference > TIMING_FROM],
                                                     ACC_CYCLES)
    print(f"kicks: {len(plan)} of {Q_KICK * 1e15:.2f} fC, {RING_KICKS} on the ring nodes and "
          f"{BUFFER_KICKS} on each of {', '.join(path.buffer_nodes)}; linearity at "
          f"{2 * Q_KICK * 1e15:.2f} fC on {linear} kicks within {linear_pct:.2f}%", flush=True)
    if linear_pct > 100 * LINEAR_TOL:
        raise waves.WaveError(f"kick shifts are {linear_pct:.1f}% from linear at twice the charge")
    sensitivity = sensitivities(plan, shifts, Q_KICK)
    ring = ring_isf(sensitivity, path.ring_nodes)
    write_isf(folder / "isf.txt", sensitivity)
    tail = span_tail(sensitivity, path.buffer_nodes)
    print(f"buffer spans: the end kicks move the leaf by at most {100 * tail:.1f}% of the "
          "peak shift of their node", flush=True)
    if tail > TAIL_LIMIT:
        raise waves.WaveError(f"a buffer kick span ends at {100 * tail:.0f}% of its peak, "
                              "so its sensitivity is cut short")

    # device noise at bias points and the budget
    phases, thermal, flicker, fit_error = device_noise(corner, path, timing, t, wave)
    rows = []
    for group in path.groups:
        phase, weight = phases[group.name]
        drain = group.terminals[0]
        if drain in path.ring_nodes:
            settled = np.interp(phase, ring[:, 0], ring[:, 1], period=timing.period)
            edge = np.interp(phase, ring[:, 0], ring[:, 2], period=timing.period)
        else:
            own = sensitivity[drain]
            settled = np.interp(phase, own[:, 0], own[:, 1])
            edge = np.interp(phase, own[:, 0], own[:, 2])
        rows += [(group.name, group.source_class, group.count, weight[k], settled[k], edge[k],
                  thermal[group.name][k], flicker[group.name][k]) for k in range(BIAS_POINTS)]
    budget.write_input(folder / "budget_input.txt", f0, LOOP_BANDWIDTH, rows)
    keys, rows = budget.read_input(folder / "budget_input.txt")
    terms = budget.source_terms(keys, rows)
    table = budget.jitter_table(keys, terms, (1, ACC_CYCLES))
    offsets, levels = budget.phase_noise(keys, terms)
    budget.write_phase_noise(folder / "phase_noise.txt", offsets, levels)
    pn_1mhz = float(np.interp(6.0, np.log10(offsets), levels["total"]))
    fom = pn_1mhz - 20 * math.log10(f0 / 1e6) + 10 * math.log10(ring_w / 1e-3)

    print(f"device noise: {len(path.groups)} device groups at {BIAS_POINTS} bias points each, "
          f"thermal and 1/f parts fitted up to {FIT_STOP / 1e9:.0f} GHz within "
          f"{100 * fit_error:.1f}%", flush=True)
    print("random jitter is an estimate from kick sensitivities and .noise, not from a noisy "
          f"transient; flicker integrated from {LOOP_BANDWIDTH / 1e6:.1f} MHz, the lowest loop "
          "bandwidth, to f0/2; phase noise is the free-running ring's, in phase_noise.txt",
          flush=True)
    print(f"{'source':8s} {'period_th':>10s} {'period_fl':>10s} {'period':>8s} "
          f"{'acc8_th':>8s} {'acc8_fl':>8s} {'acc8':>8s}   (ps rms)", flush=True)
    for source in list(budget.SOURCES) + ["total"]:
        values = [table[(source, part, n)] for n in (1, ACC_CYCLES)
                  for part in ("thermal", "flicker", "random")]
        print(f"{source:8s} " + " ".join(f"{1e12 * value:8.4f}" for value in values), flush=True)

    # loop line from the fitted model
    loop_period, loop_acc, fit = loop_line(corner, folder)

    print(f"{'loop':8s} {'':>8s} {'':>8s} {1e12 * loop_period:8.4f} {'':>8s} {'':>8s} "
          f"{1e12 * loop_acc:8.4f}   deterministic, model", flush=True)
    print(f"{'pattern':8s} {'':>8s} {'':>8s} {1e12 * pattern_period:8.4f} {'':>8s} {'':>8s} "
          f"{1e12 * pattern_acc:8.4f}   deterministic, {LEAF} edges of the noiseless run "
          "kick_0", flush=True)
    print("totals are the root sum of squares of the random, loop and pattern lines",
          flush=True)

    period = math.sqrt(table[("total", "random", 1)] ** 2 + loop_period ** 2
                       + pattern_period ** 2)
    acc = math.sqrt(table[("total", "random", ACC_CYCLES)] ** 2 + loop_acc ** 2
                    + pattern_acc ** 2)
    sim.figure("period_rms_ps", 1e12 * period)
    sim.figure("acc8_rms_ps", 1e12 * acc)
    for name, n in (("period", 1), ("acc8", ACC_CYCLES)):
        sim.figure(f"{name}_thermal_ps", 1e12 * table[("total", "thermal", n)])
        sim.figure(f"{name}_flicker_ps", 1e12 * table[("total", "flicker", n)])
    sim.figure("period_loop_ps", 1e12 * loop_period)
    sim.figure("acc8_loop_ps", 1e12 * loop_acc)
    sim.figure("period_pattern_ps", 1e12 * pattern_period)
    sim.figure("acc8_pattern_ps", 1e12 * pattern_acc)
    sim.figure("pn_1mhz_dbc_hz", pn_1mhz)
    sim.figure("ring_mw", 1e3 * ring_w)
    sim.figure("fom_db", fom)
    sim.figure("leaf_ghz", f0 / 1e9)
    sim.figure("coarse_code", NODES * code)
    sim.figure("linearity_pct", linear_pct)
    sim.figure("span_tail_pct", 100 * tail)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


def linearity_pct(single, double):
    """Largest departure in % of a twice-charge shift from twice the shift.

    Only shifts above a tenth of the largest are judged, because the
    smallest ones are within the solver's timing noise.
    """
    pairs = [(one, two) for a, b in zip(single, double) for one, two in zip(a[:2], b[:2])]
    if not pairs:
        raise waves.WaveError("no kicks to judge linearity on")
    largest = max(abs(one) for one, _ in pairs)
    if not largest > 0:
        raise waves.WaveError("the kicks moved no edge")
    judged = [(one, two) for one, two in pairs if abs(one) >= 0.1 * largest]
    return 100 * max(abs(two / (2 * one) - 1) for one, two in judged)


if __name__ == "__main__":
    sim.entry("jitter", main)
