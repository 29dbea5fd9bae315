# ----------------------------------------------------------------------------
# carry.py  Leaf periods across a coarse carry in lock
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import tune
import waves

CARRIES  = [(63, 64), (64, 63), (127, 128), (128, 127), (31, 32)]
FINE     = 16
T_STEP   = 6e-9
T_END    = 12e-9
SETTLE   = 1.5e-9       # after the start and after the carry
LEAD     = 0.5e-9       # before the carry, still counted as around it
# A ring slower than about 1 GHz (slow process at 0 C, codes above 100)
# leaves fewer than three settled periods on a side of these windows, and
# its carry runs again with every time above stretched by this factor.
STRETCH  = 2.5
BITS     = range(8)

# gate levels of a closed and an open switch, in parts of the supply
CLOSED   = 0.9
OPEN     = 0.1


def drive(before, after, vdd, t_step=T_STEP):
    """Active-low code through the bank drivers of clockgen, changing at t_step."""
    lines = []
    for bit in BITS:
        levels = [0 if (code >> bit) & 1 else 1 for code in (before, after)]
        lines.append(f"vcn{bit} cns{bit} 0 {sim.code_wave(levels, [0.0, t_step], vdd)}")
        lines.append(f"rcn{bit} cns{bit} cn{bit} 200")
    codes = " ".join(f"cn{bit}" for bit in reversed(BITS))
    gates = " ".join(f"c{bit}" for bit in reversed(BITS))
    lines.append(f"xdc {codes} {gates} vdd 0 bankdrv")
    lines.append(".save " + " ".join(f"v(cn{bit}) v(c{bit})" for bit in BITS))
    return lines


def gate_names():
    return [name for bit in BITS for name in (f"cn{bit}", f"c{bit}")]


def with_gate_dump(deck, name):
    """The ring deck with the code lines and bank gates written out as well."""
    marker = "echo DONE"
    if deck.count(marker) != 1:
        raise sim.SimError("ring deck has no single end marker to add the gate dump")
    vectors = " ".join(f"v({node})" for node in gate_names())
    return deck.replace(marker, f"wrdata {name}.gates.txt {vectors}\n{marker}")


def shortest_pct(t, leaf, level, t_step, scale=1.0):
    """Shortest leaf period around the step against the shorter settled one.

    scale stretches the settling and lead times with the run's windows.
    """
    rise = waves.crossings(t, leaf, level, "rise")
    periods = np.diff(rise)
    starts = rise[:-1]
    settle, lead = scale * SETTLE, scale * LEAD
    before = periods[(starts > settle) & (starts < t_step - lead)]
    after = periods[starts > t_step + settle]
    around = periods[(starts > t_step - lead) & (starts < t_step + settle)]
    if len(before) < 3 or len(after) < 3 or len(around) < 1:
        raise waves.ShortWindow("too few leaf periods around the carry")
    settled = min(np.mean(before), np.mean(after))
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
    """Close, open start and full open delays of every bit the carry moves."""
    missing = [name for name in gate_names() if name not in wave]
    if missing:
        raise waves.WaveError(f"no waveform for {', '.join(missing)}")
    close, start, end = {}, {}, {}
    for bit in BITS:
        was, now = (before >> bit) & 1, (after >> bit) & 1
        code, gate = wave[f"cn{bit}"], wave[f"c{bit}"]
        if now and not was:
            close[bit] = switch_delay(t, code, gate, vdd, "rise", CLOSED)
        elif was and not now:
            start[bit] = switch_delay(t, code, gate, vdd, "fall", CLOSED)
            end[bit] = switch_delay(t, code, gate, vdd, "fall", OPEN)
    return close, start, end


def slowest(tables):
    """Largest delay of every bit over the carries' {bit: delay} tables."""
    worst = {}
    for table in tables:
        for bit, delay in table.items():
            worst[bit] = max(worst.get(bit, -np.inf), delay)
    return worst


def main():
    corner = sim.Corner()
    began = time.process_time()
    shortest, margins, closes, opens = [], [], [], []
    for before, after in CARRIES:
        name = f"carry_{before}_{after}"
        for scale in (1.0, STRETCH):
            deck = tune.ring_deck(corner, name, before, FINE, stop=scale * T_END,
                                  drive=drive(before, after, corner.vdd, scale * T_STEP))
            sim.run(corner.folder, name, with_gate_dump(deck, name))
            t, wave = waves.read_wrdata(corner.folder / f"{name}.txt",
                                        ["osc", "leaf0", "leaf15", "fab"])
            try:
                value = shortest_pct(t, wave["leaf0"], corner.vdd / 2, scale * T_STEP, scale)
                break
            except waves.ShortWindow:
                if scale != 1.0:
                    raise
                print(f"note: {name} has too few leaf periods in its windows, "
                      f"run again with them {STRETCH:g} times as long", flush=True)
        shortest.append(value)
        sim.figure(f"shortest_pct_{before}_{after}", shortest[-1])

        t, wave = waves.read_wrdata(corner.folder / f"{name}.gates.txt", gate_names())
        close, start, end = gate_delays(t, wave, before, after, corner.vdd)
        margins.append(carry_margin(list(close.values()), list(start.values())))
        sim.figure(f"margin_ps_{before}_{after}", 1e12 * margins[-1])
        closes.append(close)
        opens.append(end)

    # slowest close and full open of each bit over the carries
    for bit, delay in sorted(slowest(closes).items()):
        sim.figure(f"close_ps_bit{bit}", 1e12 * delay)
    for bit, delay in sorted(slowest(opens).items()):
        sim.figure(f"open_ps_bit{bit}", 1e12 * delay)
    sim.figure("margin_ps", 1e12 * min(margins))
    sim.figure("shortest_pct", min(shortest))
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("carry", main)
