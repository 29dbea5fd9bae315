# ----------------------------------------------------------------------------
# spine.py  Leaf duty at 3.0 GHz under threshold mismatch
# ----------------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

import droop
import sim
import tune
import waves

TARGET = 3.0e9
FINE   = 16

# Sixteen chips reach only about two sigma of the chip spread, and a sample
# deviation over sixteen is uncertain by about a fifth, so the three-sigma
# figures draw on 48 chips. The first mismatch_runs of them give the worst
# leaves.
CHIP_SEEDS = 48

# The ring settles within 1 ns of its start. At least four whole periods,
# the fewest the duty takes, fit between T_SETTLED and T_END at 3 GHz.
T_SETTLED = 1.5e-9
T_END     = 3.3e-9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def seed_deck(corner, name, code, seed):
    """The tuning deck of tune.ring_deck with every offset drawn from seed."""
    return tune.ring_deck(corner, name, code, FINE, stop=T_END, seed=seed)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def seed_duties(folder, name, vdd):
    """Tap duty and the duty of every leaf of one run, in percent."""
    folder = Path(folder)
    t, probes = waves.read_wrdata(folder / f"{name}.txt", tune.PROBES)
    t_leaves, leaves = waves.read_wrdata(folder / f"{name}.leaves.txt", tune.LEAVES)
    tap = droop.duty_pct(t, probes["osc"], vdd / 2, T_SETTLED, T_END)
    each = [droop.duty_pct(t_leaves, leaves[f"leaf{index}"], vdd / 2, T_SETTLED, T_END)
            for index in range(len(tune.LEAVES))]
    return tap, each


def worst(duties):
    """Lowest and highest duty, each as (value, seed, leaf).

    duties maps a seed to its list of leaf duties. A tie goes to the lower
    seed and leaf.
    """
    if not duties:
        raise waves.WaveError("no seeds measured")
    rows = []
    for seed in sorted(duties):
        values = list(duties[seed])
        if not values:
            raise waves.WaveError(f"seed {seed}: no leaves measured")
        for leaf, value in enumerate(values):
            value = float(value)
            if not np.isfinite(value):
                raise waves.WaveError(f"seed {seed} leaf {leaf}: duty is not finite")
            rows.append((value, seed, leaf))
    low = min(rows, key=lambda row: row[0])
    high = max(rows, key=lambda row: (row[0], -row[1], -row[2]))
    return low, high


def chip_three_sigma(duties):
    """Lowest and highest leaf of a chip at three sigma over the seeds.

    Each seed is one chip, and a chip fails on its worst leaf, so the low
    figure is the mean less three sample standard deviations of each seed's
    lowest leaf, and the high figure the mean plus three of each seed's
    highest leaf.
    """
    worst(duties)  # the input checks of the worst-leaf figures
    if len(duties) < 2:
        raise waves.WaveError(f"{len(duties)} seed, a spread needs two")
    lows = np.array([min(duties[seed]) for seed in sorted(duties)], dtype=float)
    highs = np.array([max(duties[seed]) for seed in sorted(duties)], dtype=float)
    return (float(lows.mean() - 3 * lows.std(ddof=1)),
            float(highs.mean() + 3 * highs.std(ddof=1)))


def summary(duties, taps):
    """Figures of all seeds: worst leaves, tap range, leaf mean and rms."""
    (low, low_seed, low_leaf), (high, high_seed, high_leaf) = worst(duties)
    if sorted(taps) != sorted(duties):
        raise waves.WaveError("tap and leaf duties cover different seeds")
    every = np.array([value for seed in duties for value in duties[seed]], dtype=float)
    tap = np.array([taps[seed] for seed in sorted(taps)], dtype=float)
    if not np.all(np.isfinite(tap)):
        raise waves.WaveError("tap duty is not finite")
    return {"duty_min_pct":     low,
            "duty_min_seed":    low_seed,
            "duty_min_leaf":    low_leaf,
            "duty_max_pct":     high,
            "duty_max_seed":    high_seed,
            "duty_max_leaf":    high_leaf,
            "tap_duty_min_pct": float(tap.min()),
            "tap_duty_max_pct": float(tap.max()),
            "duty_mean_pct":    float(every.mean()),
            "duty_rms_pct":     float(every.std())}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = sim.Corner()
    began = time.process_time()
    try:
        runs = int(corner.params["mismatch_runs"])
    except (KeyError, ValueError):
        raise sim.SimError("the corner gives no whole mismatch_runs") from None
    if runs < 1:
        raise sim.SimError(f"mismatch_runs is {runs}")

    tuner = tune.Tuner(corner)
    code = tuner.coarse_for(TARGET, FINE)
    sim.figure("coarse_code", code)
    sim.figure("leaf_ghz", tuner.frequency(code, FINE) / 1e9)

    duties, taps = {}, {}
    for seed in range(1, max(runs, CHIP_SEEDS) + 1):
        name = f"seed{seed}"
        sim.run(corner.folder, name, seed_deck(corner, name, code, seed))
        taps[seed], duties[seed] = seed_duties(corner.folder, name, corner.vdd)
        print(f"seed {seed}: tap {taps[seed]:.2f} %, leaves "
              f"{min(duties[seed]):.2f} to {max(duties[seed]):.2f} %", flush=True)

    first = range(1, runs + 1)
    figures = summary({seed: duties[seed] for seed in first}, {seed: taps[seed] for seed in first})
    figures["duty_low_3sigma_pct"], figures["duty_high_3sigma_pct"] = chip_three_sigma(duties)
    figures["chip_seeds"] = len(duties)
    print(f"lowest leaf duty: seed {figures['duty_min_seed']} leaf{figures['duty_min_leaf']}")
    print(f"highest leaf duty: seed {figures['duty_max_seed']} leaf{figures['duty_max_leaf']}")
    for name, value in figures.items():
        sim.figure(name, value)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("spine", main)
