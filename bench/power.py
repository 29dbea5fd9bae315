# ----------------------------------------------------------------------------
# power.py  Supply power of every block at 3.0 GHz in lock
# ----------------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

import sim
import tune
import waves

TARGET    = 3.0e9
FINE      = 16
TOLERANCE = 0.01
TOP       = sim.ROOT / "analog/clockgen.sp"

# The reference rises first at REF_DELAY. The window opens a quarter period
# before its second rise, once the ring, the bank gates and the counter have
# settled.
REF_DELAY = 1e-9
OPENS     = 0.75
CYCLES    = 2

# a cycle's total may differ from the other cycles' by this much
SETTLED   = 0.02

# prescaler outputs at a quarter of the ring, count bits that must move in
# the window, and the synchronised ones that must sit near a rail in the
# middle of every reference cycle
QUARTER   = ["div4", "j1", "j0"]
MOVING    = [["g2", "g1", "g0"], ["h2", "h1", "h0"], ["cg2", "cg1", "cg0"], ["ch2", "ch1", "ch0"]]
SAMPLED   = ["ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0"]
RAIL      = 0.1

# block sum against the main supply, in parts of the total
BALANCE   = 1e-3

# supply of each subcircuit of the top level
BLOCKS = {"ring":              "ring",
          "bankdrv":           "bankdrv",
          "INVx1_ASAP7_75t_R": "bankdrv",
          "spine":             "spine",
          "prescaler":         "counter",
          "graycnt":           "counter",
          "shadow":            "counter",
          "sync2":             "sync",
          "refrx":             "sync"}
SUPPLIES = ["ring", "bankdrv", "spine", "counter", "sync"]

# columns of power.txt, as the wrdata line of power_top.sp writes them
VOLTAGES = ["osc", "leaf0", "clk_ref", "div4", "j1", "j0", "g2", "g1", "g0", "h2", "h1", "h0",
            "ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0"]
CURRENTS = ["total"] + SUPPLIES
COLUMNS  = VOLTAGES + CURRENTS


# ----------------------------------------------------------------------------
# Top level on split supplies
# ----------------------------------------------------------------------------

def split_supplies(text, name="clockgen"):
    """The top level, renamed name_power, with each block on its own supply.

    Every instance's vdd pin moves to vdd_<block> of its subcircuit, and the
    vdd port becomes one port per block. An instance of an unknown subcircuit,
    or any other element on vdd, fails.
    """
    statements = sim.statements(text)
    heads = [k for k, s in enumerate(statements)
             if s.lower().split()[:2] == [".subckt", name.lower()]]
    if len(heads) != 1:
        raise sim.SimError(f"{len(heads)} definitions of subcircuit {name}")
    head = heads[0]
    ends = [k for k in range(head + 1, len(statements))
            if statements[k].lower().startswith(".ends")]
    if not ends:
        raise sim.SimError(f"subcircuit {name} has no .ends")

    ports = statements[head].split()[2:]
    if ports.count("vdd") != 1 or "vss" not in ports:
        raise sim.SimError(f"subcircuit {name} must have one vdd and one vss port")
    supplies = [f"vdd_{block}" for block in SUPPLIES]
    new_ports = [net for port in ports for net in (supplies if port == "vdd" else [port])]
    lines = [f".subckt {name}_power " + " ".join(new_ports)]

    used = set()
    for statement in statements[head + 1:ends[0]]:
        tokens = statement.split()
        if tokens[0].lower().startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            cell = nodes.pop()
            if cell not in BLOCKS:
                raise sim.SimError(f"{tokens[0]}: subcircuit {cell} belongs to no block")
            supply = f"vdd_{BLOCKS[cell]}"
            used.add(BLOCKS[cell])
            tokens = [supply if token == "vdd" else token for token in tokens]
        elif "vdd" in tokens:
            raise sim.SimError(f"{tokens[0]} sits on vdd outside every block")
        lines.append(" ".join(tokens))
    if used != set(SUPPLIES):
        raise sim.SimError(f"no instance of block {sorted(set(SUPPLIES) - used)}")
    lines.append(f".ends {name}_power")
    return new_ports, "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def window(fref):
    period = 1 / fref
    start = REF_DELAY + OPENS * period
    return start, start + CYCLES * period, period


def deck(corner, total, fine, top_text):
    """Deck at staggered coarse code total and a fine code."""
    fref = float(corner.params["fref"])
    period = 1 / fref
    _, stop, _ = window(fref)
    ports, top = split_supplies(top_text)
    nets = {"vss": "0"}
    nets.update({f"vdd_{block}": f"vdd_{block}" for block in SUPPLIES})
    dut = "xdut " + " ".join(nets.get(port, port) for port in ports) + " clockgen_power"

    codes = []
    for node, code in enumerate(tune.staggered(total)):
        for bit in range(8):
            level = "0" if (code >> bit) & 1 else "quiet"
            codes.append(f"rcn{node}_{bit} {level} cn{node}_{bit} 200")
    for unit in range(31):
        level = "0" if unit < fine else "quiet"
        codes.append(f"rfn{unit} {level} fn{unit} 200")

    values = {"tstop": f"{stop + 0.1e-9:.4e}", "ref_delay": f"{REF_DELAY:.4e}",
              "ref_width": f"{period / 2 - 40e-12:.6e}", "ref_period": f"{period:.6e}"}
    return sim.fill("power_top.sp", values,
                    corner=corner.includes(),
                    top=top,
                    codes="\n".join(codes),
                    dut=dut)


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def average(t, value, start, stop, period):
    """Mean of value over [start, stop], which must hold whole periods.

    The ends are interpolated and the samples between them integrated by the
    trapezoidal rule, as the simulator integrates.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or value.shape != t.shape or len(t) < 2:
        raise waves.WaveError("time and value must be 1-D of equal length, two or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))):
        raise waves.WaveError("waveform has a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise waves.WaveError("time is not strictly increasing")
    if not period > 0 or not stop > start:
        raise waves.WaveError("the window needs a positive period and length")
    cycles = (stop - start) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise waves.WaveError(f"the window holds {cycles:.4f} periods, not a whole number")
    if start < t[0] or stop > t[-1]:
        raise waves.WaveError(f"the window {start:.4e} to {stop:.4e} s lies outside "
                              f"the run, {t[0]:.4e} to {t[-1]:.4e} s")

    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.concatenate(([np.interp(start, t, value)], value[inside],
                        [np.interp(stop, t, value)]))
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)) / (stop - start)


def block_power(t, currents, vdd, start, stop, period):
    """Power in watts of each block and of the main supply over the window.

    The sense sources carry a block's current from + to -, so it reads
    positive, and the main source reads the sum with the opposite sign.
    """
    missing = [name for name in CURRENTS if name not in currents]
    if missing:
        raise waves.WaveError(f"no current for {missing}")
    power = {block: vdd * average(t, currents[block], start, stop, period)
             for block in SUPPLIES}
    for block, watts in power.items():
        if not watts > 0:
            raise waves.WaveError(f"block {block} draws {watts * 1e3:.4g} mW, "
                                  "so its sense source is reversed or open")
    total = -vdd * average(t, currents["total"], start, stop, period)
    if abs(sum(power.values()) - total) > BALANCE * abs(total):
        raise waves.WaveError(f"the blocks draw {sum(power.values()) * 1e3:.4f} mW, "
                              f"the supply gives {total * 1e3:.4f} mW")
    return power, total


def cycle_totals(t, current, vdd, start, stop, period):
    """Main supply power in watts of each reference cycle of the window."""
    count = int(round((stop - start) / period))
    return [-vdd * average(t, current, start + k * period, start + (k + 1) * period, period)
            for k in range(count)]


def settled(totals):
    """The largest difference of one cycle from the mean of the others."""
    if len(totals) < 2:
        raise waves.WaveError("settling needs two or more cycles")
    worst = 0.0
    for k, value in enumerate(totals):
        others = np.mean(totals[:k] + totals[k + 1:])
        worst = max(worst, abs(value - others) / others)
    return worst


# ----------------------------------------------------------------------------
# Activity
# ----------------------------------------------------------------------------

def check_activity(t, wave, vdd, start, stop, fref):
    """Ring and leaf frequency, and every block toggling as in lock."""
    osc = waves.mean_frequency(t, wave["osc"], vdd / 2, start, stop)
    if abs(osc / TARGET - 1) > TOLERANCE:
        raise waves.WaveError(f"the ring runs at {osc / 1e9:.4f} GHz in the window, "
                              f"more than {100 * TOLERANCE:g}% from {TARGET / 1e9:g} GHz")
    leaf = waves.mean_frequency(t, wave["leaf0"], vdd / 2, start, stop)
    if abs(leaf / osc - 1) > 1e-3:
        raise waves.WaveError(f"leaf0 at {leaf / 1e9:.4f} GHz against the ring's {osc / 1e9:.4f}")
    for name in QUARTER:
        quarter = waves.mean_frequency(t, wave[name], vdd / 2, start, stop)
        if abs(4 * quarter / osc - 1) > 1e-3:
            raise waves.WaveError(f"{name} at {quarter / 1e9:.4f} GHz is not a quarter of the ring")

    def rises(name):
        found = waves.crossings(t, wave[name], vdd / 2, "rise")
        return int(np.count_nonzero((found >= start) & (found <= stop)))

    def edges(name):
        found = np.concatenate([waves.crossings(t, wave[name], vdd / 2, edge)
                                for edge in ("rise", "fall")])
        return int(np.count_nonzero((found >= start) & (found <= stop)))

    expected = round((stop - start) * fref)
    if rises("clk_ref") != expected:
        raise waves.WaveError(f"clk_ref rises {rises('clk_ref')} times in the window, "
                              f"expected {expected}")
    for group in MOVING:
        if sum(edges(name) for name in group) == 0:
            raise waves.WaveError(f"{', '.join(group)} hold still in the window")

    # In lock at a whole number of ring cycles a reference cycle the
    # synchronised j bits can rightly stay put, so every synchronised bit is
    # checked for a clean level instead.
    ref = waves.crossings(t, wave["clk_ref"], vdd / 2, "rise")
    middle = ref[(ref >= start) & (ref <= stop)] + 0.5 / fref
    middle = middle[middle <= t[-1]]
    for name in SAMPLED:
        level = np.interp(middle, t, wave[name]) / vdd
        if np.any((level > RAIL) & (level < 1 - RAIL)):
            raise waves.WaveError(f"{name} sits between the rails in the middle of a "
                                  "reference cycle")
    return osc, leaf


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(path, vdd, fref):
    """Block powers in watts, main supply, ring and leaf frequency of a run."""
    t, wave = waves.read_wrdata(path, COLUMNS)
    start, stop, period = window(fref)
    osc, leaf = check_activity(t, wave, vdd, start, stop, fref)
    power, total = block_power(t, wave, vdd, start, stop, period)
    totals = cycle_totals(t, wave["total"], vdd, start, stop, period)
    if settled(totals) > SETTLED:
        raise waves.WaveError("reference cycles draw " +
                              ", ".join(f"{1e3 * value:.4f}" for value in totals) +
                              f" mW, more than {100 * SETTLED:g}% apart")
    return power, total, totals, osc, leaf


def main():
    corner = sim.Corner()
    began = time.process_time()
    vdd = corner.vdd
    fref = float(corner.params["fref"])
    if not TOP.is_file():
        raise sim.SimError(f"{TOP} is missing")

    # The search steps the all-node code, so the run holds every node on it.
    tuner = tune.Tuner(corner)
    coarse = tune.NODES * tuner.coarse_for(TARGET, FINE)
    sim.run(corner.folder, "power", deck(corner, coarse, FINE, TOP.read_text()))
    power, total, totals, osc, leaf = measure(Path(corner.folder) / "power.txt", vdd, fref)

    start, stop, _ = window(fref)
    loads = 16 * float(corner.params["leaf_ff"]) * 1e-15 * corner.cap_scale
    print(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns, {CYCLES} reference cycles, "
          f"coarse C {coarse} (node codes {tune.staggered(coarse)}) fine {FINE}, "
          f"ring {osc / 1e9:.4f} GHz, leaves {leaf / 1e9:.4f} GHz", flush=True)
    print("supply power of each reference cycle: " +
          ", ".join(f"{1e3 * value:.4f} mW" for value in totals), flush=True)
    print(f"leaf loads C*V^2*f: {loads * 1e15:.0f} fF at {vdd:g} V and "
          f"{leaf / 1e9:.4f} GHz give {1e3 * loads * vdd ** 2 * leaf:.4f} mW "
          "of spine_mw", flush=True)

    for block in SUPPLIES:
        sim.figure(f"{block}_mw", 1e3 * power[block])
    sim.figure("total_mw", 1e3 * total)
    sim.figure("ring_ghz", osc / 1e9)
    sim.figure("coarse_code", coarse)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("power", main)
