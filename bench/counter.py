# ----------------------------------------------------------------------------
# counter.py  Prescaler and Gray counter at the ring's top frequency
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import waves

SKIP      = 2e-9
MIN_STEPS = 16

# Long enough for 20 Gray steps after start-up from a ring at 3.0 GHz, the
# lowest top frequency the ring may have, so every corner checks two wraps.
STOP = SKIP + 22 * 4 / 3.0e9


def deck(corner):
    return sim.fill("counter.sp", {"tstop": f"{STOP:.3e}"}, corner=corner.includes())


def count_check(t, wave, vdd):
    """Errors of the divide-by-4 and of the Gray sequence after start-up."""
    osc = waves.crossings(t, wave["osc"], vdd / 2, "rise")
    div4 = waves.crossings(t, wave["div4"], vdd / 2, "rise")
    div4 = div4[div4 > SKIP]
    if len(div4) < 5:
        raise waves.WaveError(f"only {len(div4)} prescaled edges after start-up")
    ring_per_step = waves.edge_counts(div4, osc)[1:]

    # Gray code halfway between prescaled edges
    middle = (div4[:-1] + div4[1:]) / 2
    bits = waves.sample_bits(t, [wave["g2"], wave["g1"], wave["g0"]], middle, vdd / 2)
    count = waves.gray_decode(bits)
    steps = np.diff(count) % 8

    errors = int(np.sum(ring_per_step != 4)) + int(np.sum(steps != 1))
    return errors, len(steps), osc


def check_coverage(steps):
    """Fail a record that holds fewer than two wraps of the counter."""
    if steps < MIN_STEPS:
        raise waves.WaveError(f"only {steps} Gray steps checked, need {MIN_STEPS}")


def main():
    corner = sim.Corner()
    began = time.process_time()
    sim.run(corner.folder, "counter", deck(corner))
    t, wave = waves.read_wrdata(corner.folder / "counter.txt",
                                ["osc", "div4", "g2", "g1", "g0"])
    errors, steps, osc = count_check(t, wave, corner.vdd)
    late = osc[osc > SKIP]
    sim.figure("count_errors", errors)
    sim.figure("steps_checked", steps)
    check_coverage(steps)
    sim.figure("ring_ghz", (len(late) - 1) / (late[-1] - late[0]) / 1e9)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("counter", main)
