# ----------------------------------------------------------------------------
# droop.py  Leaf period stretch under a supply droop at 3.0 GHz
# ----------------------------------------------------------------------------

import time

import sim
import tune
import waves

TARGET  = 3.0e9
FINE    = 16
T_DROOP = 6e-9
T_END   = 12e-9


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
    t, wave = waves.read_wrdata(corner.folder / "droop.txt", ["osc", "leaf0", "leaf15", "fab"])
    t_floor = T_DROOP + fall
    stretch = [waves.stretch_pct(t, wave[leaf], t_floor, 2e-9, T_DROOP, corner.vdd / 2)
               for leaf in ("leaf0", "leaf15")]
    sim.figure("stretch_pct", min(stretch))
    sim.figure("coarse_code", code)
    sim.figure("leaf_ghz", found / 1e9)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("droop", main)
