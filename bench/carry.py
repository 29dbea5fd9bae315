# ----------------------------------------------------------------------------
# carry.py  Leaf periods across a coarse carry in lock
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import tune
import waves

CARRIES  = [(63, 64), (127, 128)]
FINE     = 16
T_STEP   = 6e-9
T_END    = 12e-9


def drive(before, after, vdd):
    """Active-low code into one kit inverter a bit, as in clockgen."""
    lines = []
    for bit in range(8):
        levels = [0 if (code >> bit) & 1 else 1 for code in (before, after)]
        lines.append(f"vcn{bit} cns{bit} 0 {sim.code_wave(levels, [0.0, T_STEP], vdd)}")
        lines.append(f"rcn{bit} cns{bit} cn{bit} 200")
        lines.append(f"xdc{bit} 0 vdd cn{bit} c{bit} INVx1_ASAP7_75t_R")
    return lines


def shortest_pct(t, leaf, level, t_step):
    """Shortest leaf period around the step against the shorter settled one."""
    rise = waves.crossings(t, leaf, level, "rise")
    periods = np.diff(rise)
    starts = rise[:-1]
    before = periods[(starts > 1.5e-9) & (starts < t_step - 0.5e-9)]
    after = periods[starts > t_step + 1.5e-9]
    around = periods[(starts > t_step - 0.5e-9) & (starts < t_step + 1.5e-9)]
    if len(before) < 3 or len(after) < 3 or len(around) < 1:
        raise waves.WaveError("too few leaf periods around the carry")
    settled = min(np.mean(before), np.mean(after))
    return 100.0 * (np.min(around) / settled - 1.0)


def main():
    corner = sim.Corner()
    began = time.process_time()
    worst = np.inf
    for before, after in CARRIES:
        name = f"carry_{before}_{after}"
        lines = drive(before, after, corner.vdd)
        sim.run(corner.folder, name,
                tune.ring_deck(corner, name, before, FINE, stop=T_END, drive=lines))
        t, wave = waves.read_wrdata(corner.folder / f"{name}.txt", ["osc", "leaf0", "leaf15", "fab"])
        value = shortest_pct(t, wave["leaf0"], corner.vdd / 2, T_STEP)
        sim.figure(f"shortest_pct_{before}_{after}", value)
        worst = min(worst, value)
    sim.figure("shortest_pct", worst)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("carry", main)
