# ----------------------------------------------------------------------------
# loop.py  Closed loop on transistors with the logic through d_cosim
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import time

import numpy as np

import sim
import tune
import waves

TARGET_WORD  = 768          # 3.0 prescaled edges per reference cycle
FINE_OFFSET  = 6
PHASE_ERROR  = 128          # half a prescaled cycle, in 1/256 cycles
HOLD         = 100
BUDGET       = 260          # reference cycles before the run gives up
LOOP_GAIN    = 0.015        # fine gain times proportional gain
ZERO_HZ      = 0.2e6
GUARD        = 100e-12      # div4 to Gray output plus the synchroniser clock buffer, slow corner
LATENCY      = 2
CHECKED      = 10
STEP         = 3.3e-12      # 100 steps a 3 GHz cycle, see doc/failures.rst
RESTART      = 9            # reference edge at which the wrapper restarts the loop
IN_LOCK      = 16           # reference cycles of the transistor run started in lock

PROBES = {"clk_ref": "clk_ref", "cg2": "cg2", "cg1": "cg1", "cg0": "cg0", "div4": "xdut.div4",
          "locked": "locked", "done": "done"}
PROBES.update({f"c{bit}": f"xdut.c{bit}" for bit in range(8)})
PROBES.update({f"f{unit}": f"xdut.f{unit}" for unit in range(31)})


def build_logic(folder):
    """Compile the logic and its d_cosim wrapper into the run folder."""
    sources = sorted(str(path) for path in (sim.ROOT / "rtl").glob("*.sv"))
    sources.append(str(sim.ROOT / "bench/cosim/loop_cosim.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim",
                             "-o", str(folder / "loop_cosim.vvp")] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise sim.SimError(f"iverilog failed: {result.stderr.strip()}")


def mantissa_shift(value):
    """6-bit mantissa and 4-bit shift nearest to value."""
    for shift in range(16):
        mantissa = round(value * (1 << shift))
        if 32 <= mantissa <= 63:
            return mantissa, shift
        if mantissa > 63 and shift == 0:
            break
    raise sim.SimError(f"gain {value} is out of register range")


def presets(corner, tuner):
    """Codes for 3.0 GHz, then the fine offset and gains from the fine gain."""
    fref = float(corner.params["fref"])
    target = TARGET_WORD / 256 * 4 * fref
    code = tuner.coarse_for(target)
    for _ in range(3):
        high, low = tuner.frequency(code, 0), tuner.frequency(code, 31)
        fine = 31 * (high - target) / (high - low)
        if fine > 29:
            code += 1
        elif fine < 2:
            code -= 1
        else:
            break
    gain = tuner.fine_gain(code) / (4 * fref)
    proportional = LOOP_GAIN / gain * 32 / 256
    integral = proportional * 2 * math.pi * ZERO_HZ / fref
    start = int(round(fine)) + (FINE_OFFSET if fine < 16 else -FINE_OFFSET)
    kp = mantissa_shift(proportional)
    ki = mantissa_shift(integral)
    settings = {"target": TARGET_WORD, "coarse": code, "fine": start, "p0": PHASE_ERROR,
                "kp_m": kp[0], "kp_s": kp[1], "ki_m": ki[0], "ki_s": ki[1],
                "span": int(round(tuner.coarse_step(code) / tuner.fine_gain(code))),
                "hold": HOLD}
    return settings, fine, gain


def ring_fit(tuner, code):
    """Local period model T = tmin + kc*coarse + kf*fine around the lock code."""
    period = lambda coarse, fine: 1.0 / tuner.frequency(coarse, fine)
    kf = (period(code, 31) - period(code, 0)) / 31
    kc = period(code + 1, 0) - period(code, 0)
    return {"tmin": period(code, 0) - kc * code, "kc": kc, "kf": kf}


def behavioural_deck(corner, settings, fit):
    """The settling run: behavioural ring and dividers fitted at this corner."""
    text = (sim.ROOT / "bench/loop_behav.sp").read_text()
    fref = float(corner.params["fref"])
    values = dict(fit, vdd=corner.vdd, fref=fref, tstop=(BUDGET + 2) / fref, hold=HOLD,
                  target=settings["target"], coarse0=settings["coarse"],
                  fine0=settings["fine"], p0=settings["p0"], span=settings["span"],
                  kp_m=settings["kp_m"], kp_s=settings["kp_s"],
                  ki_m=settings["ki_m"], ki_s=settings["ki_s"])
    lines, found = [], set()
    for line in text.splitlines():
        if line.startswith(".param"):
            for key, value in values.items():
                line, count = re.subn(rf"(\s{key}=)(\{{[^}}]*\}}|\S+)", rf"\g<1>{value:.6g}", line)
                if count:
                    found.add(key)
        lines.append(line)
    if found != set(values):
        raise sim.SimError(f"loop_behav.sp has no .param for {sorted(set(values) - found)}")
    text = "\n".join(lines) + "\n"
    text = text.replace('"../cosim/loop_cosim.vvp"', '"loop_cosim.vvp"')
    return text.replace('"+log+loop_log.txt"', '"+log+settle_log.txt"')


def deck(corner, settings, log_name, cycles):
    fref = float(corner.params["fref"])
    period = 1 / fref
    stop = (cycles + 2) * period
    codes_n = " ".join([f"cn{bit}" for bit in range(7, -1, -1)] +
                       [f"fn{unit}" for unit in range(30, -1, -1)])
    digital = " ".join([f"dcn{bit}" for bit in range(7, -1, -1)] +
                       [f"dfn{unit}" for unit in range(30, -1, -1)])
    leaves = " ".join(f"leaf{index}" for index in range(15, -1, -1))
    args = " ".join(f'"+{key}={value}"' for key, value in settings.items())
    lines = ["loop bench, whole transistor deck",
             corner.includes("analog/clockgen.sp"),
             "vdd vdd 0 {vdd}",
             "",
             "* reference through 100 ohm and 30 fF, 40 ps edges",
             f"vref refs 0 pulse(0 {{vdd}} 1n 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
             "rref refs ref_in 100",
             "cref ref_in 0 30f",
             "",
             f"xdut ref_in {codes_n} {leaves} cg2 cg1 cg0 clk_ref vdd 0 clockgen"]
    lines += [f"cl{index} leaf{index} 0 {{leaf_ff*1f*cap_scale}}" for index in range(16)]
    lines += ["",
              "* logic through d_cosim, codes back through 200 ohm to the kit inverters",
              "aref [clk_ref cg2 cg1 cg0] [dclk dg2 dg1 dg0] sense",
              ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              f"actrl [dclk dg2 dg1 dg0] [{digital} dlocked ddone] ctrl",
              f'.model ctrl d_cosim simulation="ivlng" delay=1p sim_args=["loop_cosim.vvp" "+log+{log_name}" {args}]',
              f"adrive [{digital} dlocked ddone] [{' '.join('a' + n for n in codes_n.split())} locked done] drive",
              ".model drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"]
    lines += [f"r{name} a{name} {name} 200" for name in codes_n.split()]
    lines += ["",
              ".ic v(xdut.xring.n0)=0 v(xdut.xring.n1)={vdd}",
              ".save " + " ".join(f"v({node})" for node in PROBES.values()),
              ".option klu",
              f".tran {STEP:.3e} {stop:.6e} uic",
              ".control",
              "set wr_singlescale",
              "stop when v(done) > 0.35",
              "run",
              f"wrdata {log_name}.waves " + " ".join(f"v({node})" for node in PROBES.values()),
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(path):
    names = ["cycle", "time_ps", "count_gray", "c", "p", "pf", "u_int", "u", "fine", "coarse", "locked"]
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != names:
            raise waves.WaveError(f"{path}: unexpected header {header}")
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                raise waves.WaveError(f"{path}: garbled line {line!r}")
            try:
                rows.append([int(field) for field in fields])
            except ValueError:
                raise waves.WaveError(f"{path}: garbled line {line!r}") from None
    if not rows:
        raise waves.WaveError(f"{path}: empty log")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def hold_window(log):
    """Cycles of the hold window with locked low, and the lock cycle."""
    locked = np.nonzero(log["locked"])[0]
    if len(locked) == 0:
        raise waves.WaveError("the loop never locked within the cycle budget")
    first = locked[0]
    window = log["locked"][first:first + HOLD]
    if len(window) < HOLD:
        raise waves.WaveError(f"hold window cut short at {len(window)} cycles")
    return waves.unlocked_cycles(window), int(log["cycle"][first])


def transistor_checks(corner, log, t, wave):
    """Count, correction sign and bank codes over the last ten cycles."""
    ref = waves.crossings(t, wave["clk_ref"], corner.vdd / 2, "rise")
    div4 = waves.crossings(t, wave["div4"], corner.vdd / 2, "rise")
    samples = waves.sample_bits(t, [wave["cg2"], wave["cg1"], wave["cg0"]],
                                ref - 2 * GUARD, corner.vdd / 2)
    last = range(len(ref) - CHECKED, len(ref))
    count_errors = waves.count_errors(ref, samples, div4, LATENCY, GUARD, last)

    tail = slice(len(log["cycle"]) - CHECKED, None)
    wrong = waves.wrong_sign(log["pf"][tail], (log["u"] - log["u_int"])[tail])

    # codes at the bank gates against the logic's, mid-cycle, each gate
    # against half supply because the ring kicks the large gates by 0.1 V
    mid = log["time_ps"][tail] * 1e-12 + 2e-9
    mid = mid[mid < t[-1]]
    coarse_bits = waves.sample_bits(t, [wave[f"c{bit}"] for bit in range(7, -1, -1)],
                                    mid, corner.vdd / 2)
    fine_bits = waves.sample_bits(t, [wave[f"f{unit}"] for unit in range(31)],
                                  mid, corner.vdd / 2)
    coarse_bank = coarse_bits @ (1 << np.arange(7, -1, -1))
    fine_bank = fine_bits.sum(axis=1)
    code_errors = int(np.sum(fine_bank != log["fine"][tail][:len(mid)]) +
                      np.sum(coarse_bank != log["coarse"][tail][:len(mid)]))
    return count_errors, wrong, code_errors


def transistor_run(corner, settings, name, cycles):
    sim.run(corner.folder, name, deck(corner, settings, f"{name}_log.txt", cycles))
    log = read_log(corner.folder / f"{name}_log.txt")
    t, wave = waves.read_wrdata(corner.folder / f"{name}_log.txt.waves", PROBES)
    return log, t, wave


def main(whole):
    corner = sim.Corner()
    began = time.process_time()
    folder = corner.folder
    build_logic(folder)
    tuner = tune.Tuner(corner)
    settings, fine_lock, gain = presets(corner, tuner)
    described = " ".join(f"{key} {value}" for key, value in settings.items())

    if whole:
        print(f"run: whole transistor deck from presets ({described})", flush=True)
        log, t, wave = transistor_run(corner, settings, "whole", BUDGET)
        unlocked, lock_cycle = hold_window(log)
        count_errors, wrong, code_errors = transistor_checks(corner, log, t, wave)
        source = "whole transistor run"
    else:
        # settling run on the fitted behavioural ring and dividers
        fit = ring_fit(tuner, settings["coarse"])
        print(f"run 1: settling, behavioural ring fitted here (tmin {fit['tmin']:.4e} "
              f"kc {fit['kc']:.4e} kf {fit['kf']:.4e}), presets ({described})", flush=True)
        sim.run(folder, "settle", behavioural_deck(corner, settings, fit))
        settle = read_log(folder / "settle_log.txt")
        unlocked, lock_cycle = hold_window(settle)

        # transistors alone, started from the settled codes
        in_lock = dict(settings, coarse=int(settle["coarse"][-1]),
                       fine=int(round(settle["u_int"][-1] / 32)))
        print("run 2: whole transistor deck started in lock (" +
              " ".join(f"{key} {value}" for key, value in in_lock.items()) + ")", flush=True)
        log, t, wave = transistor_run(corner, in_lock, "in_lock", RESTART + IN_LOCK)
        count_errors, wrong, code_errors = transistor_checks(corner, log, t, wave)
        source = "run 1 (behavioural settling)"

    print(f"unlocked_cycles and lock_cycle from {source}; count_errors, wrong_sign "
          "and code_errors from the transistor run", flush=True)
    sim.figure("unlocked_cycles", unlocked)
    sim.figure("lock_cycle", lock_cycle)
    sim.figure("count_errors", count_errors)
    sim.figure("wrong_sign", wrong)
    sim.figure("code_errors", code_errors)
    sim.figure("fine_gain_edges", gain)
    sim.figure("fine_lock_estimate", fine_lock)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("loop", main, "--whole" in sys.argv[1:])
