# ----------------------------------------------------------------------------
# tune.py  Ring codes for a target frequency at the bench corner
# ----------------------------------------------------------------------------
# Benches share no results, so each one that needs the 3.0 GHz codes finds
# them here on its own ring, spine and leaves.

import numpy as np

import sim
import waves

SEARCH_STOP = 5e-9

# 3 GHz lies below code 96 at every corner, which keeps the search runs short
BRACKET = (0, 96)

PROBES = ["osc", "leaf0", "leaf15", "fab"]
LEAVES = [f"leaf{index}" for index in range(16)]

NODES = 5
BITS = 8
TOP_CODE = 2**BITS - 1


def staggered(total):
    """Node codes of the staggered code C, floor((C + i) / 5) on node i."""
    if isinstance(total, bool) or not isinstance(total, (int, np.integer)):
        raise ValueError(f"staggered code {total!r} is not an integer")
    if not 0 <= total <= NODES * TOP_CODE:
        raise ValueError(f"staggered code {total} is outside 0 to {NODES * TOP_CODE}")
    return tuple((int(total) + node) // NODES for node in range(NODES))


def node_codes(code):
    """Five node codes from an all-node code or from five node codes."""
    if isinstance(code, bool):
        raise ValueError("a coarse code is not a bool")
    if isinstance(code, (int, np.integer)):
        codes = (int(code),) * NODES
    else:
        codes = tuple(code)
        if len(codes) != NODES or not all(isinstance(value, (int, np.integer))
                                          and not isinstance(value, bool) for value in codes):
            raise ValueError(f"{code!r} is not five integer node codes")
        codes = tuple(int(value) for value in codes)
    if not all(0 <= value <= TOP_CODE for value in codes):
        raise ValueError(f"node codes {codes} are outside 0 to {TOP_CODE}")
    return codes


def gate_net(node, bit):
    """Deck net of ring node's coarse switch gate for one bit."""
    return f"c{node}_{bit}"


def coarse_lines(code, drive=None):
    """Sources, resistors and wires on the 40 coarse gate nets.

    code is an all-node code or five node codes. With drive, its lines make
    the gate nets instead of the sources, code is not used, and only the
    wires are added here.
    """
    codes = node_codes(code) if drive is None else None
    lines = []
    for node in range(NODES):
        for bit in range(BITS):
            net = gate_net(node, bit)
            wire = f"cw{net} {net} 0 {{wire_ff*1f*cap_scale}}"
            if drive is None:
                level = "{vdd}" if (codes[node] >> bit) & 1 else "0"
                lines += [f"v{net} s{net} 0 {level}", f"r{net} s{net} {net} 500", wire]
            else:
                lines.append(wire)
    return lines + list(drive or [])


def ring_deck(corner, name, code, fine, supply="dc {vdd}", stop=SEARCH_STOP, drive=None,
              seed=None):
    """Ring, spine, leaves and prescaler on one supply, from tune_ring.sp.

    code is an all-node code or five node codes (staggered(C) for code C).
    The coarse code is held by sources unless drive gives the lines that
    make nets c0_7..c4_0 instead, and then code only names the setting. The run writes osc, leaf0, leaf15 and fab
    to name.txt and every leaf to name.leaves.txt. With a seed, every
    clock-path device draws its threshold offset from it.
    """
    coarse = coarse_lines(code, drive)

    values = {"tstop": f"{stop:.4e}", "run": name}
    values.update({f"fine{unit}": "{vdd}" if unit < fine else "0" for unit in range(31)})
    return sim.fill("tune_ring.sp", values, corner=corner.includes(seed=seed),
                    supply=f"vfab fab 0 {supply}", coarse="\n".join(coarse))


def leaf_frequency(corner, name, start=1.5e-9):
    t, wave = waves.read_wrdata(corner.folder / f"{name}.txt", PROBES)
    rise = waves.crossings(t, wave["leaf0"], corner.vdd / 2, "rise")
    rise = rise[rise > start]
    if len(rise) < 3:
        raise waves.WaveError(f"{name}: {len(rise)} leaf edges")
    return (len(rise) - 1) / (rise[-1] - rise[0])


class Tuner:
    """Measured leaf frequency at (coarse, fine), each setting run once."""

    def __init__(self, corner):
        self.corner = corner
        self.seen = {}

    def frequency(self, code, fine):
        """code is an all-node code, the only kind the search below uses."""
        if (code, fine) not in self.seen:
            name = f"tune_{code}_{fine}"
            sim.run(self.corner.folder, name, ring_deck(self.corner, name, code, fine))
            self.seen[(code, fine)] = leaf_frequency(self.corner, name)
        return self.seen[(code, fine)]

    def coarse_for(self, target, fine=16):
        """Secant search on the period, which is close to linear in the code."""
        period = lambda code: 1.0 / self.frequency(code, fine)
        low, high = BRACKET
        if not self.frequency(high, fine) < target < self.frequency(low, fine):
            raise waves.WaveError(f"{target / 1e9:.3f} GHz is outside codes {low} to {high}")
        for _ in range(5):
            t_low, t_high = period(low), period(high)
            guess = low + (1 / target - t_low) * (high - low) / (t_high - t_low)
            code = int(np.clip(round(guess), low, high))
            if period(code) > 1 / target:
                high = code
            else:
                low = code
            if high - low <= 1:
                break
        return min((code for code, f in self.seen if f == fine),
                   key=lambda code: abs(self.frequency(code, fine) - target))

    def fine_gain(self, code):
        """Frequency change per fine code at this coarse code, in Hz."""
        return (self.frequency(code, 0) - self.frequency(code, 31)) / 31

    def coarse_step(self, code):
        """Frequency change of one coarse step up from this code, in Hz."""
        return self.frequency(code, 0) - self.frequency(code + 1, 0)
