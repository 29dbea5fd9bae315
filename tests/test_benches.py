# ----------------------------------------------------------------------------
# test_benches.py  Unit tests of the command bench measurements
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import carry  # noqa: E402
import counter  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import sim  # noqa: E402
import waves  # noqa: E402
from sim import SimError  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 0.7
MID = VDD / 2


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def gray(value):
    return value ^ (value >> 1)


def write_wrdata(path, time, value):
    # one vector as ngspice writes it with numdgt=14
    path.write_text("".join(f" {t:.13e}  {v:.13e} \n"
                            for t, v in zip(time, value)))


def logic_wave(time, changes, levels, first, ramp=10e-12):
    # takes levels[k] from changes[k] on, crossing mid level at changes[k]
    corners_t, corners_v, level = [0.0], [VDD * first], first
    for when, new in zip(changes, levels):
        if new != level:
            corners_t += [when - ramp / 2, when + ramp / 2]
            corners_v += [VDD * level, VDD * new]
            level = new
    corners_t.append(time[-1] + 1.0)
    corners_v.append(VDD * level)
    return np.interp(time, corners_t, corners_v)


# ----------------------------------------------------------------------------
# ring.fine_span
# ----------------------------------------------------------------------------

F_TOP = 6.0e9
STEP = 15e6


def tuning(span=2.5 * STEP):
    # coarse steps of STEP down from F_TOP, the same fine span at every code
    freq = {}
    for code in range(256):
        freq[(code, 0)] = F_TOP - STEP * code
        freq[(code, 31)] = F_TOP - STEP * code - span
    return freq


def test_fine_span_uniform_curve():
    ratio, code = ring.fine_span(tuning(2.5 * STEP))
    assert ratio == pytest.approx(2.5, rel=1e-9)
    assert code in range(256)


@pytest.mark.parametrize("worst", [0, 137, 255])
def test_fine_span_finds_short_span(worst):
    freq = tuning(2.5 * STEP)
    freq[(worst, 31)] = freq[(worst, 0)] - 0.6 * STEP
    assert ring.fine_span(freq) == (pytest.approx(0.6, rel=1e-9), worst)


@pytest.mark.parametrize("side", ["below", "above"])
def test_fine_span_uses_larger_adjacent_step(side):
    # spans of 10 steps everywhere but code 100, and one coarse step of 4
    # next to it: 0.5 with the larger step, 2.0 with the smaller
    freq = tuning(10 * STEP)
    freq[(100, 31)] = freq[(100, 0)] - 2 * STEP
    lifted = range(100) if side == "below" else range(101)
    for code in lifted:
        freq[(code, 0)] += 3 * STEP
        freq[(code, 31)] += 3 * STEP
    assert ring.fine_span(freq) == (pytest.approx(0.5, rel=1e-9), 100)


@pytest.mark.parametrize("setting", [(77, 0), (77, 31), (255, 0)])
def test_fine_span_missing_setting_raises_key_error(setting):
    freq = tuning()
    del freq[setting]
    with pytest.raises(KeyError):
        ring.fine_span(freq)


# ----------------------------------------------------------------------------
# ring.settings and ring.split
# ----------------------------------------------------------------------------

def test_settings_every_code_at_both_fine_ends():
    rows = ring.settings()
    assert len(rows) == 512
    assert rows[:3] == [(0, 0), (0, 31), (1, 0)]
    assert rows == sorted(set(rows))


@pytest.mark.parametrize("parts", [1, 2, ring.CHUNKS, 12])
def test_split_keeps_order_and_count(parts):
    rows = ring.settings()
    chunks = ring.split(rows, parts)
    assert len(chunks) == parts
    assert all(chunks)
    assert [row for chunk in chunks for row in chunk] == rows


def test_split_never_leaves_a_chunk_empty():
    # four settings of nearly equal cost in three chunks
    rows = [(50, 0), (50, 31), (51, 0), (51, 31)]
    chunks = ring.split(rows, 3)
    assert len(chunks) == 3
    assert all(chunks)
    assert [row for chunk in chunks for row in chunk] == rows



# ----------------------------------------------------------------------------
# counter.count_check
# ----------------------------------------------------------------------------

OSC_PERIOD = 200e-12


def counter_case(stop=10e-9, divide=4, code=gray, slip_at=None, first=5):
    # osc at 5 GHz, div4 rising 30 ps after every divide-th osc rise, the
    # count stepping 40 ps after each div4 rise
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    rises = 0.1e-9 + OSC_PERIOD * np.arange(int(stop / OSC_PERIOD) + 2)
    osc_changes = np.ravel(np.column_stack((rises, rises + OSC_PERIOD / 2)))
    osc = logic_wave(time, osc_changes, [1, 0] * len(rises), 0)

    div_rises = rises[::divide] + 30e-12
    div_falls = rises[divide // 2::divide] + 30e-12
    count = len(div_falls)
    div_changes = np.ravel(np.column_stack((div_rises[:count], div_falls)))
    div4 = logic_wave(time, div_changes, [1, 0] * count, 0)

    values = first + 1 + np.arange(len(div_rises))
    if slip_at is not None:
        values[slip_at:] += 1
    wave = {"osc": osc, "div4": div4}
    for name, bit in (("g2", 2), ("g1", 1), ("g0", 0)):
        levels = [(code(value % 8) >> bit) & 1 for value in values]
        wave[name] = logic_wave(time, div_rises + 40e-12, levels,
                                (code(first) >> bit) & 1)
    return time, wave, rises, div_rises


def test_count_check_clean_sequence():
    time, wave, rises, div_rises = counter_case()
    errors, steps, osc = counter.count_check(time, wave, VDD)
    late = div_rises[(div_rises > counter.SKIP) & (div_rises < time[-1])]
    assert errors == 0
    assert steps == len(late) - 2
    assert steps >= 8
    assert osc == pytest.approx(rises[rises < time[-1]], abs=1e-15)


def test_count_check_wrong_gray_step():
    time, wave, _, div_rises = counter_case(slip_at=6)
    assert div_rises[6] > counter.SKIP
    errors, _, _ = counter.count_check(time, wave, VDD)
    assert errors > 0


def test_count_check_binary_count():
    time, wave, _, _ = counter_case(code=lambda value: value)
    errors, _, _ = counter.count_check(time, wave, VDD)
    assert errors > 0


def test_count_check_divide_by_three():
    time, wave, _, _ = counter_case(divide=3)
    errors, steps, _ = counter.count_check(time, wave, VDD)
    assert errors >= steps > 0


def test_count_check_short_record():
    time, wave, _, _ = counter_case(stop=4e-9)
    with pytest.raises(WaveError, match="prescaled"):
        counter.count_check(time, wave, VDD)


# ----------------------------------------------------------------------------
# loop.read_log
# ----------------------------------------------------------------------------

LOG_HEADER = "cycle time_ps count_gray c p pf u_int u fine coarse locked\n"
LOG_ROWS = ("0 1000 0 0 0 0 0 0 16 64 0\n"
            "1 5000 3 -2 -130 -125 -7 -40 15 64 0\n"
            "2 9000 6 1 12 -20 -9 -11 16 64 1\n")


def test_read_log(tmp_path):
    (tmp_path / "loop_log.txt").write_text(LOG_HEADER + LOG_ROWS)
    log = loop.read_log(tmp_path / "loop_log.txt")
    assert list(log) == LOG_HEADER.split()
    assert list(log["cycle"]) == [0, 1, 2]
    assert list(log["time_ps"]) == [1000, 5000, 9000]
    assert list(log["pf"]) == [0, -125, -20]
    assert list(log["locked"]) == [0, 0, 1]
    assert np.issubdtype(log["u"].dtype, np.integer)


@pytest.mark.parametrize("header", [
    LOG_HEADER.replace(" locked", ""),
    LOG_HEADER.replace("u_int u", "u u_int"),
    "\n",
])
def test_read_log_wrong_header(tmp_path, header):
    (tmp_path / "loop_log.txt").write_text(header + LOG_ROWS)
    with pytest.raises(WaveError, match="header"):
        loop.read_log(tmp_path / "loop_log.txt")


@pytest.mark.parametrize("row", [
    "3 13000 5 0 4 2 -9 -7 16 64 x\n",
    "3 13000 5 0 4 2.5 -9 -7 16 64 1\n",
])
def test_read_log_garbled_number(tmp_path, row):
    # Icarus writes an unknown value as x; the bench reports only its own
    # error types cleanly
    (tmp_path / "loop_log.txt").write_text(LOG_HEADER + LOG_ROWS + row)
    with pytest.raises(WaveError):
        loop.read_log(tmp_path / "loop_log.txt")


def test_read_log_short_row(tmp_path):
    (tmp_path / "loop_log.txt").write_text(LOG_HEADER + LOG_ROWS + "3 13000 5\n")
    with pytest.raises(WaveError, match="garbled"):
        loop.read_log(tmp_path / "loop_log.txt")


def test_read_log_empty(tmp_path):
    (tmp_path / "loop_log.txt").write_text(LOG_HEADER)
    with pytest.raises(WaveError, match="empty"):
        loop.read_log(tmp_path / "loop_log.txt")


# ----------------------------------------------------------------------------
# sim.Corner
# ----------------------------------------------------------------------------

@pytest.fixture
def environ(tmp_path):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "ring.sp").write_text("* netlist\n")
    return {"SIGNOFF_CORNER": "ss_0p63v_100c", "SIGNOFF_VDD": "0.63",
            "SIGNOFF_TEMP": "100", "SIGNOFF_CAP_SCALE": "1.1",
            "SIGNOFF_WIRE_FF": "0.15", "SIGNOFF_FREF": "250e6",
            "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
            "SIGNOFF_NETLIST": str(tmp_path / "ring.sp"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "HOME": "/root"}


def test_corner_reads_environment(environ, tmp_path):
    corner = sim.Corner(environ)
    assert corner.name == "ss_0p63v_100c"
    assert (corner.vdd, corner.temp) == (0.63, 100.0)
    assert (corner.cap_scale, corner.wire_ff) == (1.1, 0.15)
    assert corner.folder == tmp_path / "run"
    assert corner.params["fref"] == "250e6"
    assert "home" not in corner.params
    lines = corner.includes("analog/clockgen.sp").splitlines()
    assert lines[:2] == [f".include {tmp_path / 'header.sp'}",
                         f".include {tmp_path / 'ring.sp'}"]
    assert lines[2] == f".include {sim.ROOT / 'analog/clockgen.sp'}"
    assert lines[3] == ".param mismatch=0"


def test_corner_mismatch_seed_first(environ, tmp_path):
    lines = sim.Corner(environ).includes(seed=7).splitlines()
    assert lines[0] == ".option seed=7"
    assert lines[1] == f".include {tmp_path / 'header.sp'}"
    assert lines[-1] == ".param mismatch=1"


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                  "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_FF",
                                  "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_corner_missing_variable(environ, name):
    del environ[name]
    with pytest.raises(SimError, match=name):
        sim.Corner(environ)


@pytest.mark.parametrize("name, text", [("SIGNOFF_VDD", "0.63V"), ("SIGNOFF_TEMP", ""),
                                        ("SIGNOFF_CAP_SCALE", "1,1")])
def test_corner_garbled_number(environ, name, text):
    environ[name] = text
    with pytest.raises(SimError, match="garbled"):
        sim.Corner(environ)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_corner_missing_file(environ, tmp_path, name):
    environ[name] = str(tmp_path / "absent.sp")
    with pytest.raises(SimError, match="missing"):
        sim.Corner(environ)


# ----------------------------------------------------------------------------
# sim.FATAL and sim.code_wave
# ----------------------------------------------------------------------------

CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: ring bench, codes 0 to 42

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

Total analysis time (seconds) = 812.4
No. of Data Rows : 1204113
DONE
"""


@pytest.mark.parametrize("line", [
    "Error: measure  tper  trig(TRIG) : failed",
    "Error: measure tper failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "run simulation(s) aborted",
])
def test_fatal_matches_failed_run(line):
    log = CLEAN_LOG.replace("DONE\n", line + "\nDONE\n")
    assert sim.FATAL.search(log)


def test_fatal_passes_clean_log():
    assert sim.FATAL.search(CLEAN_LOG) is None


def parse_pwl(text):
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match
    numbers = [float(field) for field in match.group(1).split()]
    return numbers[0::2], numbers[1::2]


def test_code_wave_breakpoints_at_switching_times():
    levels = [0, 1, 1, 0, 1]
    times = [0.0, 1.11e-9, 2.22e-9, 3.33e-9, 5.123456e-9]
    when, value = parse_pwl(sim.code_wave(levels, times, VDD, edge=20e-12))
    expected = [0.0, 1.11e-9, 1.13e-9, 3.33e-9, 3.35e-9, 5.123456e-9,
                5.143456e-9]
    assert when == pytest.approx(expected, rel=1e-6, abs=1e-18)
    assert value == pytest.approx([0, 0, VDD, VDD, 0, 0, VDD])
    assert all(np.diff(when) > 0)


def test_code_wave_steady_line():
    when, value = parse_pwl(sim.code_wave([1, 1, 1], [0.0, 1e-9, 2e-9], VDD))
    assert when == [0.0] and value == pytest.approx([VDD])


# ----------------------------------------------------------------------------
# carry.shortest_pct
# ----------------------------------------------------------------------------

def clock_with_periods(periods, start=0.2e-9, points=40):
    """Square-ish clock whose rising edges are spaced by the given periods."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    t, v = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        span = np.linspace(begin, end, points, endpoint=False)
        t.append(span)
        v.append(np.where(span - begin < (end - begin) / 2, 1.0, 0.0))
    t = np.concatenate(t)
    v = np.concatenate(v)
    # soften the edges so crossings interpolate inside one sample
    v = np.convolve(v, np.ones(3) / 3, mode="same")
    return t, v


def test_carry_short_period_known_answer():
    periods = [0.4e-9] * 12 + [0.36e-9] + [0.42e-9] * 12
    t, v = clock_with_periods(periods)
    step = 0.2e-9 + 12 * 0.4e-9
    value = carry.shortest_pct(t, v, 0.5, step)
    assert value == pytest.approx(-10.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.42e-9), (0.42e-9, 0.4e-9)])
def test_carry_settled_period_is_the_shorter_side(first, second):
    periods = [first] * 12 + [second] * 12
    t, v = clock_with_periods(periods)
    step = 0.2e-9 + 12 * first
    value = carry.shortest_pct(t, v, 0.5, step)
    # no short period: the shortest around the step is one of the settled ones
    assert value == pytest.approx(0.0, abs=0.3)


def test_carry_slow_ring_needs_the_stretched_windows():
    # 1.25 ns periods, a little slower than the ring at code 127 on slow
    # process at 0 C
    periods = [1.25e-9] * 13 + [1.1e-9] + [1.26e-9] * 12
    t, v = clock_with_periods(periods, start=0.9e-9)
    step = 0.9e-9 + 13 * 1.25e-9
    with pytest.raises(waves.ShortWindow):
        carry.shortest_pct(t[t < 12e-9], v[t < 12e-9], 0.5, 6e-9)
    value = carry.shortest_pct(t, v, 0.5, step, scale=carry.STRETCH)
    assert value == pytest.approx(100 * (1.1 / 1.25 - 1), abs=0.3)


def test_carry_too_few_periods_fails():
    t, v = clock_with_periods([0.4e-9] * 4)
    with pytest.raises(waves.WaveError):
        carry.shortest_pct(t, v, 0.5, 1.0e-9)


# ----------------------------------------------------------------------------
# loop settling and step helpers
# ----------------------------------------------------------------------------

def test_settled_hold_counts_dropouts_after_the_first_lock():
    locked = np.array([0] * 20 + [1] * 50 + [0] * 3 + [1] * 100)
    unlocked, first = loop.settled_hold({"locked": locked}, 0)
    assert first == 20 and unlocked == 3
    # a start after the first lock looks for the next one
    unlocked, first = loop.settled_hold({"locked": locked}, 71)
    assert first == 73 and unlocked == 0


def test_settled_hold_never_locked_counts_the_whole_window():
    unlocked, first = loop.settled_hold({"locked": np.zeros(500, dtype=int)}, 0)
    assert first is None and unlocked == loop.HOLD


def test_settled_hold_short_window_fails():
    locked = np.array([0] * 10 + [1] * 40)
    with pytest.raises(WaveError, match="cut short"):
        loop.settled_hold({"locked": locked}, 0)


def test_carries_counts_code_changes_after_start():
    coarse = np.array([40, 40, 41, 41, 41, 40, 40, 39])
    assert loop.carries({"coarse": coarse}, 0) == 3
    assert loop.carries({"coarse": coarse}, 3) == 2


def test_restart_row_finds_the_preset_codes():
    log = {"coarse": np.array([128, 128, 31, 31, 32, 31]),
           "fine": np.array([16, 16, 15, 17, 12, 15])}
    assert loop.restart_row(log, 31, 15) == 2
    # codes held from the first row are no restart
    assert loop.restart_row(log, 31, 17) == 3
    with pytest.raises(WaveError):
        loop.restart_row(log, 128, 16)
    with pytest.raises(WaveError):
        loop.restart_row(log, 40, 16)


# ----------------------------------------------------------------------------
# sim.run retries
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, failures):
    # each call of finish raises the next failure, then succeeds
    decks, queue = [], list(failures)
    monkeypatch.setattr(sim, "start", lambda folder, name, deck: decks.append(deck))

    def finish(folder, name, process):
        if queue:
            raise SimError(queue.pop(0))
        return "DONE"
    monkeypatch.setattr(sim, "finish", finish)
    return decks


@pytest.mark.parametrize("failure", [
    "deck: 'timestep too small' in deck.log",
    "deck: 'singular matrix' in deck.log",
    "deck: 'simulation(s) aborted' in deck.log",
])
def test_run_retries_a_stall_with_a_shorter_step(monkeypatch, failure):
    decks = fake_runs(monkeypatch, [failure])
    assert sim.run("folder", "deck", "title\n.tran 3.3e-12 1e-9 uic\n.end\n") == "DONE"
    assert len(decks) == 2
    assert ".tran 2.9700e-12 1e-9" in decks[1]


def test_run_retry_shortens_a_step_given_as_param(monkeypatch):
    decks = fake_runs(monkeypatch, ["deck: 'timestep too small' in deck.log"])
    deck = "title\n.param tstep=3.3e-12\n.tran {tstep} 1e-9 uic\n.end\n"
    assert sim.run("folder", "deck", deck) == "DONE"
    assert ".param tstep=2.9700e-12\n" in decks[1]
    assert ".tran {tstep} 1e-9 uic" in decks[1]


def test_run_retry_without_tran_fails():
    with pytest.raises(SimError, match="no .tran"):
        sim.shorter_step("title\n.op\n.end\n")


def test_run_fails_at_once_on_another_error(monkeypatch):
    decks = fake_runs(monkeypatch, ["deck: 'unknown subckt' in deck.log"])
    with pytest.raises(SimError, match="unknown subckt"):
        sim.run("folder", "deck", "title\n.tran 3.3e-12 1e-9 uic\n.end\n")
    assert len(decks) == 1


def test_run_gives_up_after_the_last_retry(monkeypatch):
    decks = fake_runs(monkeypatch, ["deck: 'timestep too small' in deck.log"] * 5)
    with pytest.raises(SimError, match="timestep"):
        sim.run("folder", "deck", "title\n.tran 3.3e-12 1e-9 uic\n.end\n")
    assert len(decks) == sim.RETRIES + 1


# ----------------------------------------------------------------------------
# loop lock fine code on transistors
# ----------------------------------------------------------------------------

def test_fine_for_known_answer():
    # 31 units add 31 ps, so 8 ps more than fine 0 is fine 8
    assert loop.fine_for(325e-12, 356e-12, 333e-12) == pytest.approx(8.0)
    assert loop.fine_for(325e-12, 356e-12, 325e-12) == pytest.approx(0.0)


def test_fine_for_rejects_swapped_or_out_of_range():
    with pytest.raises(WaveError):
        loop.fine_for(356e-12, 325e-12, 333e-12)
    with pytest.raises(WaveError):
        loop.fine_for(325e-12, 356e-12, 320e-12)
    with pytest.raises(WaveError):
        loop.fine_for(325e-12, 356e-12, 360e-12)


def test_model_period_sums_the_weights():
    params = {"vnom": 0.7, "t0_ps": 100.0, "kf_ps": 0.5}
    params.update({f"w{bit}_ps": float(2 ** bit) for bit in range(8)})
    assert loop.model_period(params, 0, 0) == pytest.approx(100e-12)
    assert loop.model_period(params, 5, 2) == pytest.approx(106e-12)
    assert loop.model_period(params, 128, 31) == pytest.approx(243.5e-12)


# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

DECK = """test deck
.include corner.spi
.param tstop=1e-9
.param tstep=1e-12
v1 a 0 1
.include sources.spi
.tran {tstep} {tstop}
.control
set run = test
run
wrdata {$run}.txt v(a)
.endc
.end
"""


@pytest.fixture
def template(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "BENCH", tmp_path)
    (tmp_path / "test.sp").write_text(DECK)
    return "test.sp"


def test_fill_sets_params_and_slots(template):
    text = sim.fill(template, {"tstop": "2.5e-08", "run": "ring_3"}, corner=".include /h.sp\n",
                    sources="v2 b 0 0\nv3 c 0 0")
    assert ".param tstop=2.5e-08\n" in text
    assert ".tran {tstep} 2.5e-08\n" in text
    assert ".param tstep=1e-12\n" in text
    assert "v1 a 0 1\nv2 b 0 0\nv3 c 0 0\n.tran" in text
    assert text.startswith("test deck\n.include /h.sp\n.param tstop")
    assert "set run = ring_3\n" in text
    assert ".spi" not in text


def test_fill_unknown_param_fails(template):
    with pytest.raises(SimError, match="tstart"):
        sim.fill(template, {"tstart": 1}, corner="", sources="")


def test_fill_slot_left_empty_fails(template):
    with pytest.raises(SimError, match="sources"):
        sim.fill(template, corner="")


def test_fill_unknown_slot_fails(template):
    with pytest.raises(SimError, match="drive"):
        sim.fill(template, corner="", sources="", drive="")


def test_fill_missing_deck_fails(template):
    with pytest.raises(SimError, match="missing"):
        sim.fill("nodeck.sp", corner="")


# ----------------------------------------------------------------------------
# Loop deck step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process, step", [("tt", "3.300e-12"), ("ss", "3.300e-12"),
                                           ("ff", "2.9700e-12")])
def test_loop_deck_step_by_process(process, step):
    corner = SimpleNamespace(params={"fref": "250e6", "process": process},
                             includes=lambda *extra, seed=None: ".include header.spice")
    text = loop.deck(corner, {"coarse": 31}, "in_lock_log.txt", 46)
    assert f".tran {step} 1.920000e-07 uic" in text.splitlines()
