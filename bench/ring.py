# ----------------------------------------------------------------------------
# ring.py  Ring tuning range and fine span over every code
# ----------------------------------------------------------------------------

import time

import numpy as np

import sim
import waves

CHUNKS = 6

# pessimistic period models in ns, linear in the coarse code: slow for the
# dwell, fast for the time step
SLOW_T0, SLOW_SLOPE = 0.30, 0.0075
FAST_T0, FAST_SLOPE = 0.12, 0.0026


def settings():
    """Every coarse code at fine 0 and at fine 31, in code order."""
    return [(code, fine) for code in range(256) for fine in (0, 31)]


def slow_period(code):
    return 1e-9 * (SLOW_T0 + SLOW_SLOPE * code)


def dwell(code):
    """Settling for 0.7 period, then a window that holds three rising edges."""
    return 3.8 * slow_period(code)


def settled(code, begin):
    return begin + 0.7 * slow_period(code)


def split(rows, parts):
    """Contiguous, non-empty chunks of about equal simulation cost."""
    parts = max(1, min(parts, len(rows)))
    cost = np.cumsum([dwell(code) / max_step(code) for code, _ in rows])
    bounds = [0]
    for part in range(1, parts):
        cut = int(np.searchsorted(cost, cost[-1] * part / parts)) + 1
        bounds.append(min(max(cut, bounds[-1] + 1), len(rows) - (parts - part)))
    bounds.append(len(rows))
    return [rows[low:high] for low, high in zip(bounds[:-1], bounds[1:])]


def max_step(code):
    """50 steps in the shortest period the code can have at any corner."""
    return min(3.3e-12, 1e-9 * (FAST_T0 + FAST_SLOPE * code) / 50)


def deck(corner, name, rows, startup=1.0e-9):
    starts, t = [], startup
    for code, _ in rows:
        starts.append(t)
        t += dwell(code)
    stop = t
    step = min(max_step(code) for code, _ in rows)
    vdd = corner.vdd
    lines = [f"ring bench, codes {rows[0][0]} to {rows[-1][0]}",
             corner.includes(),
             "vdd vdd 0 {vdd}"]

    # code lines, 20 ps edges through 500 ohm
    for bit in range(8):
        levels = [(code >> bit) & 1 for code, _ in rows]
        lines.append(f"vc{bit} cs{bit} 0 {sim.code_wave(levels, starts, vdd)}")
        lines.append(f"rc{bit} cs{bit} c{bit} 500")
        lines.append(f"cwc{bit} c{bit} 0 {{wire_ff*1f*cap_scale}}")
    levels = [1 if fine else 0 for _, fine in rows]
    lines.append(f"vf fs 0 {sim.code_wave(levels, starts, vdd)}")
    for unit in range(31):
        lines.append(f"rf{unit} fs f{unit} 1k")
        lines.append(f"cwf{unit} f{unit} 0 {{wire_ff*1f*cap_scale}}")

    coarse = " ".join(f"c{bit}" for bit in range(7, -1, -1))
    fine = " ".join(f"f{unit}" for unit in range(30, -1, -1))
    lines += [f"xr {coarse} {fine} osc vdd 0 ring",
              "* loads: prescaler and the spine's first two stages",
              "xpre osc div4 vdd 0 prescaler",
              "Nns1 s1 osc 0 0 nmos_rvt l=20n nfin=1",
              "Nps1 s1 osc vdd vdd pmos_rvt l=20n nfin=2",
              "Nns2 s2 s1 0 0 nmos_rvt l=20n nfin=4",
              "Nps2 s2 s1 vdd vdd pmos_rvt l=20n nfin=5",
              "Cws1 s1 0 {wire_ff*1f*cap_scale}",
              "* gate of the spine's third stage, 36 fins",
              "Cs3 s2 0 {2f*cap_scale}",
              ".ic v(xr.n0)=0 v(xr.n1)={vdd}",
              ".save v(osc)",
              ".option klu",
              f".tran {step:.3e} {stop:.4e} uic",
              ".control", "run", f"wrdata {name}.osc.txt v(osc)",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, stop


def measure(path, rows, starts, stop, vdd):
    t, w = waves.read_wrdata(path, ["osc"])
    rise = waves.crossings(t, w["osc"], vdd / 2, "rise")
    freq = {}
    ends = list(starts[1:]) + [stop]
    for (code, fine), begin, end in zip(rows, starts, ends):
        inside = rise[(rise > settled(code, begin)) & (rise < end)]
        if len(inside) < 3:
            raise waves.WaveError(f"code {code} fine {fine}: {len(inside)} edges in its window")
        freq[(code, fine)] = (len(inside) - 1) / (inside[-1] - inside[0])
    return freq


def fine_span(freq):
    """Worst fine span over the larger adjacent coarse step, and its code."""
    worst, where = np.inf, None
    for code in range(256):
        span = freq[(code, 0)] - freq[(code, 31)]
        steps = []
        if code > 0:
            steps.append(abs(freq[(code - 1, 0)] - freq[(code, 0)]))
        if code < 255:
            steps.append(abs(freq[(code, 0)] - freq[(code + 1, 0)]))
        ratio = span / max(steps)
        if ratio < worst:
            worst, where = ratio, code
    return worst, where


def main():
    corner = sim.Corner()
    began = time.process_time()
    chunks = split(settings(), CHUNKS)
    decks, plans = {}, {}
    for index, rows in enumerate(chunks):
        text, starts, stop = deck(corner, f"ring{index}", rows)
        decks[f"ring{index}"] = text
        plans[f"ring{index}"] = (rows, starts, stop)
    sim.run_all(corner.folder, decks)

    freq = {}
    for name, (rows, starts, stop) in plans.items():
        # each chunk writes osc.txt in its own name
        freq.update(measure(corner.folder / f"{name}.osc.txt", rows, starts, stop, corner.vdd))

    span, code = fine_span(freq)
    lines = ["code fine0_ghz fine31_ghz"]
    lines += [f"{c} {freq[(c, 0)] / 1e9:.6f} {freq[(c, 31)] / 1e9:.6f}" for c in range(256)]
    (corner.folder / "tuning.txt").write_text("\n".join(lines) + "\n")

    sim.figure("fmax_ghz", freq[(0, 0)] / 1e9)
    sim.figure("fmin_ghz", freq[(255, 31)] / 1e9)
    sim.figure("fine_span_steps", span)
    sim.figure("fine_span_worst_code", code)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("ring", main)
