# ----------------------------------------------------------------------------
# carry.py  Leaf periods across a coarse carry in lock
# ----------------------------------------------------------------------------

import sys
import time

import numpy as np

import sim
import tune
import waves

# staggered code C before and after, and the scale of the run's windows
# against the 127/128 carries; the ring runs slower after the re-centring
# carry, whose windows are 5% longer so that ss needs no stretched run
CARRIES  = [
    (639, 640, 1.0),     # node 0, 127 to 128
    (640, 639, 1.0),     # node 0, 128 to 127
    (317, 318, 0.75),    # node 2, 63 to 64
    (155, 156, 0.55),    # node 4, 31 to 32
    (75, 76, 0.5),       # node 4, 15 to 16, the smallest low-closing bit
    (637, 643, 1.05),    # re-centring up, nodes 0 to 2 cross 127/128
]
FINE     = 16
T_STEP   = 6e-9
T_END    = 12e-9
START    = 1.0e-9       # after the start
SETTLE   = 1.5e-9       # after the carry
LEAD     = 0.5e-9       # before the carry, still counted as around it
# A ring slower than about 1 GHz (slow process at 0 C, codes above 100)
# leaves fewer than three settled periods on a side of these windows, and
# its carry runs again with every time above stretched by this factor.
STRETCH  = 2.5
NODES    = range(tune.NODES)
BITS     = range(tune.BITS)
# the settled period of a side is the mean of its last periods, because the
# ring's start-up can still reach into the early part of the window before
# the carry
SETTLED  = 3
# bits whose ring cell closes its switch only while the node is low, behind
# the code line (coarse_low in the ring)
LOW_BITS = (4, 5, 6, 7)

# phase study, outside CI: the carries that close a large bit, with the
# code edge moved across one ring period
PHASE_CARRIES = [carry for carry in CARRIES if carry[1] > carry[0]]

# gate levels of a closed and an open switch, in parts of the supply
CLOSED   = 0.9
OPEN     = 0.1


def code_net(node, bit):
    return f"cn{node}_{bit}"


def moving(before, after):
    """(node, bit) of every switch that a step of C from before to after moves."""
    was, now = tune.staggered(before), tune.staggered(after)
    return [(node, bit) for node in NODES for bit in BITS
            if (was[node] >> bit) & 1 != (now[node] >> bit) & 1]


def drive(before, after, vdd, t_step=T_STEP):
    """Active-low node codes of C through five bank drivers as in clockgen,
    changing at t_step."""
    lines = []
    was, now = tune.staggered(before), tune.staggered(after)
    for node in NODES:
        for bit in BITS:
            code = code_net(node, bit)
            levels = [0 if (value >> bit) & 1 else 1 for value in (was[node], now[node])]
            lines.append(f"v{code} s{code} 0 {sim.code_wave(levels, [0.0, t_step], vdd)}")
            lines.append(f"r{code} s{code} {code} 200")
        codes = " ".join(code_net(node, bit) for bit in reversed(BITS))
        gates = " ".join(tune.gate_net(node, bit) for bit in reversed(BITS))
        lines.append(f"xdc{node} {codes} {gates} vdd 0 bankdrv")
    lines.append(".save " + " ".join(f"v({name})" for name in gate_names(before, after)))
    return lines


def switch_net(node, bit):
    """Deck net of a coarse switch gate: the bank gate net itself, or the
    gate inside the ring cell of a bit that closes while its node is low."""
    if bit in LOW_BITS:
        return f"xr.xc{node}_{bit}.gate"
    return tune.gate_net(node, bit)


def gate_names(before, after):
    """Code line and switch gate of every moving switch."""
    return [name for node, bit in moving(before, after)
            for name in (code_net(node, bit), switch_net(node, bit))]


def with_gate_dump(deck, name, before, after):
    """The ring deck with the moving code lines and bank gates written out."""
    marker = "echo DONE"
    if deck.count(marker) != 1:
        raise sim.SimError("ring deck has no single end marker to add the gate dump")
    vectors = " ".join(f"v({node})" for node in gate_names(before, after))
    return deck.replace(marker, f"wrdata {name}.gates.txt {vectors}\n{marker}")


def shortest_pct(t, leaf, level, t_step, scale=1.0):
    """Shortest leaf period around the step against the shorter settled one.

    scale stretches the settling and lead times with the run's windows.
    """
    rise = waves.crossings(t, leaf, level, "rise")
    periods = np.diff(rise)
    starts = rise[:-1]
    settle, lead = scale * SETTLE, scale * LEAD
    before = periods[(starts > scale * START) & (starts < t_step - lead)]
    after = periods[starts > t_step + settle]
    around = periods[(starts > t_step - lead) & (starts < t_step + settle)]
    if len(before) < SETTLED or len(after) < SETTLED or len(around) < 1:
        raise waves.ShortWindow("too few leaf periods around the carry")
    settled = min(np.mean(before[-SETTLED:]), np.mean(after[-SETTLED:]))
    return 100.0 * (np.min(around) / settled - 1.0)


def switch_delay(t, code, gate, vdd, edge, level):
    """Time from the one code edge to the gate crossing level * vdd.

    edge is the gate's edge: "rise" for a closing switch (code falls), "fall"
    for an opening one (code rises). A rising gate is taken at its last
    crossing and a falling gate at its first, so ringing only makes a close
    later and an open earlier.
    """
    code_edge = "fall" if edge == "rise" else "rise"
    other = "rise" if code_edge == "fall" else "fall"
    edges = waves.crossings(t, code, vdd / 2, code_edge)
    if len(edges) != 1 or len(waves.crossings(t, code, vdd / 2, other)) != 0:
        raise waves.WaveError(f"code line needs exactly one {code_edge} edge")
    cross = waves.crossings(t, gate, level * vdd, edge)
    cross = cross[cross > edges[0]]
    if len(cross) == 0:
        raise waves.WaveError(f"bank gate never crosses {level:g} of the supply")
    when = cross[-1] if edge == "rise" else cross[0]
    return when - edges[0]


def carry_margin(closes, opens):
    """Earliest opening start less the latest close, in the units given."""
    closes = np.asarray(closes, dtype=float)
    opens = np.asarray(opens, dtype=float)
    if closes.ndim != 1 or opens.ndim != 1 or len(closes) == 0 or len(opens) == 0:
        raise waves.WaveError("a carry needs at least one closing and one opening bit")
    if not (np.all(np.isfinite(closes)) and np.all(np.isfinite(opens))):
        raise waves.WaveError("switch delays must be finite")
    return float(np.min(opens) - np.max(closes))


def gate_delays(t, wave, before, after, vdd):
    """Close, open start and full open delays of every switch the carry
    moves, keyed by (node, bit)."""
    missing = [name for name in gate_names(before, after) if name not in wave]
    if missing:
        raise waves.WaveError(f"no waveform for {', '.join(missing)}")
    now = tune.staggered(after)
    close, start, end = {}, {}, {}
    for node, bit in moving(before, after):
        code, gate = wave[code_net(node, bit)], wave[switch_net(node, bit)]
        if (now[node] >> bit) & 1:
            close[(node, bit)] = switch_delay(t, code, gate, vdd, "rise", CLOSED)
        else:
            start[(node, bit)] = switch_delay(t, code, gate, vdd, "fall", CLOSED)
            end[(node, bit)] = switch_delay(t, code, gate, vdd, "fall", OPEN)
    return close, start, end


def slowest(tables):
    """Largest delay of every bit over the carries' {(node, bit): delay}
    tables and over the nodes."""
    worst = {}
    for table in tables:
        for (_, bit), delay in table.items():
            worst[bit] = max(worst.get(bit, -np.inf), delay)
    return worst


def open_ratio(closes, opens):
    """Earliest opening start over the latest close of all the carries."""
    closes = [delay for table in closes for delay in table.values()]
    opens = [delay for table in opens for delay in table.values()]
    if not closes or not opens or not min(closes + opens) > 0:
        raise waves.WaveError("the open ratio needs positive close and open delays")
    return min(opens) / max(closes)


def settled_period(t, leaf, level, t_step, scale=1.0):
    """Mean of the last leaf periods in the settled window before the step."""
    rise = waves.crossings(t, leaf, level, "rise")
    starts, periods = rise[:-1], np.diff(rise)
    before = periods[(starts > scale * START) & (starts < t_step - scale * LEAD)]
    if len(before) < SETTLED:
        raise waves.ShortWindow("too few leaf periods before the carry")
    return float(np.mean(before[-SETTLED:]))


def run_carry(corner, before, after, scale, name, delay=0.0):
    """One carry, run again with stretched windows if they hold too few
    periods; returns the shortest period figure, the windows' scale, the
    step time and the leaf waves."""
    for stretch in (1.0, STRETCH):
        windows = scale * stretch
        t_step = windows * T_STEP + delay
        deck = tune.ring_deck(corner, name, before, FINE, stop=windows * T_END + delay,
                              drive=drive(before, after, corner.vdd, t_step))
        sim.run(corner.folder, name, with_gate_dump(deck, name, before, after))
        t, wave = waves.read_wrdata(corner.folder / f"{name}.txt", tune.PROBES)
        try:
            value = shortest_pct(t, wave["leaf0"], corner.vdd / 2, t_step, windows)
            return value, windows, t_step, (t, wave["leaf0"])
        except waves.ShortWindow:
            if stretch != 1.0:
                raise
            print(f"note: {name} has too few leaf periods in its windows, "
                  f"run again with them {STRETCH:g} times as long", flush=True)


def carries(corner):
    shortest, margins, closes, starts, opens = [], [], [], [], []
    for before, after, scale in CARRIES:
        name = f"carry_{before}_{after}"
        value, _, _, _ = run_carry(corner, before, after, scale, name)
        shortest.append(value)
        sim.figure(f"shortest_pct_{before}_{after}", value)

        t, wave = waves.read_wrdata(corner.folder / f"{name}.gates.txt",
                                    gate_names(before, after))
        close, start, end = gate_delays(t, wave, before, after, corner.vdd)
        margins.append(carry_margin(list(close.values()), list(start.values())))
        sim.figure(f"margin_ps_{before}_{after}", 1e12 * margins[-1])
        closes.append(close)
        starts.append(start)
        opens.append(end)

    # slowest close and full open of each bit over the carries and nodes
    for bit, delay in sorted(slowest(closes).items()):
        sim.figure(f"close_ps_bit{bit}", 1e12 * delay)
    for bit, delay in sorted(slowest(opens).items()):
        sim.figure(f"open_ps_bit{bit}", 1e12 * delay)
    sim.figure("open_to_close", open_ratio(closes, starts))
    sim.figure("margin_ps", 1e12 * min(margins))
    sim.figure("shortest_pct", min(shortest))


def phases(corner, count):
    """Each phase carry with its code edge at `count` points of one ring
    period; the shortest leaf period over them."""
    worst = []
    for before, after, scale in PHASE_CARRIES:
        name = f"phase_{before}_{after}_0"
        value, windows, t_step, (t, leaf) = run_carry(corner, before, after, scale, name)
        period = settled_period(t, leaf, corner.vdd / 2, t_step, windows)
        values = [value]
        for index in range(1, count):
            name = f"phase_{before}_{after}_{index}"
            value, _, _, _ = run_carry(corner, before, after, windows, name,
                                       delay=index * period / count)
            values.append(value)
        print(f"phase carry {before} to {after}, ring period {1e12 * period:.1f} ps: " +
              " ".join(f"{value:+.3f}" for value in values) + " %", flush=True)
        sim.figure(f"phase_shortest_pct_{before}_{after}", min(values))
        worst.append(min(values))
    sim.figure("phase_shortest_pct", min(worst))


def main(args):
    corner = sim.Corner()
    began = time.process_time()
    if args[:1] == ["--phases"]:
        if len(args) != 2 or not args[1].isdigit() or int(args[1]) < 2:
            raise sim.SimError("--phases takes a count of two or more")
        phases(corner, int(args[1]))
    elif args:
        raise sim.SimError(f"unknown arguments {' '.join(args)}")
    else:
        carries(corner)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("carry", main, sys.argv[1:])
