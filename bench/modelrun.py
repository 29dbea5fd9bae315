# ----------------------------------------------------------------------------
# modelrun.py  Real-number model runs and their analyses
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

import loopmath
import sim

COLUMNS = ["cycle", "time_ps", "state", "locked", "cal_fail", "coarse", "fine",
           "p", "pf", "u_int", "ring_phase", "leaf_phase", "fref_hz"]
REAL = {"time_ps", "ring_phase", "leaf_phase", "fref_hz"}
END_INTEGER = {"kp_m", "kp_s", "ki_m", "ki_s", "span", "target", "losses", "state"}

# sequencer states
WAIT, SEARCH, TRIM, ACQUIRE, LOCKED, RETARGET, CAL_FAIL = range(7)

RING_CYCLES = 80000

# code C of the five staggered node codes, and the fine code
C_TOP    = 1275
FINE_TOP = 31

BRANCH_SOURCE = sim.ROOT / "model" / "branch_fork.c"


class RunError(sim.SimError):
    """A model run that failed or left a log that cannot be measured."""


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def sources():
    rtl = sorted((sim.ROOT / "rtl").glob("*.sv"))
    model = sorted((sim.ROOT / "model").glob("*.sv"))
    if not rtl or not model:
        raise RunError(f"no SystemVerilog under {'rtl' if not rtl else 'model'}/")
    return [str(path) for path in rtl + model]


def build(folder):
    """model_run.vvp and the branch module it loads, in folder."""
    folder = Path(folder).resolve()
    target = folder / "model_run.vvp"
    module = folder / "branch.vpi"
    for path in (target, module):
        if path.exists():
            path.unlink()
    code = sources()
    if not BRANCH_SOURCE.is_file():
        raise RunError(f"{BRANCH_SOURCE} is missing")
    log = []
    for command in (["iverilog-vpi", "--name=branch", str(BRANCH_SOURCE)],
                    ["iverilog", "-g2012", "-DBRANCHES", "-L", str(folder), "-m", "branch",
                     "-s", "model_run", "-o", str(target)] + code):
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise RunError(f"{command[0]} did not start: {error}") from None
        log.append(result.stdout + result.stderr)
        if result.returncode != 0:
            (folder / "model_run.build.log").write_text("".join(log))
            raise RunError(f"{command[0]} failed: {result.stderr.strip()[-2000:]}")
    (folder / "model_run.build.log").write_text("".join(log))
    if not target.is_file() or not module.is_file():
        raise RunError(f"the build left no {target.name} or {module.name}")
    return target


def plusarg(key, value):
    if isinstance(value, (list, tuple)):
        if value and isinstance(value[0], (list, tuple)):
            value = ",".join(":".join(str(part) for part in item) for item in value)
        else:
            value = ",".join(str(part) for part in value)
    return f"+{key}={value}"


def trimmed(end):
    """Plusargs that give a preset run the gains a trim set, from its end line."""
    return {"kp": (end["kp_m"], end["kp_s"]), "ki": (end["ki_m"], end["ki_s"]),
            "span": end["span"]}


def check_preset(preset):
    """A preset of code C, fine code and phase, each a whole number in range."""
    try:
        coarse, fine, phase = preset
    except (TypeError, ValueError):
        raise RunError(f"preset {preset!r} is not C, fine, p0") from None
    if not all(isinstance(value, int) and not isinstance(value, bool)
               for value in (coarse, fine, phase)):
        raise RunError(f"preset {preset!r} holds a value that is not a whole number")
    if not (0 <= coarse <= C_TOP and 0 <= fine <= FINE_TOP):
        raise RunError(f"preset C {coarse} fine {fine} is outside 0 to {C_TOP} and 0 to {FINE_TOP}")


def simulate(folder, name, params, plus, logs):
    if "preset" in plus:
        check_preset(plus["preset"])
    folder = Path(folder).resolve()
    vvp = folder / "model_run.vvp"
    for path in (vvp, folder / "branch.vpi"):
        if not path.is_file():
            raise RunError(f"{path} is missing; build first")
    params = Path(params).resolve()
    if not params.is_file():
        raise RunError(f"parameter file {params} is missing")
    logs = [Path(log).resolve() for log in logs]
    for log in logs:
        if log.exists():
            log.unlink()
    command = ["vvp", "-n", "-M", str(folder), "-m", "branch", str(vvp),
               f"+params={params}", f"+log={logs[0]}"]
    command += [plusarg(key, value) for key, value in plus.items()]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper():
        tail = text.strip().splitlines()[-3:]
        raise RunError(f"{name}: vvp failed ({result.returncode}): {' | '.join(tail)}")


def run(folder, name, params, **plus):
    """Run model_run with its parameter file; returns the parsed log."""
    log = Path(folder) / f"{name}.log"
    simulate(folder, name, params, plus, [log])
    return read_log(log)


def branch_line(branch):
    """One line of a branch file from a dict with name, at and cycles, and
    optionally fstep_ppm, fstep_period, droop_mv and droop_hold."""
    try:
        name, at, cycles = str(branch["name"]), int(branch["at"]), int(branch["cycles"])
        ppm = float(branch.get("fstep_ppm", 0))
        period = int(branch.get("fstep_period", 0))
        millivolts = float(branch.get("droop_mv", 0))
        hold = int(branch.get("droop_hold", 0))
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"branch {branch!r} is garbled: {error}") from None
    if not name or any(character.isspace() for character in name):
        raise RunError(f"branch name {name!r} is empty or holds a space")
    if at < 1 or cycles <= at:
        raise RunError(f"branch {name} from cycle {at} to {cycles} is empty")
    if (ppm and period < 1) or (millivolts and hold < 1):
        raise RunError(f"branch {name} has a modulation or droop without its length")
    return f"{at} {cycles} {ppm:.10g} {period} {millivolts:.10g} {hold} {name}.log"


def run_branches(folder, name, params, branches, **plus):
    """One run that forks into branches (see model_run.sv); returns their
    logs by name. Each log begins at the cycle of its branch."""
    folder = Path(folder).resolve()
    if not branches:
        raise RunError(f"{name}: no branches")
    lines = [branch_line(branch) for branch in branches]
    order = sorted(range(len(branches)), key=lambda index: int(branches[index]["at"]))
    lines = [lines[index] for index in order]
    branches = [branches[index] for index in order]
    names = [str(branch["name"]) for branch in branches]
    if len(set(names)) != len(names) or name in names:
        raise RunError(f"{name}: branch names repeat")
    table = folder / f"{name}.branches"
    table.write_text("\n".join(lines) + "\n")
    logs = [folder / f"{item}.log" for item in [name] + names]
    plus = dict(plus, cycles=int(branches[-1]["at"]), branches=table)
    simulate(folder, name, params, plus, logs)
    return {branch: read_log(log) for branch, log in zip(names, logs[1:])}


def read_log(path):
    """Columns of a model log as arrays, and the "# end" line as a dict."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such log")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise RunError(f"{path}: unexpected header {lines[0] if lines else '(empty)'!r}")
    rows, end = [], None
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        if line.startswith("# end"):
            end = parse_end(line, path)
            continue
        if line.startswith("#"):
            continue
        if end is not None:
            raise RunError(f"{path}:{number}: data after the end line")
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: garbled line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if end is None:
        raise RunError(f"{path}: no end line, the run stopped short")
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two cycles logged")
    table = np.array(rows)
    log = {}
    for index, column in enumerate(COLUMNS):
        values = table[:, index]
        if column not in REAL:
            if np.any(values != np.round(values)):
                raise RunError(f"{path}: column {column} holds a fraction")
            values = values.astype(np.int64)
        log[column] = values
    if np.any(np.diff(log["time_ps"]) <= 0) or np.any(np.diff(log["cycle"]) != 1):
        raise RunError(f"{path}: cycles or times do not advance by one a row")
    for column, top in (("coarse", C_TOP), ("fine", FINE_TOP)):
        if np.any(log[column] < 0) or np.any(log[column] > top):
            raise RunError(f"{path}: column {column} leaves 0 to {top}")
    log["end"] = end
    return log


def parse_end(line, path="log"):
    end = {}
    for field in line[len("# end"):].split():
        key, equals, value = field.partition("=")
        if not equals or not key:
            raise RunError(f"{path}: garbled end field {field!r}")
        try:
            end[key] = int(value) if key in END_INTEGER else float(value)
        except ValueError:
            raise RunError(f"{path}: garbled end field {field!r}") from None
    return end


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _column(log, name):
    try:
        return log[name]
    except (KeyError, TypeError):
        raise RunError(f"log has no column {name}") from None


def _target(log, target):
    if target is None:
        try:
            target = log["end"]["target"]
        except (KeyError, TypeError):
            raise RunError("no target given and none on the end line") from None
    if not 384 <= target <= 768:
        raise RunError(f"target word {target} is outside 384 to 768")
    return target


def cycle_rates(log, phase="ring_phase"):
    """Frequency over each reference cycle (interval ending at row k), Hz."""
    time = _column(log, "time_ps") * 1e-12
    return np.diff(_column(log, phase)) / np.diff(time)


def reference_rates(log):
    return 1 / np.diff(_column(log, "time_ps") * 1e-12)


def _row_of_cycle(log, cycle):
    cycles = _column(log, "cycle")
    found = np.flatnonzero(cycles == cycle)
    if len(found) != 1:
        raise RunError(f"cycle {cycle} is not in the log")
    return int(found[0])


# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

def lock_time_us(log):
    """Reset release to the first locked cycle, in microseconds.

    Reset is released inside the reference cycle before cycle 0, so the time
    is counted from one reference period before cycle 0.
    """
    locked = np.flatnonzero(_column(log, "locked") == 1)
    if len(locked) == 0:
        raise RunError("the loop did not lock")
    release = _row_of_cycle(log, 0)
    time = _column(log, "time_ps")
    if release + 1 >= len(time):
        raise RunError("the log ends at cycle 0")
    period = time[release + 1] - time[release]
    return (time[locked[0]] - time[release] + period) * 1e-6


def freq_error_pct(log, target=None, ring_cycles=RING_CYCLES):
    """Mean ring frequency from the first locked cycle to the end, against
    4*T/256 ring cycles per reference cycle, in %. Lock must hold throughout."""
    target = _target(log, target)
    locked = _column(log, "locked")
    first = np.flatnonzero(locked == 1)
    if len(first) == 0:
        raise RunError("the loop did not lock")
    start = int(first[0])
    if np.any(locked[start:] != 1):
        raise RunError(f"lock lost after cycle {int(_column(log, 'cycle')[start])}")
    phase = _column(log, "ring_phase")
    cycles = phase[-1] - phase[start]
    if cycles < ring_cycles:
        raise RunError(f"{cycles:.0f} ring cycles in lock, fewer than {ring_cycles}")
    references = len(phase) - 1 - start
    return 100 * (cycles / references / (4 * target / 256) - 1)


def tail_error_pct(log, target=None, ring_cycles=RING_CYCLES):
    """Mean frequency error over the last ring cycles of a run, locked or not."""
    target = _target(log, target)
    phase = _column(log, "ring_phase")
    start = max(int(np.searchsorted(phase, phase[-1] - ring_cycles, side="right")) - 1, 0)
    references = len(phase) - 1 - start
    return 100 * ((phase[-1] - phase[start]) / references / (4 * target / 256) - 1)


def max_search_ghz(log):
    """Highest ring frequency over a reference cycle that begins or ends in SEARCH."""
    state = _column(log, "state")
    search = (state[:-1] == SEARCH) | (state[1:] == SEARCH)
    if not np.any(search):
        raise RunError("no cycle in SEARCH")
    return float(np.max(cycle_rates(log)[search])) / 1e9


def tone_transfer(log, start, half, periods, target=None):
    """Ring against reference frequency at the fundamental of a +fstep run,
    as a complex ratio, and the coarse carries inside the window.

    The window holds whole periods of 2*half reference cycles from cycle
    start on, and lock must hold over it. Each reference cycle's ring
    frequency is divided by 4*T/256, so the ratio is 1 where the loop follows.
    """
    target = _target(log, target)
    half, periods = int(half), int(periods)
    if half < 4 or periods < 1:
        raise RunError(f"a window of {periods} periods of {2 * half} cycles is too short")
    ring = cycle_rates(log) / (4 * target / 256)
    reference = reference_rates(log)
    logged = _column(log, "fref_hz")
    if not np.isclose(np.median(logged), np.median(reference), rtol=0.01):
        raise RunError("fref_hz disagrees with the reference edge times")
    row = _row_of_cycle(log, start)
    length = 2 * half * periods
    if row + length > len(ring):
        raise RunError(f"the log ends inside the window from cycle {start}")
    if np.any(_column(log, "locked")[row:row + length + 1] != 1):
        raise RunError(f"lock lost in the window from cycle {start}")
    carries = int(np.count_nonzero(np.diff(_column(log, "coarse")[row:row + length + 1])))
    x, y = reference[row:row + length], ring[row:row + length]
    basis = np.exp(-2j * np.pi * periods * np.arange(length) / length)
    tone = np.sum((x - x.mean()) * basis)

    # a square wave of peak-to-peak s puts s*length/pi on its fundamental
    swing = float(np.ptp(x))
    if swing < 1e-5 * np.median(x) or abs(tone) < 0.9 * swing * length / np.pi:
        raise RunError(f"the reference is no square wave of period {2 * half} in the window")
    return complex(np.sum((y - y.mean()) * basis) / tone), carries


def transfer_bandwidth_mhz(transfers):
    """-3 dB frequency, MHz, of the mean complex transfer by modulation
    frequency, {f_hz: [H, ...]}; also the magnitudes in frequency order."""
    if len(transfers) < 3 or any(len(values) == 0 for values in transfers.values()):
        raise RunError("the transfer needs at least three frequencies, each measured")
    f = np.array(sorted(transfers), dtype=float)
    means = [complex(np.mean(transfers[key])) for key in sorted(transfers)]
    if means[0].real <= 0:
        raise RunError(f"the ring moves against the reference at {f[0] / 1e6:.3f} MHz")
    magnitude = np.abs(means)
    try:
        return loopmath.minus_3db(f, magnitude) / 1e6, magnitude
    except loopmath.LoopError as error:
        raise RunError(f"{error}: |H| {', '.join(f'{m:.2f}' for m in magnitude)}") from None


def _after(log, cycle):
    row = _row_of_cycle(log, cycle)
    if row >= len(_column(log, "cycle")) - 1:
        raise RunError(f"the log ends at cycle {cycle}")
    return row


def droop_overshoot_pct(log, droop_end, target=None):
    """Highest leaf frequency over a reference cycle after the droop ends,
    against the target, in % minus 100."""
    target = _target(log, target)
    row = _after(log, droop_end)
    leaf = cycle_rates(log, "leaf_phase")[row:]
    goal = 4 * target / 256 * reference_rates(log)[row:]
    return float(np.max(100 * leaf / goal - 100))


def droop_losses(log, droop_start, droop_end):
    """Losses of lock from the droop start on, plus carries after it ends."""
    locked = _column(log, "locked")
    coarse = _column(log, "coarse")
    start = _row_of_cycle(log, droop_start)
    end = _after(log, droop_end)
    if locked[start] != 1:
        raise RunError(f"not locked when the droop starts at cycle {droop_start}")
    losses = int(np.count_nonzero((locked[start:-1] == 1) & (locked[start + 1:] == 0)))
    carries = int(np.count_nonzero(np.diff(coarse[end:]) != 0))
    return losses + carries


def step_unlocked_cycles(log, step_at):
    """Unlocked cycles from a persistent supply step to the end of the run.
    The loop must be locked when the step starts."""
    locked = _column(log, "locked")
    row = _after(log, step_at)
    if locked[row] != 1:
        raise RunError(f"not locked when the supply step starts at cycle {step_at}")
    return int(np.count_nonzero(locked[row:] != 1))


def step_relock_us(log, step_at):
    """Time from a supply step to the cycle after which the loop stays
    locked to the end of the run, in microseconds; 0 when lock never drops.
    The loop must be locked at the step and at the end."""
    locked = _column(log, "locked")
    row = _after(log, step_at)
    if locked[row] != 1:
        raise RunError(f"not locked when the supply step starts at cycle {step_at}")
    if locked[-1] != 1:
        raise RunError("not locked again by the end of the run")
    unlocked = np.flatnonzero(locked[row:] != 1)
    if len(unlocked) == 0:
        return 0.0
    time = _column(log, "time_ps")
    back = row + int(unlocked[-1]) + 1
    return float(time[back] - time[row]) * 1e-6


def step_overshoot_pct(log, step_at, edge_cycles, target=None, settle=1):
    """Highest leaf frequency over a reference cycle above target after a
    supply step, in % minus 100, counted from the first reference cycle at or
    below target once the supply's edge (edge_cycles long) has ended: a rise
    of the supply speeds the ring at once, which is the supply's own move,
    and the overshoot is the loop's past it. With settle, counting starts at
    the first of settle cycles in a row at or below target. A run that never
    comes back to target fails."""
    target = _target(log, target)
    if int(settle) != settle or settle < 1:
        raise RunError(f"settle must be a whole number of cycles, got {settle}")
    row = _after(log, step_at + edge_cycles + 1)
    leaf = cycle_rates(log, "leaf_phase")[row:]
    goal = 4 * target / 256 * reference_rates(log)[row:]
    excess = 100 * leaf / goal - 100
    below = (excess <= 0).astype(int)
    runs = np.convolve(below, np.ones(int(settle), dtype=int), mode="valid")
    back = np.flatnonzero(runs == settle)
    if len(back) == 0:
        raise RunError("the leaf frequency stays above target after the step")
    return float(np.max(excess[back[0]:]))


def retarget_overshoot_pct(log, write, old, new):
    """Highest leaf frequency over a reference cycle from the TARGET write to
    relock, against the higher of the two targets, in % minus 100."""
    for word in (old, new):
        _target(log, word)
    row = _after(log, write)
    state = _column(log, "state")[row:]
    locked = _column(log, "locked")[row:]
    left = np.flatnonzero(state != LOCKED)
    if len(left) == 0:
        raise RunError(f"the sequencer never left LOCKED after the write at cycle {write}")
    back = np.flatnonzero((np.arange(len(state)) > left[0]) & (state == LOCKED) & (locked == 1))
    if len(back) == 0:
        raise RunError(f"no relock after the write at cycle {write}")
    stop = row + int(back[0])
    leaf = cycle_rates(log, "leaf_phase")[row:stop]
    goal = 4 * max(old, new) / 256 * reference_rates(log)[row:stop]
    return float(np.max(100 * leaf / goal - 100))
