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
# loop.read_log
# ----------------------------------------------------------------------------

LOG_HEADER = ("cycle time_ps count_gray c mismatches p pf u_int u fine coarse locked "
              "node0 node1 node2 node3 node4\n")
LOG_ROWS = ("0 1000 0 0 0 0 0 0 0 16 640 0 128 128 128 128 128\n"
            "1 5000 131 12 1 -130 -125 -7 -40 15 642 0 128 128 128 129 129\n"
            "2 9000 166 13 1 12 -20 -9 -11 16 642 1 128 128 128 129 129\n")


def test_read_log(tmp_path):
    (tmp_path / "loop_log.txt").write_text(LOG_HEADER + LOG_ROWS)
    log = loop.read_log(tmp_path / "loop_log.txt")
    assert list(log) == LOG_HEADER.split()
    assert list(log["cycle"]) == [0, 1, 2]
    assert list(log["time_ps"]) == [1000, 5000, 9000]
    assert list(log["pf"]) == [0, -125, -20]
    assert list(log["count_gray"]) == [0, 131, 166] and list(log["mismatches"]) == [0, 1, 1]
    assert list(log["locked"]) == [0, 0, 1]
    assert list(log["coarse"]) == [640, 642, 642] and list(log["node4"]) == [128, 129, 129]
    assert np.issubdtype(log["u"].dtype, np.integer)


@pytest.mark.parametrize("header", [
    LOG_HEADER.replace(" locked", ""),
    LOG_HEADER.replace(" node4", ""),
    LOG_HEADER.replace("u_int u", "u u_int"),
    "\n",
])
def test_read_log_wrong_header(tmp_path, header):
    (tmp_path / "loop_log.txt").write_text(header + LOG_ROWS)
    with pytest.raises(WaveError, match="header"):
        loop.read_log(tmp_path / "loop_log.txt")


@pytest.mark.parametrize("row", [
    "3 13000 5 12 1 4 2 -9 -7 16 642 x 128 128 128 129 129\n",
    "3 13000 5 12 1 4 2.5 -9 -7 16 642 1 128 128 128 129 129\n",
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
# loop count check
# ----------------------------------------------------------------------------

REF_PERIOD = 4e-9
RING_RATE = 3.01e9          # a little fast, so the sampled j state drifts
J_DELAY = 30e-12            # osc rise to j
SYNC_DELAY = 40e-12         # clk_ref rise to the synchroniser outputs


def count_word(cycles, offset=8):
    """Bits h2 h1 h0 g2 g1 g0 j1 j0 after a number of ring cycles."""
    group, state = divmod(int(cycles), 4)
    j1, j0 = [(0, 0), (0, 1), (1, 1), (1, 0)][state]
    shadow = (group + offset) % 8
    counter = (shadow + j1) % 8
    word = (gray(shadow) << 5) | (gray(counter) << 2) | (j1 << 1) | j0
    return [(word >> bit) & 1 for bit in range(7, -1, -1)]


def loop_case(cycles=16, rate=RING_RATE, slip_at=None, bad_word=None, stop=None):
    """clk_ref, osc and the eight synchronised bits of a run, and its log.

    The synchronised bits read at reference edge k hold the count at edge
    k - 2. bad_word replaces the word read at one edge (edge, bits).
    """
    stop = stop or (cycles + 0.5) * REF_PERIOD
    time = np.arange(0.0, stop, 2e-12)
    ref = 1.0e-9 + REF_PERIOD * np.arange(int((stop - 1.0e-9) / REF_PERIOD) + 1)
    ref = ref[ref < stop - 50e-12]
    osc = 0.05e-9 + np.arange(int(stop * rate) + 1) / rate
    osc_changes = np.ravel(np.column_stack((osc, osc + 0.5 / rate)))
    clk_changes = np.ravel(np.column_stack((ref, ref + REF_PERIOD / 2)))
    wave = {"clk_ref": logic_wave(time, clk_changes, [1, 0] * len(ref), 0),
            "osc": logic_wave(time, osc_changes, [1, 0] * len(osc), 0)}

    def ring_count(when):
        count = int(np.searchsorted(osc + J_DELAY, when, side="right"))
        return count + (1 if slip_at is not None and when > ref[slip_at] else 0)

    # seen[k] is read just before edge k and was set after edge k - 1
    seen = [count_word(0)] * 2 + [count_word(ring_count(when)) for when in ref[:-2]]
    if bad_word is not None:
        seen[bad_word[0]] = bad_word[1]
    seen = np.array(seen)
    for bit, name in enumerate(loop.COUNT_BITS):
        wave[name] = logic_wave(time, ref[:-1] + SYNC_DELAY, seen[1:, bit], seen[0, bit])

    # the logic's log: the word read at each edge and the count it decodes
    index, _ = waves.ring_decode(seen)
    log = {"cycle": np.arange(len(ref)), "time_ps": np.round(ref * 1e12).astype(int),
           "count_gray": seen @ (1 << np.arange(7, -1, -1)),
           "c": np.concatenate(([0], np.diff(index) % 32)),
           "mismatches": np.zeros(len(ref), dtype=int)}
    return time, wave, log, ref, osc


@pytest.mark.parametrize("rate", [RING_RATE, 3.0e9 + REF_PERIOD ** -1 / 3, 1.6e9, 7.55e9])
def test_count_check_clean_run(rate):
    time, wave, log, _, _ = loop_case(rate=rate)
    assert loop.count_check(log, time, wave, VDD) == 0


def test_count_check_lasting_slip_counts_once():
    time, wave, log, ref, _ = loop_case(slip_at=11)
    assert loop.count_check(log, time, wave, VDD) == 1


def test_count_check_ring_at_half_rate():
    # a count that steps once every two ring cycles
    time, wave, log, _, _ = loop_case(rate=RING_RATE / 2)
    _, reference, _, _, osc = loop_case()
    wave["osc"] = reference["osc"]
    assert loop.count_check(log, time, wave, VDD) >= loop.CHECKED - 1


@pytest.mark.parametrize("state", [1, 3])
def test_count_check_shadow_disagreement(state):
    # B three ahead of A in one sample taken where both are settled; the
    # ring gains a third of a cycle a reference cycle, so j takes every state
    rate = 3.0e9 + REF_PERIOD ** -1 / 3
    time, wave, log, ref, _ = loop_case(rate=rate)
    bits = waves.sample_bits(time, [wave[name] for name in loop.COUNT_BITS],
                             ref - 2 * loop.GUARD, VDD / 2)
    r = 2 * bits[:, 6] + (bits[:, 6] ^ bits[:, 7])
    k = next(k for k in range(len(ref) - loop.CHECKED, len(ref)) if r[k] == state)
    counter = waves.gray_decode(bits[k, 3:6])
    bad = [(gray((counter + 3) % 8) >> bit) & 1 for bit in (2, 1, 0)] + list(bits[k, 3:])
    time, wave, log, ref, _ = loop_case(rate=rate, bad_word=(k, bad))
    assert loop.count_check(log, time, wave, VDD) >= 1
    assert waves.ring_decode(np.array([bad]))[1][0]


@pytest.mark.parametrize("column, change", [("count_gray", 1 << 7), ("count_gray", 1),
                                            ("c", 1), ("mismatches", 1)])
def test_count_check_logic_disagrees_with_the_bits(column, change):
    # one log row of the ten: a flipped B or j bit, a count off by one, or
    # a disagreement that the logic counted
    time, wave, log, ref, _ = loop_case()
    row = len(ref) - 3
    if column == "count_gray":
        log[column][row] ^= change
    elif column == "mismatches":
        log[column][row:] += change
    else:
        log[column][row] = (log[column][row] + change) % 32
    assert loop.count_check(log, time, wave, VDD) == 1


def test_count_check_missing_log_row_fails():
    time, wave, log, ref, _ = loop_case()
    log = {name: values[:-1] for name, values in log.items()}
    with pytest.raises(WaveError, match="no log row"):
        loop.count_check(log, time, wave, VDD)


def test_count_check_garbled_bit_wave_fails():
    time, wave, log, _, _ = loop_case()
    del wave["cj1"]
    with pytest.raises(KeyError):
        loop.count_check(log, time, wave, VDD)


# ring_count_errors on its own

RING_EDGES = 0.17e-9 + np.arange(400) / 3.0e9   # 170 ps from every reference edge
REFS = 1.0e-9 + REF_PERIOD * np.arange(20)


def ideal_index(refs, edges, offset=5, latency=2):
    nominal = np.searchsorted(edges, refs, side="right")
    index = np.zeros(len(refs), dtype=int)
    index[latency:] = (nominal[:-latency] + offset) % 32
    return index


def test_ring_count_errors_known_answer():
    index = ideal_index(REFS, RING_EDGES)
    cycles = np.arange(10, 20)
    assert not loop.ring_count_errors(REFS, index, RING_EDGES, 2, 100e-12, cycles).any()
    # a count of every other edge is wrong
    assert loop.ring_count_errors(REFS, ideal_index(REFS, RING_EDGES[::2]), RING_EDGES,
                                  2, 100e-12, cycles).all()
    index[15:] = (index[15:] + 1) % 32
    wrong = loop.ring_count_errors(REFS, index, RING_EDGES, 2, 100e-12, cycles)
    assert list(np.flatnonzero(wrong)) == [5]


@pytest.mark.parametrize("side", [0, 1])
def test_ring_count_errors_edge_at_the_sample_either_side(side):
    # a ring edge 20 ps before reference edge 12 may be counted or not
    edges = np.sort(np.append(RING_EDGES[np.abs(RING_EDGES - REFS[12]) > 0.2e-9],
                              REFS[12] - 20e-12))
    assert np.count_nonzero(np.abs(edges - REFS[12]) < 0.2e-9) == 1
    index = ideal_index(REFS, edges)
    counted = index[14]
    cycles = np.arange(10, 20)
    index[14] = (counted - side) % 32
    assert not loop.ring_count_errors(REFS, index, edges, 2, 100e-12, cycles).any()
    for wrong in (counted + 1, counted - 2):
        index[14] = wrong % 32
        assert loop.ring_count_errors(REFS, index, edges, 2, 100e-12, cycles).any()


@pytest.mark.parametrize("index, cycles", [
    (np.zeros(19, dtype=int), np.arange(10, 19)),
    (np.zeros(20), np.arange(10, 20)),
    (np.full(20, 32), np.arange(10, 20)),
    (np.zeros(20, dtype=int), np.arange(1, 10)),
    (np.zeros(20, dtype=int), np.arange(15, 21)),
    (np.zeros(20, dtype=int), np.array([12, 11])),
])
def test_ring_count_errors_rejects_garbled_input(index, cycles):
    with pytest.raises(WaveError):
        loop.ring_count_errors(REFS, index, RING_EDGES, 2, 100e-12, cycles)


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


def test_spiceinit_written_once_and_kept(tmp_path, monkeypatch):
    # a second start in the same folder must leave the file a running
    # ngspice may be reading where it is, not rewrite it
    kit = tmp_path / "kit"
    (kit / "asap7/models/osdi").mkdir(parents=True)
    (kit / "asap7/models/osdi/bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    sim.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    first = path.stat()
    assert f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi" in path.read_text()
    sim.write_spiceinit(tmp_path)
    assert path.stat().st_ino == first.st_ino
    assert path.stat().st_mtime_ns == first.st_mtime_ns
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit", "kit"]


def test_spiceinit_stale_file_replaced(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / "asap7/models/osdi").mkdir(parents=True)
    (kit / "asap7/models/osdi/bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / ".spiceinit").write_text("")
    sim.write_spiceinit(tmp_path)
    assert "osdi " in (tmp_path / ".spiceinit").read_text()


def test_spiceinit_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimError, match="missing"):
        sim.write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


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


@pytest.mark.parametrize("start_up", [0.42e-9, 0.53e-9])
def test_carry_start_up_periods_are_not_settled(start_up):
    # start-up periods at the head of the window before the carry, faster or
    # slower than the settled ring, and a carry period 1% short
    periods = [start_up] * 6 + [0.475e-9] * 6 + [0.47025e-9] + [0.48e-9] * 12
    t, v = clock_with_periods(periods)
    step = 0.2e-9 + 12 * 0.475e-9 + 0.1e-9
    value = carry.shortest_pct(t, v, 0.5, step)
    assert value == pytest.approx(-1.0, abs=0.1)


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


def test_restart_row_finds_the_restart_cycle():
    log = {"cycle": np.array([0, 1, 2, 3, 4, 5]),
           "coarse": np.array([128, 128, 31, 31, 32, 31]),
           "fine": np.array([16, 16, 15, 17, 12, 15])}
    assert loop.restart_row(log, 2, 31, 15) == 2
    assert loop.restart_row(log, 5, 31, 15) == 5
    # a preset equal to the codes before the restart, as the transistor run
    # holds them, is found by its cycle
    assert loop.restart_row(log, 1, 128, 16) == 1
    # the codes at the restart cycle must be the preset ones
    with pytest.raises(WaveError, match="not on"):
        loop.restart_row(log, 3, 31, 15)
    with pytest.raises(WaveError, match="not on"):
        loop.restart_row(log, 2, 15, 31)
    # a cycle missing from the log, or in it twice
    with pytest.raises(WaveError, match="0 times"):
        loop.restart_row(log, 9, 31, 15)
    twice = {key: np.concatenate((value, value)) for key, value in log.items()}
    with pytest.raises(WaveError, match="2 times"):
        loop.restart_row(twice, 2, 31, 15)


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
    # 8 units add 8 ps from fine 4 to 12, so 3 ps more than fine 4 is fine 7
    assert loop.fine_for([4, 12], [325e-12, 333e-12], 328e-12) == pytest.approx(7.0)
    assert loop.fine_for([4, 12], [325e-12, 333e-12], 325e-12) == pytest.approx(4.0)
    # outside the settings the end segment goes on
    assert loop.fine_for([4, 12], [325e-12, 333e-12], 322e-12) == pytest.approx(1.0)


def test_fine_for_follows_the_bend_through_three_settings():
    # 1 ps a code from 4 to 8, then 2 ps a code from 8 to 12
    fines, periods = [4, 8, 12], [325e-12, 329e-12, 337e-12]
    assert loop.fine_for(fines, periods, 327e-12) == pytest.approx(6.0)
    assert loop.fine_for(fines, periods, 333e-12) == pytest.approx(10.0)
    assert loop.fine_for(fines, periods, 339e-12) == pytest.approx(13.0)
    assert loop.fine_for(fines, periods, 323e-12) == pytest.approx(2.0)


def test_fine_for_rejects_swapped_or_out_of_range():
    with pytest.raises(WaveError):
        loop.fine_for([4, 12], [333e-12, 325e-12], 328e-12)
    with pytest.raises(WaveError):
        loop.fine_for([12, 4], [325e-12, 333e-12], 328e-12)
    with pytest.raises(WaveError):
        loop.fine_for([4, 12], [325e-12, 333e-12], 320e-12)
    with pytest.raises(WaveError):
        loop.fine_for([4, 12], [325e-12, 333e-12], 352.5e-12)
    with pytest.raises(WaveError):
        loop.fine_for([4], [325e-12], 325e-12)


@pytest.mark.parametrize("fine, settings", [(15, (11, 19)), (2, (0, 8)), (0, (0, 8)),
                                            (29, (23, 31)), (31, (23, 31))])
def test_local_settings_stay_in_the_bank(fine, settings):
    assert loop.local_settings(fine) == settings


@pytest.mark.parametrize("fine", [-1, 32])
def test_local_settings_reject_a_code_outside_the_bank(fine):
    with pytest.raises(WaveError):
        loop.local_settings(fine)


def test_transistor_local_measures_through_the_bank_drivers(monkeypatch, tmp_path):
    calls = []

    def run_ring(corner, folder, name, rows, supply, slow, fast, window, multiple, **options):
        calls.append((rows, window, multiple, options))
        return {row: 330e-12 + 0.5e-12 * row[1] for row in rows}

    monkeypatch.setattr(loop.blocks, "run_ring", run_ring)
    corner = SimpleNamespace(vdd=0.665)
    fines, periods = loop.transistor_local(corner, tmp_path, "ring_local0", local_params(),
                                           31, 15)
    assert fines == [11, 15, 19]
    assert periods == pytest.approx([335.5e-12, 337.5e-12, 339.5e-12])
    rows, window, multiple, options = calls[0]
    assert rows == [(31, 11), (31, 15), (31, 19)] and multiple == 4
    assert options == {"driven": True, "startup": loop.LOCAL_STARTUP}


GAINS = {"kp_m": 58, "kp_s": 7, "ki_m": 37, "ki_s": 14, "span": 14}


def step_logs(monkeypatch, model_p, model_pf=0, model_u=544):
    """A transistor log with the step deposited on row 9 and a stubbed model
    whose p before its step row reads model_p; returns the log and the
    deposits the model was run with."""
    rows = 14
    transistor = {"coarse": np.full(rows, 33), "fine": np.array([16] * 5 + [17] * 9),
                  "p": np.array([0] * 9 + [-512] * 5), "pf": np.zeros(rows, dtype=int),
                  "u_int": np.array([512] * 5 + [544] * 9)}
    deposits = []

    def run(folder, name, params, **plus):
        coarse, fine, deposit = plus["preset"]
        deposits.append(deposit)
        length = plus["cycles"]
        codes = np.array([640] * 9 + [coarse] * (length - 9))
        p = np.array([0] * 13 + [model_p] + [model_p + deposit] * (length - 14))
        return {"cycle": np.arange(length), "coarse": codes,
                "fine": np.array([16] * 9 + [fine] * (length - 9)), "p": p,
                "pf": np.full(length, model_pf), "u_int": np.full(length, model_u)}

    monkeypatch.setattr(loop.modelrun, "run", run)
    return transistor, deposits


def test_model_step_keeps_the_deposit_when_p_agrees(monkeypatch, tmp_path):
    log, deposits = step_logs(monkeypatch, 0)
    stepped, first_m, deposit = loop.model_step(tmp_path, "params.txt", GAINS, 33, 17, -512, log, 9)
    assert deposits == [-512] and deposit == -512 and first_m == 13


@pytest.mark.parametrize("model_p, wanted", [(-64, -448), (64, -576)])
def test_model_step_sizes_the_deposit_to_the_transistors_p(monkeypatch, tmp_path, model_p,
                                                           wanted):
    log, deposits = step_logs(monkeypatch, model_p)
    stepped, first_m, deposit = loop.model_step(tmp_path, "params.txt", GAINS, 33, 17, -512, log, 9)
    assert deposits == [-512, wanted] and deposit == wanted
    # p after the step is the transistors'
    assert stepped["p"][first_m + 1] == log["p"][9]


@pytest.mark.parametrize("pf, u_int", [(-3, 544), (0, 512)])
def test_model_step_fails_on_another_state(monkeypatch, tmp_path, pf, u_int):
    log, _ = step_logs(monkeypatch, 0, pf, u_int)
    with pytest.raises(WaveError):
        loop.model_step(tmp_path, "params.txt", GAINS, 33, 17, -512, log, 9)


def test_model_step_fails_when_the_deposit_moves_the_state_before_it(monkeypatch, tmp_path):
    log, deposits = step_logs(monkeypatch, -64)
    stub = loop.modelrun.run

    def run(folder, name, params, **plus):
        result = stub(folder, name, params, **plus)
        if len(deposits) > 1:
            result["p"] = result["p"] - 64
        return result

    monkeypatch.setattr(loop.modelrun, "run", run)
    with pytest.raises(WaveError):
        loop.model_step(tmp_path, "params.txt", GAINS, 33, 17, -512, log, 9)


def local_params():
    params = {"vnom": 0.7, "t0_ps": 100.0, "kf_ps": 0.5, "ks": 2.0}
    params.update({f"w{bit}_ps": float(2 ** bit) for bit in range(8)})
    return params


def test_local_fit_puts_the_model_through_both_periods():
    params = local_params()
    # C = 25 puts every node on code 5, which adds 5 ps; 110 ps at fine 10
    # and 114 ps at fine 18
    t0, kf = loop.local_fit(params, [(25, 10, 110e-12), (25, 18, 114e-12)])
    assert kf == pytest.approx(0.5)
    assert t0 == pytest.approx(100.0)
    # 114.5 and 116.5 ps: a quarter ps a code, 107 ps less the bank and 2.5 ps
    t0, kf = loop.local_fit(params, [(25, 18, 116.5e-12), (25, 10, 114.5e-12)])
    assert (t0, kf) == pytest.approx((107.0, 0.25))
    for fine, period in ((10, 114.5e-12), (18, 116.5e-12)):
        assert loop.model_period(dict(params, t0_ps=t0, kf_ps=kf), 25, fine) == pytest.approx(period)


def test_local_fit_over_two_codes_takes_the_bank_step():
    params = local_params()
    # C = 27 puts nodes 3 and 4 on code 6, 0.4 ps above C = 25; periods made
    # with t0 101 ps and kf 0.3 ps fit exactly
    points = [(code, fine, 1e-12 * (101.0 + 0.3 * fine + loop.bank_ps(params, code)))
              for code in (25, 27) for fine in (8, 16)]
    assert loop.bank_ps(params, 27) - loop.bank_ps(params, 25) == pytest.approx(0.4)
    for order in (1, -1):
        assert loop.local_fit(params, points[::order]) == pytest.approx((101.0, 0.3))


def test_local_fit_rejects_a_falling_or_swapped_bank():
    with pytest.raises(WaveError):
        loop.local_fit(local_params(), [(25, 10, 114e-12), (25, 18, 110e-12)])
    with pytest.raises(WaveError):
        loop.local_fit(local_params(), [(25, 10, 110e-12)])
    with pytest.raises(WaveError):
        loop.local_fit(local_params(), [(25, 10, 110e-12), (25, 18, 114e-12), (27, 12, 112e-12)])


def test_write_local_replaces_only_offset_and_gain(tmp_path):
    source = tmp_path / "params.txt"
    source.write_text("# fitted\nvnom 0.7\nt0_ps 188.8\nw0_ps 4.7\nkf_ps 0.356\nks 1.9\n")
    path = loop.write_local(tmp_path / "local.txt", source, 190.25, 0.3125, "refit")
    text = path.read_text().splitlines()
    assert text[0] == "# refit"
    assert text[1:] == ["# fitted", "vnom 0.7", "t0_ps       190.25", "w0_ps 4.7",
                        "kf_ps       0.3125", "ks 1.9"]


@pytest.mark.parametrize("body", ["vnom 0.7\nt0_ps 188.8\n",
                                  "t0_ps 1\nt0_ps 2\nkf_ps 0.3\n"])
def test_write_local_fails_without_one_of_each(tmp_path, body):
    source = tmp_path / "params.txt"
    source.write_text(body)
    with pytest.raises(SimError):
        loop.write_local(tmp_path / "local.txt", source, 190.0, 0.3, "refit")


def lock_log(u_int, coarse, locked):
    n = len(u_int)
    return {"cycle": np.arange(n), "u_int": np.asarray(u_int, dtype=float),
            "coarse": np.asarray(coarse), "locked": np.asarray(locked)}


def test_lock_codes_mean_of_the_integrator():
    n = loop.LOCK_MEAN + 40
    # integrator alternates 14.5 and 15.5 codes in the tail, 3 codes before it
    u_int = [96] * 40 + [464, 496] * (loop.LOCK_MEAN // 2)
    lock = loop.lock_codes(lock_log(u_int, [31] * n, [0] * 40 + [1] * loop.LOCK_MEAN))
    assert lock["coarse"] == 31
    assert lock["fine_mean"] == pytest.approx(15.0)
    assert lock["fine"] == 15


@pytest.mark.parametrize("change", ["unlocked", "coarse", "short"])
def test_lock_codes_reject_an_unsettled_tail(change):
    n = loop.LOCK_MEAN
    coarse, locked, u_int = [31] * n, [1] * n, [480] * n
    if change == "unlocked":
        locked[-3] = 0
    elif change == "coarse":
        coarse[5] = 32
    else:
        coarse, locked, u_int = coarse[1:], locked[1:], u_int[1:]
    with pytest.raises(WaveError):
        loop.lock_codes(lock_log(u_int, coarse, locked))


def test_model_period_sums_the_weights():
    params = {"vnom": 0.7, "t0_ps": 100.0, "kf_ps": 0.5}
    params.update({f"w{bit}_ps": float(2 ** bit) for bit in range(8)})
    assert loop.model_period(params, 0, 0) == pytest.approx(100e-12)
    assert loop.model_period(params, 25, 2) == pytest.approx(106e-12)
    assert loop.model_period(params, 640, 31) == pytest.approx(243.5e-12)
    # one node a code up adds a fifth of the all-node step
    assert loop.model_period(params, 26, 2) == pytest.approx(106.2e-12)
    # node 4 alone carries 127 to 128: 128 - 127 = 1 ps a node, a fifth of it
    assert loop.model_period(params, 636, 0) - loop.model_period(params, 635, 0) == \
        pytest.approx(0.2e-12)


@pytest.mark.parametrize("coarse, nodes", [(0, [0] * 5), (640, [128] * 5),
                                           (639, [127, 128, 128, 128, 128]),
                                           (1275, [255] * 5), (3, [0, 0, 1, 1, 1])])
def test_node_codes_sum_to_c(coarse, nodes):
    assert loop.node_codes(coarse) == nodes and sum(nodes) == coarse


@pytest.mark.parametrize("coarse", [-1, 1276])
def test_node_codes_reject_a_code_outside_the_range(coarse):
    with pytest.raises(WaveError):
        loop.node_codes(coarse)


# ----------------------------------------------------------------------------
# loop code check
# ----------------------------------------------------------------------------

CODE_TIME = np.arange(0.0, 12.5e-9, 5e-12)


def code_case(codes, fines, gate_codes=None, gate_fines=None):
    """Log rows at 0, 4 and 8 ns and bank gates holding the given codes."""
    gate_codes = gate_codes or codes
    gate_fines = gate_fines or fines
    rows = len(codes)
    log = {"cycle": np.arange(rows), "time_ps": 4000 * np.arange(rows),
           "coarse": np.array([sum(loop.node_codes(code)) for code in codes]),
           "fine": np.array(fines)}
    for node in range(5):
        log[f"node{node}"] = np.array([loop.node_codes(code)[node] for code in codes])
    changes = 4e-9 * np.arange(1, rows) + 0.5e-9
    wave = {}
    for node in range(5):
        values = [loop.node_codes(code)[node] for code in gate_codes]
        for bit in range(8):
            levels = [(value >> bit) & 1 for value in values]
            wave[f"c{node}_{bit}"] = logic_wave(CODE_TIME, changes, levels[1:], levels[0])
    for unit in range(31):
        levels = [1 if unit < fine else 0 for fine in gate_fines]
        wave[f"f{unit}"] = logic_wave(CODE_TIME, changes, levels[1:], levels[0])
    return log, wave


def test_code_check_clean():
    log, wave = code_case([639, 640, 643], [16, 17, 3])
    assert loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None)) == 0


@pytest.mark.parametrize("gates", [[639, 640, 644], [639, 641, 643]])
def test_code_check_counts_one_wrong_node(gates):
    # one step of C moves one node, so one node's gates are wrong
    log, wave = code_case([639, 640, 643], [16, 17, 3], gate_codes=gates)
    assert loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None)) == 1


def test_code_check_counts_the_fine_bank():
    log, wave = code_case([639, 640, 643], [16, 17, 3], gate_fines=[16, 17, 4])
    assert loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None)) == 1


def test_code_check_counts_node_codes_that_are_not_staggered():
    # gates follow the logic's node codes, which sum to C but are not its
    # staggered codes
    log, wave = code_case([640, 640], [16, 16])
    log["node0"] = np.array([128, 129])
    log["node4"] = np.array([128, 127])
    wave["c0_0"] = logic_wave(CODE_TIME, [4.5e-9], [1], 0)
    for bit in range(7):
        wave[f"c4_{bit}"] = logic_wave(CODE_TIME, [4.5e-9], [1], 0)
    wave["c4_7"] = logic_wave(CODE_TIME, [4.5e-9], [0], 1)
    assert loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None)) == 1


def test_code_check_missing_gate_fails():
    log, wave = code_case([639, 640], [16, 17])
    del wave["c3_7"]
    with pytest.raises(KeyError):
        loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None))


def test_code_check_without_a_sample_fails():
    log, wave = code_case([639, 640], [16, 17])
    log["time_ps"] = log["time_ps"] + 20000
    with pytest.raises(WaveError):
        loop.code_check(log, CODE_TIME, wave, VDD, slice(0, None))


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
                                           ("ff", "3.300e-12")])
def test_loop_deck_step_by_process(process, step):
    corner = SimpleNamespace(params={"fref": "250e6", "process": process},
                             includes=lambda *extra, seed=None: ".include header.spice")
    lines = loop.deck(corner, {"coarse": 31}, "in_lock_log.txt", 46).splitlines()
    assert f".tran {step} 1.920000e-07 uic" in lines


def test_step_run_stops_after_the_last_compared_cycle(monkeypatch):
    monkeypatch.setattr(loop, "RESTART", 5)
    monkeypatch.setattr(loop, "STEP_SETTLE", 4)
    monkeypatch.setattr(loop, "STEP_CYCLES", 20)
    # last compared row 28, its edge at 1 + 28 * 4 ns, sampled 3 ns later
    assert loop.step_stop(4e-9) == pytest.approx(116.5e-9)
    corner = SimpleNamespace(params={"fref": "250e6", "process": "tt"},
                             includes=lambda *extra, seed=None: ".include header.spice")
    lines = loop.deck(corner, {"coarse": 31}, "in_lock_log.txt", 29,
                      loop.step_stop(4e-9)).splitlines()
    assert ".tran 3.300e-12 1.165000e-07 uic" in lines
    # the reference of the deck starts where step_stop counts from
    source = next(line for line in lines if line.startswith("vref "))
    assert source.split("pulse(")[1].split()[2] == f"{loop.REF_START * 1e9:g}n"


def test_loop_deck_cosim_delay_exceeds_the_step():
    # a delay under the step makes d_cosim cut the step at every edge
    corner = SimpleNamespace(params={"fref": "250e6"},
                             includes=lambda *extra, seed=None: ".include header.spice")
    text = loop.deck(corner, {"coarse": 31, "p0": 128}, "in_lock_log.txt", 46)
    model = next(line for line in text.splitlines() if line.startswith(".model ctrl d_cosim"))
    delay = re.search(r"\bdelay=(\d+(?:\.\d+)?)p\b", model)
    assert delay and float(delay.group(1)) * 1e-12 > float(loop.STEP)
    assert all(float(delay.group(1)) * 1e-12 > float(step) for step in loop.STEP_FAST.values())
    assert '"+p0=128"' in model and '"+log+in_lock_log.txt"' in model


# ----------------------------------------------------------------------------
# loop refit at the lock code
# ----------------------------------------------------------------------------

def refit_case(monkeypatch, tmp_path, locks):
    """refit_at_lock with the ring measurements and cold starts stubbed; the
    refitted model's cold starts lock on the codes of `locks` in turn."""
    source = tmp_path / "params.txt"
    source.write_text("t0_ps 100\nkf_ps 0.5\n" + "".join(f"w{bit}_ps {2 ** bit}\n"
                                                         for bit in range(8)))
    measured, queue = [], list(locks)

    def transistor_local(corner, folder, name, params, coarse, fine):
        measured.append(coarse)
        fines = [fine - 4, fine, fine + 4]
        # target (1/3 GHz) at fine 15 on code 159, 3 codes lower a step of C
        return fines, [1e-12 * (1e12 / 3e9 + 0.25 * (code - 15 + 3 * (coarse - 159)))
                       for code in fines]

    def cold_start(folder, params, name):
        return {"coarse": queue.pop(0), "fine": 15, "fine_mean": 15.0}, {"gain": 1}

    monkeypatch.setattr(loop, "transistor_local", transistor_local)
    monkeypatch.setattr(loop, "cold_start", cold_start)
    monkeypatch.setattr(loop.model, "read_params", lambda path: local_params())
    corner = SimpleNamespace(params={"fref": "250e6"})
    return corner, source, measured


def test_refit_ends_on_a_code_it_measured(monkeypatch, tmp_path):
    # the refit at 157 moves the lock to 159, and the refit through both
    # codes locks back on 157, which is measured
    corner, source, measured = refit_case(monkeypatch, tmp_path, [159, 157])
    _, lock, _, ring_fine, stepped = loop.refit_at_lock(corner, tmp_path, source,
                                               {"coarse": 157, "fine": 15})
    assert measured == [157, 159] and lock["coarse"] == 157
    # the ring's own fine code is read on the code the model locked on
    assert ring_fine == pytest.approx(21.0)
    # the step comparison's model goes through code 157 alone, so it meets
    # the target at the ring's own fine code there
    values = dict(line.split() for line in stepped.read_text().splitlines()
                  if not line.startswith("#"))
    assert float(values["kf_ps"]) == pytest.approx(0.25)
    period = float(values["t0_ps"]) + 0.25 * 21.0 + loop.bank_ps(local_params(), 157)
    assert period == pytest.approx(1e12 / 3e9)


def test_refit_stays_on_the_first_code(monkeypatch, tmp_path):
    corner, source, measured = refit_case(monkeypatch, tmp_path, [159])
    _, lock, _, ring_fine, stepped = loop.refit_at_lock(corner, tmp_path, source,
                                               {"coarse": 159, "fine": 15})
    assert measured == [159] and lock["coarse"] == 159
    assert ring_fine == pytest.approx(15.0)


def test_refit_that_keeps_moving_fails(monkeypatch, tmp_path):
    corner, source, measured = refit_case(monkeypatch, tmp_path, [158, 159, 160, 161])
    with pytest.raises(WaveError):
        loop.refit_at_lock(corner, tmp_path, source, {"coarse": 157, "fine": 15})
    assert measured == [157, 158, 159]
