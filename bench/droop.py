# ----------------------------------------------------------------------------
# droop.py  Leaf duty and period stretch under a supply droop at 3.0 GHz
# ----------------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

import sim
import tune
import waves

TARGET  = 3.0e9
FINE    = 16
T_DROOP = 6e-9
T_END   = 9.5e-9        # two stretched periods after the floor, with room

# steady window before the droop, after the ring and spine have settled
T_SETTLED   = 2e-9
MIN_PERIODS = 4


# ----------------------------------------------------------------------------
# Duty and edges
# ----------------------------------------------------------------------------

def _window(t, v, t_start, t_end):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise waves.WaveError("time and value must be 1-D of equal length")
    if not t_end > t_start:
        raise waves.WaveError("window end must follow its start")
    inside = (t >= t_start) & (t <= t_end)
    return t[inside], v[inside]


def duty_pct(t, v, level, t_start, t_end):
    """Mean duty in percent of the whole periods inside [t_start, t_end]."""
    t, v = _window(t, v, t_start, t_end)
    if len(t) < 2:
        raise waves.WaveError("no samples in the window")
    each = waves.duty(t, v, level)
    if len(each) < MIN_PERIODS:
        raise waves.WaveError(f"{len(each)} whole periods in the window, "
                              f"need at least {MIN_PERIODS}")
    return 100.0 * float(np.mean(each))


def duty_range(t, vectors, level, t_start, t_end):
    """Lowest and highest duty in percent over several clocks."""
    if not vectors:
        raise waves.WaveError("no clocks given")
    values = [duty_pct(t, v, level, t_start, t_end) for v in vectors.values()]
    return min(values), max(values)


def transition_ps(t, v, vdd, edge, t_start, t_end):
    """Mean 20 to 80 % transition time in ps of the edges inside the window."""
    if edge not in ("rise", "fall"):
        raise waves.WaveError(f'edge must be "rise" or "fall", got {edge!r}')
    t, v = _window(t, v, t_start, t_end)
    if len(t) < 2:
        raise waves.WaveError("no samples in the window")
    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    begins = waves.crossings(t, v, first * vdd, edge)
    ends = waves.crossings(t, v, last * vdd, edge)

    # each edge ends at the first far-level crossing after its near-level one
    times = []
    for begin, end in zip(begins, np.append(begins[1:], np.inf)):
        after = ends[(ends > begin) & (ends < end)]
        if len(after):
            times.append(after[0] - begin)
    if len(times) < MIN_PERIODS:
        raise waves.WaveError(f"{len(times)} whole {edge} edges in the window, "
                              f"need at least {MIN_PERIODS}")
    return 1e12 * float(np.mean(times))


def before_droop(folder, name, vdd):
    """Leaf and tap duty and the slowest leaf edges before the droop."""
    folder = Path(folder)
    t, probes = waves.read_wrdata(folder / f"{name}.txt", tune.PROBES)
    t_leaves, leaves = waves.read_wrdata(folder / f"{name}.leaves.txt", tune.LEAVES)
    low, high = duty_range(t_leaves, leaves, vdd / 2, T_SETTLED, T_DROOP)
    figures = {"leaf_duty_min_pct": low,
               "leaf_duty_max_pct": high,
               "tap_duty_pct": duty_pct(t, probes["osc"], vdd / 2, T_SETTLED, T_DROOP)}
    for edge in ("rise", "fall"):
        figures[f"leaf_{edge}_ps"] = max(
            transition_ps(t_leaves, leaf, vdd, edge, T_SETTLED, T_DROOP)
            for leaf in leaves.values())
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = sim.Corner()
    began = time.process_time()
    tuner = tune.Tuner(corner)
    code = tuner.coarse_for(TARGET, FINE)
    found = tuner.frequency(code, FINE)

    vdd = corner.vdd
    floor = vdd - float(corner.params["droop_v"])
    fall = float(corner.params["droop_fall"])
    supply = sim.pwl([(0, vdd), (T_DROOP, vdd), (T_DROOP + fall, floor), (T_END, floor)])
    sim.run(corner.folder, "droop", tune.ring_deck(corner, "droop", code, FINE, supply, T_END))
    for name, value in before_droop(corner.folder, "droop", vdd).items():
        sim.figure(name, value)

    t, wave = waves.read_wrdata(corner.folder / "droop.txt", tune.PROBES)
    t_floor = T_DROOP + fall
    stretch = [waves.stretch_pct(t, wave[leaf], t_floor, T_SETTLED, T_DROOP, vdd / 2)
               for leaf in ("leaf0", "leaf15")]
    sim.figure("stretch_pct", min(stretch))
    sim.figure("coarse_code", code)
    sim.figure("leaf_ghz", found / 1e9)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("droop", main)
