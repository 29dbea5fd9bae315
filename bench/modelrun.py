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
SETTLED     = 0.1        # largest tail error of an averaged step response
ALPHA_RANGE = (0.05, 20.0)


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
    folder = Path(folder)
    target = folder / "model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(target)]
                            + sources(), capture_output=True, text=True)
    (folder / "model_run.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return target


def plusarg(key, value):
    if isinstance(value, (list, tuple)):
        if value and isinstance(value[0], (list, tuple)):
            value = ",".join(":".join(str(part) for part in item) for item in value)
        else:
            value = ",".join(str(part) for part in value)
    return f"+{key}={value}"


def run(folder, name, params, **plus):
    """Run model_run with its parameter file; returns the parsed log."""
    folder = Path(folder)
    vvp = folder / "model_run.vvp"
    if not vvp.is_file():
        raise RunError(f"{vvp} is missing; build first")
    if not Path(params).is_file():
        raise RunError(f"parameter file {params} is missing")
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+log={log}"]
    command += [plusarg(key, value) for key, value in plus.items()]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper():
        tail = text.strip().splitlines()[-3:]
        raise RunError(f"{name}: vvp failed ({result.returncode}): {' | '.join(tail)}")
    return read_log(log)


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


def step_responses(log, target=None, length=None):
    """Sign-normalised responses of the ring frequency to the reference
    frequency steps of a +fstep run, one value per reference cycle, and the
    coarse carries taken inside them.

    Each reference cycle's ring frequency is divided by 4*T/256, so it equals
    the reference frequency once the loop has followed a step. Every response
    is taken from the step to the next one and must stay in lock.
    """
    target = _target(log, target)
    ring = cycle_rates(log) / (4 * target / 256)
    reference = reference_rates(log)
    logged = _column(log, "fref_hz")
    if not np.isclose(np.median(logged), np.median(reference), rtol=0.01):
        raise RunError("fref_hz disagrees with the reference edge times")
    spread = reference.max() - reference.min()
    if spread < 1e-5 * np.median(reference):
        raise RunError("the reference frequency never steps")
    edges = np.flatnonzero(np.abs(np.diff(reference)) > spread / 4) + 1
    if length is None:
        if len(edges) < 2:
            raise RunError("one reference step and no step length given")
        length = int(np.min(np.diff(edges)))
    length = int(length)
    if length < 16 or (len(edges) > 1 and np.min(np.diff(edges)) < length):
        raise RunError(f"reference steps closer than the response length {length}")
    baseline = length // 4
    locked = _column(log, "locked")
    coarse = _column(log, "coarse")
    responses, carries = [], 0
    for edge in edges:
        if edge - baseline < 0 or edge + length > len(ring):
            continue
        window = slice(edge - baseline, edge + length + 1)
        if np.any(locked[window] != 1):
            raise RunError(f"lock lost around the step at row {edge}")
        carries += int(np.count_nonzero(np.diff(coarse[window])))
        before = slice(edge - baseline, edge)
        size = reference[edge:edge + length].mean() - reference[before].mean()
        responses.append((ring[edge:edge + length] - ring[before].mean()) / size)
    if not responses:
        raise RunError("no whole step response in the log")
    return responses, carries


def effective_gain(response, target, loop):
    """Loop gain factor alpha whose linear step response fits the measured
    one best (least squares), and the rms misfit.

    The count quantizes phase to one prescaled cycle, so a step that keeps p
    inside its lock bound meets a dead zone or a limit cycle, and the mean
    response is read as the linear loop at alpha times the trimmed gain.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or len(response) < 64 or not np.all(np.isfinite(response)):
        raise RunError("step response must be a finite 1-D array of at least 64 cycles")
    tail = response[-len(response) // 10:].mean()
    if abs(tail - 1) > SETTLED:
        raise RunError(f"step response ends at {tail:.3f}, not settled to 1")
    unit = np.ones(len(response))

    def misfit(alpha):
        _, linear = loopmath.step(target, unit, **dict(loop, G=alpha * loop["G"]))
        return float(np.sqrt(np.mean((linear - response) ** 2)))

    grid = np.exp(np.linspace(math.log(ALPHA_RANGE[0]), math.log(ALPHA_RANGE[1]), 161))
    errors = [misfit(alpha) for alpha in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise RunError(f"the step response fits no loop gain from {ALPHA_RANGE[0]} "
                       f"to {ALPHA_RANGE[1]} times the trim")
    fine = np.linspace(grid[best - 1], grid[best + 1], 41)
    errors = [misfit(alpha) for alpha in fine]
    best = int(np.argmin(errors))
    return float(fine[best]), errors[best]


def bandwidth_mhz(logs, loop, target=None, length=None):
    """-3 dB bandwidth of ring against reference frequency, MHz, from the mean
    step response of one or more +fstep runs; also alpha, its rms misfit and
    the number of steps."""
    if not logs:
        raise RunError("no +fstep runs")
    target = _target(logs[0], target)
    responses = []
    for log in logs:
        responses += step_responses(log, target, length)[0]
    alpha, misfit = effective_gain(np.mean(responses, axis=0), target, loop)
    fref = float(np.median(reference_rates(logs[0])))
    scaled = dict(loop, G=alpha * loop["G"])
    return loopmath.bandwidth_mhz(fref, **scaled), alpha, misfit, len(responses)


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
