# ----------------------------------------------------------------------------
# rtl.py  Logic testbench around the real-number model
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import time
from pathlib import Path

import sim
from sim import SimError

ROOT = sim.ROOT

IVERILOG = "iverilog"
VVP      = "vvp"

PARAMS = {"typical":      ROOT / "model/params_typical.txt",
          "typical_like": ROOT / "tests/cases/model_typical_like.txt",
          "fast":         ROOT / "tests/cases/model_fast_like.txt",
          "miss":         ROOT / "tests/cases/model_range_miss.txt"}

# every scenario of tb/logic_tb.sv, in the order it runs them
SCENARIOS = ("cold_1500", "retarget_1500_3000", "cold_2250", "loss_relock",
             "walk_slower", "walk_faster", "cold_3000", "target_refused", "retarget_767_768",
             "cold_1574", "drift_in_lock", "slip_plus", "slip_minus", "droop_in_lock",
             "droop_in_trim", "step_in_trim", "cal_fail_range", "cal_fail_scale",
             "ab_disagree", "recentre_carry", "droop_fine_3", "droop_fine_28", "node_codes")

SCENARIO = re.compile(r"^scenario (\S+): (pass|FAIL \(.*\))$")
COUNT    = re.compile(r"^(failures|scenarios)\s*=\s*(.*)$")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def run_folder():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SimError("not run by signoff: SIGNOFF_DIR is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(*patterns):
    files = []
    for pattern in patterns:
        found = sorted(ROOT.glob(pattern))
        if not found:
            raise SimError(f"no source matches {pattern}")
        files += found
    return files


def tool(command, folder, log_name):
    """Run one Icarus step, its output in log_name; returns that output."""
    log = Path(folder) / log_name
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except OSError as error:
        raise SimError(f"{command[0]} cannot run: {error}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def build(folder, top, files):
    vvp = f"{top}.vvp"
    tool([IVERILOG, "-g2012", "-s", top, "-o", vvp, *map(str, files)],
         folder, f"{top}.compile.log")
    return vvp


def simulate(folder, vvp, plusargs, log_name):
    return tool([VVP, "-n", vvp, *plusargs], folder, log_name)


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse(text, expected=SCENARIOS):
    """Failed checks, scenarios run and the failed scenarios, from the output.

    failures counts the failed checks, each listed on a 'check failed:' line,
    and a scenario fails when one of its checks does. The counts must be
    there once each and agree with those lines, and every expected scenario
    must have run exactly once.
    """
    results, counts, checks_failed = {}, {}, 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check failed:"):
            checks_failed += 1
        elif line.startswith("scenario "):
            match = SCENARIO.match(line)
            if not match:
                raise SimError(f"garbled scenario line: {line}")
            name, verdict = match.groups()
            if name in results:
                raise SimError(f"scenario {name} reported twice")
            results[name] = verdict
        elif COUNT.match(line):
            key, value = COUNT.match(line).groups()
            if key in counts:
                raise SimError(f"{key} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise SimError(f"garbled count: {line}")
            counts[key] = int(value)

    for key in ("failures", "scenarios"):
        if key not in counts:
            raise SimError(f"no '{key} = N' line: the run stopped early")
    failed = [name for name, verdict in results.items() if verdict != "pass"]
    if counts["scenarios"] != len(results):
        raise SimError(f"scenarios = {counts['scenarios']} but {len(results)} scenario lines")
    if counts["failures"] != checks_failed:
        raise SimError(f"failures = {counts['failures']} but {checks_failed} failed checks listed")
    if bool(failed) != bool(checks_failed) or len(failed) > checks_failed:
        raise SimError(f"{len(failed)} FAIL lines against {checks_failed} failed checks")
    missing = [name for name in expected if name not in results]
    unknown = [name for name in results if name not in expected]
    if missing or unknown:
        raise SimError(f"scenarios missing {missing}, unknown {unknown}")
    return counts["failures"], counts["scenarios"], failed


LOCK_LINE = re.compile(r"^droop_trim_lock_us\s*=\s*(.*)$")


def droop_trim_lock(text):
    """Lock time in us of the droop-in-trim scenario, from its one line.

    The line is printed once, with 'none' when the scenario found no lock;
    none, a missing, repeated or garbled line all fail.
    """
    values = [LOCK_LINE.match(line.strip()).group(1) for line in text.splitlines()
              if LOCK_LINE.match(line.strip())]
    if len(values) != 1:
        raise SimError(f"{len(values)} 'droop_trim_lock_us = ' lines, want one")
    if values[0] == "none":
        raise SimError("droop in the trim: no lock")
    if not re.fullmatch(r"\d+(\.\d+)?", values[0]):
        raise SimError(f"garbled droop_trim_lock_us: {values[0]!r}")
    return float(values[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    began = time.process_time()
    folder = run_folder()
    for path in PARAMS.values():
        if not path.is_file():
            raise SimError(f"parameter file {path} is missing")
    files = sources("rtl/*.sv", "model/*.sv", "tb/logic_tb.sv")
    vvp = build(folder, "logic_tb", files)
    text = simulate(folder, vvp, [f"+{name}={path}" for name, path in PARAMS.items()],
                    "logic_tb.log")
    failures, scenarios, failed = parse(text)
    for name in failed:
        print(f"failed: {name}", flush=True)
    sim.figure("failures", failures)
    sim.figure("scenarios", scenarios)
    sim.figure("droop_trim_lock_us", droop_trim_lock(text))
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("rtl", main)
