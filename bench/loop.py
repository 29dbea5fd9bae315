# ----------------------------------------------------------------------------
# loop.py  Closed loop on transistors with the logic through d_cosim
# ----------------------------------------------------------------------------

import subprocess
import sys
import time

import numpy as np

import blocks
import model
import modelrun
import sim
import step
import waves

TARGET_WORD  = 768          # 12 ring edges per reference cycle
NODES        = 5
C_TOP        = 1275         # top of the staggered code C
FINE_OFFSET  = 6
PHASE_ERROR  = 128          # two ring cycles, in 1/64 ring cycles
COARSE_AWAY  = 10           # acquiring start, steps of C slower than lock (two all-node codes)
HOLD         = 100
COLD_CYCLES  = 7000         # reference cycles of the model's cold start
SETTLE       = 3000         # reference cycles of a settling run
PRESET_AT    = 4            # model writes KP, KI, SPAN, PRESET at 4 to 7
# The PRESET write, the fourth, goes in at 7 and is taken at the next edge;
# the model's log shows the preset codes from cycle 9 on.
MODEL_RESTART = PRESET_AT + 5
BUDGET       = 260          # reference cycles of the whole transistor run
GUARD        = 100e-12      # osc edge to j plus the synchroniser clock buffer, slow corner
LATENCY      = 2
CHECKED      = 10
LOG_SLIP     = 10e-12       # log edge time against the clk_ref crossing
# A large bit of the bank drivers is fully open about 1.9 ns after its code
# edge at ss, so the gates are read 3 ns into the 4 ns cycle.
CODE_SAMPLE  = 3e-9
RESTART      = 5            # reference edge at which the wrapper restarts the loop
# A step of 16 ring cycles held the fine code on its rail for most of the 32
# compared cycles at ff and tt, which compared the rail, not the loop; 8 ring
# cycles keep the bank inside its range at every corner (model, refitted
# parameters of run B: fine 13 to 27 at ff, 19 to 9 at tt, 27 to 21 at ss).
STEP_P0      = 512          # phase step of 8 ring cycles, in 1/64 ring cycles
# The model's restart count reaches p four cycles after the restart, on the
# cycle of the step, where model_step evens it out.
STEP_SETTLE  = 4            # cycles from the preset restart to the step
# The fine code settles within about 12 cycles of the step, after which both
# loops only ramp the phase on, so 14 cycles hold the response.
STEP_CYCLES  = 14           # reference cycles compared after the step
REF_START    = 1e-9         # first reference edge of loop_top.sp
STEP_TAIL    = 0.5e-9       # after the last code sample
FINE_TOP     = 31
LOCAL_SPAN   = 4            # fine codes either side of the model's lock fine code (R18)
LOCAL_WINDOW = 8.1          # ring periods measured at each of the three settings
LOCAL_ROUNDS = 3            # codes measured at most while the refitted model moves its lock
# The open cells' bottom plates start at 0 V and take several nanoseconds to
# reach their swing, which the transistor run has long passed when it
# compares the step, so the ring runs this long before the first setting.
LOCAL_STARTUP = 8e-9
LOCK_MEAN    = 256          # last cycles of a cold start whose integrator gives the lock fine code

# 100 steps of a 3 GHz cycle at every corner. A process whose runs need a
# shorter step gets it in STEP_FAST.
STEP      = "3.300e-12"
STEP_FAST = {}

# d_cosim places an output that comes more than its delay after the input
# edge by cutting the analog step back to it, which at a 1 ps delay cut the
# step to femtoseconds at every reference edge and once left the analog time
# behind the logic's. Longer than the step, the delay never cuts one.
COSIM_DELAY = "10p"

# synchronised count bits, count_gray[7:0] of the logic
COUNT_BITS = ["ch2", "ch1", "ch0", "cg2", "cg1", "cg0", "cj1", "cj0"]

PROBES = {"clk_ref": "clk_ref"}
PROBES.update({name: name for name in COUNT_BITS})
PROBES.update({"osc": "xdut.osc", "locked": "locked", "done": "done"})
PROBES.update({f"c{node}_{bit}": f"xdut.c{node}_{bit}" for node in range(5) for bit in range(8)})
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


def model_params(corner, folder):
    """Block measurements at this corner and the model fitted to them."""
    table, notes = blocks.measure_shared(corner, folder)
    blocks.write(table, folder / "blocks.json")
    for note in notes:
        print(f"blocks: {note}", flush=True)
    return folder / "params.txt", model.fit(folder)


def node_codes(coarse):
    """8-bit code of each ring node for the staggered code C."""
    if not 0 <= coarse <= C_TOP:
        raise waves.WaveError(f"coarse code {coarse} is outside 0 to {C_TOP}")
    return [(coarse + node) // NODES for node in range(NODES)]


def bank_ps(params, coarse):
    """Coarse bank's share of the model period at code C, in ps; each weight
    is that of its bit on all five nodes."""
    return sum(params[f"w{bit}_ps"] * ((code >> bit) & 1) / NODES
               for code in node_codes(coarse) for bit in range(8))


def model_period(params, coarse, fine):
    """Ring period of the model at its nominal supply, in seconds."""
    return 1e-12 * (params["t0_ps"] + params["kf_ps"] * fine + bank_ps(params, coarse))


def fine_for(fines, periods, target):
    """Fine code, as a real number, at which the ring period is target, on
    the broken line through fine settings of one coarse code, its end
    segments carried on beyond them."""
    fines = np.asarray(fines, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if (fines.shape != periods.shape or len(fines) < 2 or np.any(np.diff(fines) <= 0)
            or np.any(np.diff(periods) <= 0) or not periods[0] > 0):
        raise waves.WaveError("the fine bank does not lengthen the period")
    segment = int(np.clip(np.searchsorted(periods, target) - 1, 0, len(fines) - 2))
    low, high = segment, segment + 1
    fine = fines[low] + ((fines[high] - fines[low]) * (target - periods[low])
                         / (periods[high] - periods[low]))
    if not 0 <= fine <= FINE_TOP:
        raise waves.WaveError(f"the target needs fine code {fine:.1f}, outside 0 to {FINE_TOP}")
    return float(fine)


def local_settings(fine):
    """Two fine codes LOCAL_SPAN either side of fine, moved inside the bank."""
    if not 0 <= fine <= FINE_TOP:
        raise waves.WaveError(f"fine code {fine} is outside 0 to {FINE_TOP}")
    low = min(max(fine - LOCAL_SPAN, 0), FINE_TOP - 2 * LOCAL_SPAN)
    return low, low + 2 * LOCAL_SPAN


def local_fit(params, points):
    """Offset and fine gain, in ps, that put the model's period through the
    transistor ring's at (C, fine, period) points (R18): through both points
    of one code, and by least squares over points of several codes."""
    codes = {}
    for coarse, fine, period in points:
        codes.setdefault(coarse, []).append((fine, period))
    for coarse, pairs in codes.items():
        pairs.sort()
        fines = [fine for fine, _ in pairs]
        periods = [period for _, period in pairs]
        if (len(pairs) < 2 or len(set(fines)) != len(fines) or not periods[0] > 0
                or np.any(np.diff(periods) <= 0)):
            raise waves.WaveError(f"the fine bank does not lengthen the period at coarse {coarse}")
    matrix = np.array([[1.0, fine] for _, fine, _ in points])
    values = np.array([1e12 * period - bank_ps(params, coarse) for coarse, _, period in points])
    (t0, kf), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(t0), float(kf)


def write_local(path, source, t0, kf, note):
    """The parameter file `source` with t0_ps and kf_ps replaced."""
    lines, replaced = [f"# {note}"], []
    for line in source.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("t0_ps", "kf_ps"):
            value = t0 if fields[0] == "t0_ps" else kf
            line = f"{fields[0]:<12}{value:.9g}"
            replaced.append(fields[0])
        lines.append(line)
    if sorted(replaced) != ["kf_ps", "t0_ps"]:
        raise sim.SimError(f"{source} holds t0_ps and kf_ps {len(replaced)} times, not once each")
    path.write_text("\n".join(lines) + "\n")
    return path


def transistor_local(corner, folder, name, params, coarse, fine):
    """The transistor ring on `coarse` at fine codes LOCAL_SPAN either side
    of `fine` and midway, its coarse code through the bank drivers as in
    the transistor run; returns the three fine codes and their periods."""
    estimate = lambda code, code_fine: 1.25 * model_period(params, code, code_fine)
    quick = lambda code, code_fine: model_period(params, code, code_fine) / 1.25
    low, high = local_settings(fine)
    fines = [low, low + LOCAL_SPAN, high]
    periods = blocks.run_ring(corner, folder, name, [(coarse, code) for code in fines],
                              corner.vdd, estimate, quick, LOCAL_WINDOW, 4, driven=True,
                              startup=LOCAL_STARTUP)
    return fines, [periods[(coarse, code)] for code in fines]


def refit_at_lock(corner, folder, params, lock):
    """Model refitted to the transistor ring where it locks (design review R18).

    The ring is measured at fine codes either side of the model's lock fine
    code on its lock code C, the model's offset and fine gain are refitted
    through the two outer periods, and the logic calibrates itself again on
    the refitted model. Where that model locks on a code not measured yet,
    the ring is measured there too and the refit goes through the outer
    periods of every measured code. The refit ends once the model locks on
    a measured code, because a refit at one code can move the lock to the
    next and back. Returns the refitted parameter file, its lock and gains,
    the transistor ring's fine code at the target on the lock code, and the
    parameter file of the step comparison.
    """
    target = 64 / (TARGET_WORD * float(corner.params["fref"]))
    fitted = model.read_params(params)
    measured = {}
    for round_ in range(LOCAL_ROUNDS):
        coarse = lock["coarse"]
        fines, periods = transistor_local(corner, folder, f"ring_local{round_}", fitted,
                                          coarse, lock["fine"])
        measured[coarse] = (fines, periods)
        points = [(code, fine, period) for code, (fines_, periods_) in sorted(measured.items())
                  for fine, period in ((fines_[0], periods_[0]), (fines_[-1], periods_[-1]))]
        t0, kf = local_fit(fitted, points)
        (low, mid, high), (period_low, period_mid, period_high) = fines, periods
        # the ring's own fine code at the target, through all three
        # settings, so that the bank's bend between the two that the
        # refit goes through shows in lock_fine_code_error
        ring_fine = fine_for(fines, periods, target)
        codes = " and ".join(str(code) for code in sorted(measured))
        note = (f"loop bench: t0_ps and kf_ps refitted to the transistor ring at coarse "
                f"{codes}, the outer two of three fine settings each (design review R18); "
                f"the rest as in {params.name}")
        local = write_local(folder / f"params_local{round_}.txt", params, t0, kf, note)
        print(f"refit {round_}: transistor ring at coarse {coarse} fine {low}, {mid} and "
              f"{high}: {1e12 * period_low:.3f}, {1e12 * period_mid:.3f} and "
              f"{1e12 * period_high:.3f} ps, target at fine {ring_fine:.2f}; refit through "
              f"coarse {codes}: t0 {fitted['t0_ps']:.3f} -> {t0:.3f} ps, kf "
              f"{fitted['kf_ps']:.4f} -> {kf:.4f} ps", flush=True)
        lock, gains = cold_start(folder, local, f"cold_local{round_}")
        if lock["coarse"] in measured:
            fines, periods = measured[lock["coarse"]]
            stepped = step_params(folder, params, fitted, lock["coarse"], fines, periods)
            return local, lock, gains, fine_for(fines, periods, target), stepped
    raise waves.WaveError(f"the refitted model still locked on a new coarse code after "
                          f"{LOCAL_ROUNDS} measured codes")


def step_params(folder, source, fitted, coarse, fines, periods):
    """Parameters of the step comparison: t0 and kf through the outer two of
    the transistor ring's settings on the lock code alone.

    The refit through every measured code leaves an offset on the lock code
    where the model's bank weights differ from the ring's steps, which
    lock_fine_code_error reports. A start that lies a fraction of a code
    apart from balance in the two loops moves their phase apart by a ramp
    that outgrows the step response (doc/failures.rst note 56), so the
    model of the comparison meets the target where the transistor ring does.
    """
    t0, kf = local_fit(fitted, [(coarse, fines[0], periods[0]),
                                (coarse, fines[-1], periods[-1])])
    note = (f"loop bench: t0_ps and kf_ps through the transistor ring at coarse {coarse} "
            f"fine {fines[0]} and {fines[-1]} alone, for the step comparison; the rest as in "
            f"{source.name}")
    print(f"step model: t0 {t0:.3f} ps and kf {kf:.4f} ps through coarse {coarse} alone",
          flush=True)
    return write_local(folder / "params_step.txt", source, t0, kf, note)


def first_locked(log, after=0):
    """Index of the first row at or after `after` with locked high, or None."""
    rows = np.flatnonzero(log["locked"][after:] == 1)
    return None if len(rows) == 0 else after + int(rows[0])


def settled_hold(log, after):
    """Hold-window cycles with locked low, and the lock row.

    A run that never locks has its last HOLD cycles as the hold window, so
    every one of them counts.
    """
    first = first_locked(log, after)
    if first is None:
        return HOLD, None
    window = log["locked"][first:first + HOLD]
    if len(window) < HOLD:
        raise waves.WaveError(f"hold window cut short at {len(window)} cycles")
    return waves.unlocked_cycles(window), first


def carries(log, after):
    """Coarse code changes from row `after` on."""
    return int(np.count_nonzero(np.diff(log["coarse"][after:])))


def restart_row(log, cycle, coarse, fine):
    """Row of the restart cycle, checked to hold the preset codes.

    The transistor wrapper restarts the loop at edge RESTART and the model
    at MODEL_RESTART, so the two runs are aligned on those cycles. The
    transistor run holds the bank on the preset coarse code from the start,
    and a preset fine code equal to the reset code 16 changes nothing at the
    restart, so the row is found by its cycle, not by a change of codes.
    """
    rows = np.flatnonzero(np.asarray(log["cycle"]) == cycle)
    if len(rows) != 1:
        raise waves.WaveError(f"the restart cycle {cycle} is in the log {len(rows)} times")
    row = int(rows[0])
    held = (int(log["coarse"][row]), int(log["fine"][row]))
    if held != (coarse, fine):
        raise waves.WaveError(f"the preset codes {coarse}/{fine} are not on at the restart "
                              f"cycle {cycle}, which holds {held[0]}/{held[1]}")
    return row


def deck(corner, settings, log_name, cycles, stop=None):
    """The transistor loop deck, run for cycles + 2 reference periods or
    until stop."""
    period = 1 / float(corner.params["fref"])
    stop = (cycles + 2) * period if stop is None else stop
    values = {"ref_width": f"{period / 2 - 40e-12:.6e}", "ref_period": f"{period:.6e}",
              "tstop": f"{stop:.6e}", "run": log_name,
              "tstep": STEP_FAST.get(corner.params.get("process"), STEP)}
    args = " ".join(f'"+{key}={value}"' for key, value in settings.items())
    cosim = (f'.model ctrl d_cosim simulation="ivlng" delay={COSIM_DELAY} '
             f'sim_args=["loop_cosim.vvp" "+log+{log_name}" {args}]')
    return sim.fill("loop_top.sp", values, corner=corner.includes("analog/clockgen.sp"),
                    cosim=cosim)


def read_log(path):
    names = ["cycle", "time_ps", "count_gray", "c", "mismatches", "p", "pf", "u_int", "u",
             "fine", "coarse", "locked"] + [f"node{node}" for node in range(NODES)]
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


def ring_count_errors(ref_rise, index, osc_rise, latency, guard, cycles):
    """Cycles among `cycles` whose decoded ring count the ring edges do not explain.

    index[k] is the ring-cycle index, modulo 32, decoded from the
    synchronised bits read just before ref_rise[k]. It holds the count as
    sampled at ref_rise[k - latency]. Returns a bool array over cycles.
    """
    ref_rise = np.asarray(ref_rise, dtype=float)
    osc_rise = np.asarray(osc_rise, dtype=float)
    index = np.asarray(index)
    for name, times in (("reference", ref_rise), ("ring", osc_rise)):
        if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) <= 0):
            raise waves.WaveError(f"{name} edges must be increasing, two or more")
    if index.shape != ref_rise.shape or not np.issubdtype(index.dtype, np.integer):
        raise waves.WaveError(f"{index.shape} ring indices for {len(ref_rise)} reference edges")
    if np.any((index < 0) | (index >= waves.RING_MODULUS)):
        raise waves.WaveError(f"ring indices outside 0 to {waves.RING_MODULUS - 1}")
    cycles = np.asarray(cycles, dtype=int)
    if cycles.ndim != 1 or len(cycles) == 0 or np.any(np.diff(cycles) <= 0):
        raise waves.WaveError("cycles must be given, strictly increasing")
    if cycles[0] - 1 - latency < 0 or cycles[-1] >= len(ref_rise):
        raise waves.WaveError(f"cycles {cycles[0]} to {cycles[-1]} need reference "
                              f"edges {cycles[0] - 1 - latency} to {cycles[-1]}")

    # A ring edge within the guard of a sampling edge may fall either side.
    nominal = np.searchsorted(osc_rise, ref_rise, side="right")
    sure = np.searchsorted(osc_rise, ref_rise - guard, side="left")
    possible = np.searchsorted(osc_rise, ref_rise + guard, side="right")

    def offsets(k):
        sampled = k - latency
        residue = int(index[k]) - int(nominal[sampled])
        return {(residue - shift) % waves.RING_MODULUS
                for shift in range(sure[sampled] - nominal[sampled],
                                   possible[sampled] - nominal[sampled] + 1)}

    # One offset must explain every sample since the base, and a wrong
    # cycle restarts the base, so a lasting slip counts once.
    allowed = offsets(cycles[0] - 1)
    wrong = []
    for k in cycles:
        explained = offsets(k)
        wrong.append(not allowed & explained)
        allowed = allowed & explained if allowed & explained else explained
    return np.array(wrong)


def log_rows(log, ref_rise, edges):
    """Log row of each of the reference edges, matched on the row's edge time."""
    times = np.asarray(log["time_ps"], dtype=float) * 1e-12
    rows = []
    for edge in edges:
        slip = np.abs(times - ref_rise[edge])
        row = int(np.argmin(slip))
        if not slip[row] <= LOG_SLIP:
            raise waves.WaveError(f"no log row for the clk_ref edge at "
                                  f"{ref_rise[edge] * 1e9:.4f} ns")
        rows.append(row)
    return rows


def count_check(log, t, wave, vdd):
    """Of the last ten reference cycles, those whose count is wrong.

    A cycle is wrong when the ring edges do not explain the index decoded
    from the synchronised bits, when the bits show an A/B disagreement,
    when the logic took another word than the bits, when its count of ring
    edges differs from the decoded indices, or when its disagreement count
    rose.
    """
    ref = waves.crossings(t, wave["clk_ref"], vdd / 2, "rise")
    osc = waves.crossings(t, wave["osc"], vdd / 2, "rise")
    bits = waves.sample_bits(t, [wave[name] for name in COUNT_BITS], ref - 2 * GUARD, vdd / 2)
    index, mismatch = waves.ring_decode(bits)
    last = np.arange(len(ref) - CHECKED, len(ref))
    wrong = ring_count_errors(ref, index, osc, LATENCY, GUARD, last) | mismatch[last]

    # the logic's rows of the same edges and of the edge before
    rows = log_rows(log, ref, np.concatenate(([last[0] - 1], last)))
    word = bits @ (1 << np.arange(7, -1, -1))
    for position, k in enumerate(last):
        row, before = rows[position + 1], rows[position]
        step = (int(index[k]) - int(index[k - 1])) % waves.RING_MODULUS
        if (log["count_gray"][row] != word[k] or log["c"][row] != step
                or log["mismatches"][row] != log["mismatches"][before]):
            wrong[position] = True
    return int(np.count_nonzero(wrong))


def transistor_checks(corner, log, t, wave):
    """Count, correction sign and bank codes over the last ten cycles."""
    count_errors = count_check(log, t, wave, corner.vdd)

    tail = slice(len(log["cycle"]) - CHECKED, None)
    wrong = waves.wrong_sign(log["pf"][tail], (log["u"] - log["u_int"])[tail])

    return count_errors, wrong, code_check(log, t, wave, corner.vdd, tail)


def code_check(log, t, wave, vdd, rows):
    """Bank gates differing from the logic's codes in the given log rows.

    Each node's eight coarse gates are read against that node's code in the
    log, and the fine units against the fine code, mid-cycle and against
    half supply, because the ring kicks the large gates by 0.1 V. A row
    whose node codes do not sum to its C, or are not the staggered codes of
    C, counts as well. Returns the count of wrong (row, node) and (row, fine)
    pairs.
    """
    mid = log["time_ps"][rows] * 1e-12 + CODE_SAMPLE
    mid = mid[mid < t[-1]]
    if len(mid) == 0:
        raise waves.WaveError("no log row leaves time for a mid-cycle code sample")
    count = len(mid)
    errors = 0
    for node in range(NODES):
        bits = waves.sample_bits(t, [wave[f"c{node}_{bit}"] for bit in range(7, -1, -1)],
                                 mid, vdd / 2)
        errors += int(np.sum(bits @ (1 << np.arange(7, -1, -1)) != log[f"node{node}"][rows][:count]))
    fine_bits = waves.sample_bits(t, [wave[f"f{unit}"] for unit in range(31)], mid, vdd / 2)
    errors += int(np.sum(fine_bits.sum(axis=1) != log["fine"][rows][:count]))

    # the logic's own node codes against C
    for row in np.arange(len(log["cycle"]))[rows][:count]:
        nodes = [int(log[f"node{node}"][row]) for node in range(NODES)]
        if nodes != node_codes(int(log["coarse"][row])):
            errors += 1
    return errors


def step_stop(period):
    """End of the step run: the code sample of the last compared cycle, and
    a ring edge after it for the phase."""
    last = RESTART + STEP_SETTLE + STEP_CYCLES - 1
    return REF_START + last * period + CODE_SAMPLE + STEP_TAIL


def transistor_run(corner, settings, name, cycles, stop=None):
    before = sim.cpu_seconds()
    sim.run(corner.folder, name, deck(corner, settings, f"{name}_log.txt", cycles, stop))
    spent = sim.cpu_seconds() - before
    simulated = (cycles + 2) / float(corner.params["fref"]) if stop is None else stop
    print(f"{name}: {spent:.1f} s of CPU for {1e9 * simulated:.0f} ns of the transistor deck, "
          f"{1e-9 * spent / simulated:.2f} s a nanosecond", flush=True)
    log = read_log(corner.folder / f"{name}_log.txt")
    t, wave = waves.read_wrdata(corner.folder / f"{name}_log.txt.waves", PROBES)
    return log, t, wave


def lock_codes(log):
    """Lock coarse code and lock fine code, the latter as the mean of the
    integrator over the last LOCK_MEAN cycles in fine codes, and as the
    nearest code."""
    tail = slice(len(log["cycle"]) - LOCK_MEAN, None)
    if len(log["cycle"]) < LOCK_MEAN or not np.all(log["locked"][tail] == 1):
        raise waves.WaveError(f"the last {LOCK_MEAN} cycles of the run are not all locked")
    coarse = log["coarse"][tail]
    if np.any(coarse != coarse[-1]):
        raise waves.WaveError(f"the coarse code moved in the last {LOCK_MEAN} cycles")
    mean = float(np.mean(log["u_int"][tail])) / 32
    return {"coarse": int(coarse[-1]), "fine": int(round(mean)), "fine_mean": mean}


def cold_start(folder, params, name="cold"):
    """The logic searches, trims and locks by itself in the model."""
    log = modelrun.run(folder, name, params, target=TARGET_WORD, cycles=COLD_CYCLES)
    first = first_locked(log)
    if first is None:
        raise waves.WaveError(f"the model did not lock from cold within {COLD_CYCLES} cycles")
    end = log["end"]
    lock = lock_codes(log)
    gains = {key: int(end[key]) for key in ("kp_m", "kp_s", "ki_m", "ki_s", "span", "gain")}
    print(f"model cold start {name} at T = {TARGET_WORD}: locked at cycle "
          f"{int(log['cycle'][first])}, codes {lock['coarse']}/{lock['fine']} "
          f"(mean fine {lock['fine_mean']:.2f}), GAIN {gains['gain']}, "
          f"KP {gains['kp_m']}/{gains['kp_s']}, KI {gains['ki_m']}/{gains['ki_s']}, "
          f"SPAN {gains['span']}", flush=True)
    return lock, gains


def settling_run(folder, name, params, gains, coarse, fine, p0):
    """A model run from preset codes with the trimmed gains."""
    log = modelrun.run(folder, name, params, target=TARGET_WORD, cycles=SETTLE,
                       preset=(coarse, fine, p0), preset_at=PRESET_AT,
                       **modelrun.trimmed(gains))
    start = restart_row(log, MODEL_RESTART, coarse, fine)
    unlocked, first = settled_hold(log, start)
    moved = carries(log, start)
    when = "never locked" if first is None else f"locked {first - start} cycles after the start"
    print(f"{name}: from coarse {coarse} fine {fine} with p0 {p0}, {when}, "
          f"{moved} carries, {unlocked} hold-window cycles unlocked", flush=True)
    return unlocked, moved, log


def step_state(log, row):
    """p before the step, the filtered phase and the integrator at a row."""
    return int(log["p"][row]), int(log["pf"][row]), int(log["u_int"][row])


def model_step(folder, params, gains, coarse, fine, p0, log, first_t):
    """The transistor run's phase step in the model, from the same state.

    The model's restart moves its bank from the reset code to the preset
    codes, while the transistor run holds the bank on the preset codes from
    the start, so the count of the restart cycle can enter p in the model
    alone, on the cycle of the step (doc/failures.rst note 56). The model's
    deposit is then sized so that p after the step is the transistors'. The
    transistor log shows p after the deposit, the model's log before it.
    Returns the model log, its step row and the deposit.
    """
    wanted = step_state(log, first_t)
    wanted = (wanted[0] - p0,) + wanted[1:]
    deposit, first = p0, None
    while True:
        stepped = modelrun.run(folder, "step_model", params, target=TARGET_WORD,
                               cycles=MODEL_RESTART + 1 + STEP_SETTLE + STEP_CYCLES,
                               preset=(coarse, fine, deposit), preset_at=PRESET_AT,
                               phase_at=MODEL_RESTART + STEP_SETTLE, **modelrun.trimmed(gains))
        first_m = restart_row(stepped, MODEL_RESTART, coarse, fine) + STEP_SETTLE
        state = step_state(stepped, first_m)
        if first is not None:
            if state != first:
                raise waves.WaveError("the model's state before the step moved with its deposit")
            break
        if state[1:] != wanted[1:]:
            raise waves.WaveError(f"the model reaches the step with pf and u_int {state[1:]}, "
                                  f"the transistors with {wanted[1:]}")
        if state[0] == wanted[0]:
            break
        first, deposit = state, p0 + wanted[0] - state[0]
        print(f"step: the model's p before the step is {state[0]}, the transistors' "
              f"{wanted[0]}, so the model's deposit is {deposit}", flush=True)
    return stepped, first_m, deposit


def main(whole):
    corner = sim.Corner()
    began = time.process_time()
    folder = corner.folder
    build_logic(folder)

    # blocks, fit and the logic's own calibration in the model
    params, _ = model_params(corner, folder)
    modelrun.build(folder)
    lock, gains = cold_start(folder, params)
    first_lock = lock

    # the model refitted to the transistor ring at its lock code, and
    # calibrated again on it; every later run uses the refitted model
    params, lock, gains, ring_fine, step_file = refit_at_lock(corner, folder, params, lock)
    settings = {"target": TARGET_WORD, "coarse": lock["coarse"], "fine": lock["fine"],
                "kp_m": gains["kp_m"], "kp_s": gains["kp_s"], "ki_m": gains["ki_m"],
                "ki_s": gains["ki_s"], "span": gains["span"], "hold": HOLD}

    # a start near lock, six fine codes toward the bank's middle
    near = lock["fine"] + (FINE_OFFSET if lock["fine"] < 16 else -FINE_OFFSET)

    if whole:
        start = dict(settings, fine=near, p0=PHASE_ERROR)
        print("run: whole transistor deck from presets (" +
              " ".join(f"{key} {value}" for key, value in start.items()) + ")", flush=True)
        log, t, wave = transistor_run(corner, start, "whole", BUDGET)
        unlocked, lock_cycle = hold_window(log)
        count_errors, wrong, code_errors = transistor_checks(corner, log, t, wave)
        sim.figure("unlocked_cycles", unlocked)
        sim.figure("lock_cycle", lock_cycle)
        sim.figure("count_errors", count_errors)
        sim.figure("wrong_sign", wrong)
        sim.figure("code_errors", code_errors)
        sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)
        return

    # run 1: settling in the model, a start in lock and one that must acquire
    held, _, _ = settling_run(folder, "settle_hold", params, gains, lock["coarse"], near,
                              PHASE_ERROR)
    acquired, moved, _ = settling_run(folder, "settle_acquire", params, gains,
                                      min(lock["coarse"] + COARSE_AWAY, C_TOP), 16, PHASE_ERROR)

    # run 2: whole transistor deck in lock on the model's coarse code, at the
    # fine code that the transistor ring needs there, with a phase step
    # toward the fine bank's wider side
    fine = ring_fine
    p0 = STEP_P0 if fine < 16 else -STEP_P0
    start = dict(settings, fine=int(round(fine)), p0=p0, phase_at=RESTART + STEP_SETTLE)
    print(f"transistor ring at coarse {lock['coarse']}: target at fine {fine:.2f} "
          f"(refitted model {lock['fine_mean']:.2f}; the global fit locked on "
          f"{first_lock['coarse']}/{first_lock['fine_mean']:.2f})", flush=True)
    print("run 2: whole transistor deck in lock with a phase step (" +
          " ".join(f"{key} {value}" for key, value in start.items()) + ")", flush=True)
    period = 1 / float(corner.params["fref"])
    log, t, wave = transistor_run(corner, start, "in_lock", RESTART + STEP_SETTLE + STEP_CYCLES,
                                  step_stop(period))
    count_errors, wrong, code_errors = transistor_checks(corner, log, t, wave)

    # the same step in the model from the same codes, both compared on ring
    # phase from edge times
    first_t = restart_row(log, RESTART, lock["coarse"], start["fine"]) + STEP_SETTLE
    stepped, first_m, deposit = model_step(folder, step_file, gains, lock["coarse"],
                                           start["fine"], p0, log, first_t)
    osc = waves.crossings(t, wave["osc"], corner.vdd / 2, "rise")
    count = min(len(log["p"]) - first_t, len(stepped["p"]) - first_m)
    if count < STEP_CYCLES:
        raise waves.WaveError(f"only {count} cycles after the phase step, need {STEP_CYCLES}")
    rows_t = np.arange(first_t, first_t + STEP_CYCLES)
    rows_m = np.arange(first_m, first_m + STEP_CYCLES)
    transistor = step.excess_phase(step.phase_at(osc, log["time_ps"][rows_t] * 1e-12),
                                   TARGET_WORD / 64)
    modelled = step.excess_phase(stepped["ring_phase"][rows_m], TARGET_WORD / 64)
    agreement = step.agreement_pct(modelled, transistor)
    lines = ["cycle transistor_ring_cycles model_ring_cycles"]
    lines += [f"{k} {a:.4f} {b:.4f}" for k, (a, b) in enumerate(zip(transistor, modelled))]
    (folder / "step_response.txt").write_text("\n".join(lines) + "\n")
    print(f"step: {p0 / 64:+.0f} ring cycles of phase, {STEP_SETTLE} cycles after "
          "the restart on the lock codes, "
          f"{STEP_CYCLES} cycles compared; ring phase gained by the transistors "
          f"{transistor[-1]:.2f} cycles, by the model {modelled[-1]:.2f}; fine code "
          f"{int(log['fine'][rows_t].min())} to {int(log['fine'][rows_t].max())} on "
          f"transistors, {int(stepped['fine'][rows_m].min())} to "
          f"{int(stepped['fine'][rows_m].max())} in the model; "
          "runs in_lock (transistors) and step_model (model)", flush=True)

    print("unlocked_cycles from run 1 (model settling runs settle_hold and settle_acquire); "
          "count_errors, wrong_sign and code_errors from run 2 (transistors); "
          "step_agreement_pct from run 2 against the model run step_model", flush=True)
    sim.figure("unlocked_cycles", held + acquired)
    sim.figure("acquire_carries", moved)
    sim.figure("count_errors", count_errors)
    sim.figure("wrong_sign", wrong)
    sim.figure("code_errors", code_errors)
    sim.figure("step_agreement_pct", agreement)
    sim.figure("lock_coarse", lock["coarse"])
    sim.figure("lock_fine", lock["fine"])
    # the refitted model's lock fine code against the transistor ring's on
    # the same coarse code (design review R18)
    sim.figure("lock_fine_code_error", abs(fine - lock["fine_mean"]))

    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("loop", main, "--whole" in sys.argv[1:])
