# ----------------------------------------------------------------------------
# test_model_bench.py  Unit tests of the model bench measurements
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import blocks  # noqa: E402
import loopmath  # noqa: E402
import model  # noqa: E402
import modelrun  # noqa: E402
import ring  # noqa: E402
import sim  # noqa: E402
from loopmath import LoopError  # noqa: E402
from modelrun import RunError  # noqa: E402
from waves import ShortWindow, WaveError  # noqa: E402

FREF = 250e6
PERIOD_PS = 4000.0
END = {"kp_m": 37, "kp_s": 6, "ki_m": 47, "ki_s": 14, "span": 12, "gain": 91,
       "target": 768, "losses": 0, "state": 4}
TYPICAL = loopmath.gains(END)


# ----------------------------------------------------------------------------
# Log builders
# ----------------------------------------------------------------------------

def first_order_bandwidth(k, fref=FREF):
    """-3 dB of y[n] = y[n-1] + k*(x[n-1] - y[n-1]), closed form."""
    cosine = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
    return math.acos(cosine) / (2 * math.pi) * fref


def make_log(ring, reference=None, target=768, **columns):
    """Log from ring cycles per reference cycle, one value per interval.

    reference gives the reference frequency of each interval (default FREF).
    Other columns take one value per row (len(ring) + 1 rows).
    """
    ring = np.asarray(ring, dtype=float)
    rows = len(ring) + 1
    reference = np.full(len(ring), FREF) if reference is None else np.asarray(reference)
    time = np.concatenate([[9031.0], 9031.0 + np.cumsum(1e12 / reference)])
    phase = np.concatenate([[10.0], 10.0 + np.cumsum(ring)])
    log = {"cycle": np.arange(rows), "time_ps": time,
           "state": np.full(rows, modelrun.LOCKED), "locked": np.ones(rows, dtype=int),
           "cal_fail": np.zeros(rows, dtype=int), "coarse": np.full(rows, 31),
           "fine": np.full(rows, 13), "p": np.zeros(rows, dtype=int),
           "pf": np.zeros(rows, dtype=int), "u_int": np.full(rows, 416),
           "ring_phase": phase, "leaf_phase": phase - 0.2,
           "fref_hz": np.concatenate([reference, reference[-1:]])}
    for name, values in columns.items():
        log[name] = np.asarray(values)
    log["end"] = dict(END, target=target)
    return log


def write_log(path, log):
    lines = [" ".join(modelrun.COLUMNS)]
    for row in range(len(log["cycle"])):
        lines.append(" ".join(f"{log[name][row]:.6f}" if name in modelrun.REAL
                              else str(int(log[name][row])) for name in modelrun.COLUMNS))
    lines.append("# end " + " ".join(f"{key}={value}" for key, value in log["end"].items()))
    path.write_text("\n".join(lines) + "\n")
    return path


def square_reference(cycles, ppm, period, at):
    reference = np.full(cycles, FREF)
    for k in range(at, cycles):
        sign = 1 if ((k - at) // period) % 2 == 0 else -1
        reference[k] = FREF * (1 + sign * ppm * 1e-6)
    return reference


def loop_log(alpha, ppm=2500, period=112, at=300, periods=24, target=768):
    """Ring frequency of the linear loop at alpha times the typical gain."""
    cycles = at + 2 * periods * period
    reference = square_reference(cycles, ppm, period, at)
    _, y = loopmath.step(target, reference / FREF - 1, **dict(TYPICAL, G=alpha * TYPICAL["G"]))
    ring = 4 * target / 256 * (1 + y) * FREF / reference
    return make_log(ring, reference, target)


def linear_transfers(alpha, halves=model.TONE_HALVES):
    transfers = {}
    for half in halves:
        periods = math.ceil(2048 / (2 * half))
        log = loop_log(alpha, period=half, periods=periods + 4)
        value, _ = modelrun.tone_transfer(log, 300 + 8 * half, half, periods)
        transfers[FREF / (2 * half)] = [value]
    return transfers


def dft_bandwidth(response, fref=FREF):
    impulse = np.diff(response, prepend=0.0)
    f = np.linspace(1e4, fref / 2, 20000)
    gain = np.abs(np.exp(-2j * np.pi * np.outer(f / fref, np.arange(len(impulse)))) @ impulse)
    return loopmath.minus_3db(f, gain)


# ----------------------------------------------------------------------------
# Linear loop equations
# ----------------------------------------------------------------------------

def test_first_order_closed_form():
    # proportional only, no IIR, one cycle: y = k z^-1/(1 - (1-k) z^-1), k = 8*G*kp
    loop = {"G": 0.0025, "kp": 5.0, "ki": 0.0, "latency": 1, "iir_shift": 0}
    k = 8 * 0.0025 * 5.0
    assert loopmath.bandwidth_mhz(FREF, **loop) == pytest.approx(
        first_order_bandwidth(k) / 1e6, rel=2e-3)


def test_factor_two_gain_moves_bandwidth():
    loop = {"G": 0.0025, "kp": 2.0, "ki": 0.0, "latency": 1, "iir_shift": 0}
    single = loopmath.bandwidth_mhz(FREF, **loop)
    double = loopmath.bandwidth_mhz(FREF, **dict(loop, G=0.005))
    assert double / single == pytest.approx(2.0, rel=0.1)
    typical = loopmath.bandwidth_mhz(FREF, **TYPICAL)
    assert 0.7 < typical < 1.3
    assert loopmath.bandwidth_mhz(FREF, **dict(TYPICAL, G=2 * TYPICAL["G"])) > 1.5 * typical


def test_gains_from_end_line():
    assert TYPICAL["kp"] == 37 / 64
    assert TYPICAL["ki"] == 47 / 2 ** 14
    assert TYPICAL["G"] == pytest.approx(91 / (31 * 896))


@pytest.mark.parametrize("end", [
    {key: value for key, value in END.items() if key != "gain"},
    {key: value for key, value in END.items() if key != "kp_s"},
    dict(END, ki_m="x"),
    dict(END, gain=0),
    None,
])
def test_gains_refuse_missing_or_garbled(end):
    with pytest.raises(LoopError):
        loopmath.gains(end)


def test_bad_loop_settings_fail():
    with pytest.raises(LoopError):
        loopmath.bandwidth_mhz(FREF, **dict(TYPICAL, G=float("nan")))
    with pytest.raises(LoopError):
        loopmath.bandwidth_mhz(FREF, latency=0, **TYPICAL)
    with pytest.raises(LoopError):
        loopmath.bandwidth_mhz(-1.0, **TYPICAL)


def test_step_sign_and_final_value():
    # a faster reference leaves the ring slow, so p goes negative first
    p, y = loopmath.step(768, np.full(3000, 1e-3), **TYPICAL)
    assert p.min() < -10 and p.max() < 1
    assert y[-1] == pytest.approx(1e-3, rel=1e-3)
    assert y.max() > 1.05e-3


def test_time_response_agrees_with_transfer():
    p, y = loopmath.step(768, np.ones(2048), **TYPICAL)
    assert dft_bandwidth(y) / 1e6 == pytest.approx(loopmath.bandwidth_mhz(FREF, **TYPICAL), rel=0.01)


def test_longer_latency_lowers_margin():
    short = np.abs(loopmath.closed_loop(np.linspace(1e5, 5e6, 200), FREF, latency=3, **TYPICAL))
    long = np.abs(loopmath.closed_loop(np.linspace(1e5, 5e6, 200), FREF, latency=9, **TYPICAL))
    assert long.max() > short.max()


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def test_read_log_round_trip(tmp_path):
    log = make_log(np.full(20, 12.0))
    read = modelrun.read_log(write_log(tmp_path / "run.log", log))
    assert read["end"] == END
    assert read["coarse"].dtype.kind == "i"
    assert np.allclose(read["ring_phase"], log["ring_phase"])


@pytest.mark.parametrize("change", ["header", "field", "garble", "end", "fraction", "order",
                                    "coarse", "fine"])
def test_read_log_refuses_bad_logs(tmp_path, change):
    path = write_log(tmp_path / "run.log", make_log(np.full(20, 12.0)))
    lines = path.read_text().splitlines()
    if change == "header":
        lines[0] = lines[0].replace("fine", "fin")
    elif change == "field":
        lines[5] += " 7"
    elif change == "garble":
        lines[5] = lines[5].replace("31", "3x", 1)
    elif change == "end":
        lines = lines[:-1]
    elif change == "fraction":
        fields = lines[5].split()
        fields[5] = "31.5"
        lines[5] = " ".join(fields)
    elif change == "order":
        lines[5], lines[6] = lines[6], lines[5]
    elif change in ("coarse", "fine"):
        fields = lines[5].split()
        fields[modelrun.COLUMNS.index(change)] = "1276" if change == "coarse" else "32"
        lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError):
        modelrun.read_log(path)


def test_read_log_takes_every_code_of_c(tmp_path):
    coarse = np.linspace(0, 1275, 21).astype(int)
    fine = np.linspace(0, 31, 21).astype(int)
    log = make_log(np.full(20, 12.0), coarse=coarse, fine=fine)
    read = modelrun.read_log(write_log(tmp_path / "run.log", log))
    assert np.array_equal(read["coarse"], coarse) and np.array_equal(read["fine"], fine)


@pytest.mark.parametrize("preset", [(1276, 16, 0), (640, 32, 0), (-1, 16, 0), (640, -1, 0),
                                    (640, 16), (640.0, 16, 0), "640,16,0", None])
def test_preset_out_of_range_or_garbled_fails(tmp_path, preset):
    with pytest.raises(RunError, match="preset"):
        modelrun.run(tmp_path, "cold", tmp_path / "params.txt", preset=preset)


def test_preset_in_range_passes_the_check():
    for preset in ((0, 0, 0), (640, 16, -64), (1275, 31, 128)):
        modelrun.check_preset(preset)


def test_read_log_missing_file(tmp_path):
    with pytest.raises(RunError):
        modelrun.read_log(tmp_path / "none.log")


def test_end_line_garbled():
    with pytest.raises(RunError):
        modelrun.parse_end("# end kp_m=37 gain")
    with pytest.raises(RunError):
        modelrun.parse_end("# end kp_m=3.5")


def test_plusargs_and_missing_build(tmp_path, monkeypatch):
    assert modelrun.plusarg("preset", (31, 13, -64)) == "+preset=31,13,-64"
    assert modelrun.plusarg("retarget", [(100, 768), (900, 384)]) == "+retarget=100:768,900:384"
    with pytest.raises(RunError):
        modelrun.run(tmp_path, "cold", tmp_path / "params.txt")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(RunError):
        modelrun.build(tmp_path)


# ----------------------------------------------------------------------------
# Analyses
# ----------------------------------------------------------------------------

def test_lock_time():
    locked = np.zeros(301, dtype=int)
    locked[100:] = 1
    log = make_log(np.full(300, 12.0), locked=locked)
    assert modelrun.lock_time_us(log) == pytest.approx(101 * 4e-3)
    with pytest.raises(RunError):
        modelrun.lock_time_us(make_log(np.full(300, 12.0), locked=np.zeros(301, dtype=int)))


@pytest.mark.parametrize("scale, error", [(1.001, 0.1), (0.998, -0.2)])
def test_freq_error_known_answer(scale, error):
    cycles = 7000
    locked = np.zeros(cycles + 1, dtype=int)
    locked[300:] = 1
    ring = np.full(cycles, 12.0 * scale)
    ring[:300] = 13.0
    log = make_log(ring, locked=locked)
    assert modelrun.freq_error_pct(log) == pytest.approx(error, abs=1e-6)


def test_tail_error_takes_the_end_of_the_run():
    ring = np.concatenate([np.full(3000, 13.0), np.full(7000, 12.0 * 0.999)])
    log = make_log(ring, locked=np.zeros(10001, dtype=int))
    assert modelrun.tail_error_pct(log) == pytest.approx(-0.1, abs=1e-6)
    short = make_log(np.full(100, 12.0 * 1.002), locked=np.zeros(101, dtype=int))
    assert modelrun.tail_error_pct(short) == pytest.approx(0.2, abs=1e-6)


def test_freq_error_refuses_short_or_lost_lock():
    with pytest.raises(RunError):
        modelrun.freq_error_pct(make_log(np.full(6000, 12.0)))
    locked = np.ones(7001, dtype=int)
    locked[5000] = 0
    with pytest.raises(RunError):
        modelrun.freq_error_pct(make_log(np.full(7000, 12.0), locked=locked))
    with pytest.raises(RunError):
        modelrun.freq_error_pct(make_log(np.full(7000, 12.0)), target=900)


@pytest.mark.parametrize("first, second", [(18.0, 17.0), (17.0, 18.0)])
def test_max_search_both_orders(first, second):
    ring = np.full(100, 12.0)
    ring[20], ring[40] = first, second
    ring[80] = 30.0
    state = np.full(101, modelrun.TRIM)
    state[10:50] = modelrun.SEARCH
    log = make_log(ring, state=state)
    assert modelrun.max_search_ghz(log) == pytest.approx(18.0 * FREF / 1e9)
    with pytest.raises(RunError):
        modelrun.max_search_ghz(make_log(ring))


@pytest.mark.parametrize("half", [448, 112, 56])
def test_tone_transfer_known_loop(half):
    log = loop_log(1.0, period=half, periods=40)
    value, carries = modelrun.tone_transfer(log, 300 + 16 * half, half, 16)
    truth = loopmath.closed_loop([FREF / (2 * half)], FREF, **TYPICAL)[0]
    assert abs(value - truth) < 0.01 * abs(truth) and carries == 0
    # a loop of twice the gain reads apart
    double = modelrun.tone_transfer(loop_log(2.0, period=half, periods=40),
                                    300 + 16 * half, half, 16)[0]
    assert abs(abs(double) - abs(truth)) > 0.05


@pytest.mark.parametrize("alpha", [1.0, 2.0, 0.5])
def test_bandwidth_known_loop(alpha):
    bandwidth, magnitude = modelrun.transfer_bandwidth_mhz(linear_transfers(alpha))
    assert len(magnitude) == len(model.TONE_HALVES)
    truth = loopmath.bandwidth_mhz(FREF, **dict(TYPICAL, G=alpha * TYPICAL["G"]))
    assert bandwidth == pytest.approx(truth, rel=0.05)
    if alpha != 1.0:
        assert abs(math.log(bandwidth / loopmath.bandwidth_mhz(FREF, **TYPICAL))) > 0.4


def test_bandwidth_averages_noise():
    rng = np.random.default_rng(7)
    transfers = {}
    for half in (448, 224, 160, 112, 88):
        values = transfers[FREF / (2 * half)] = []
        for _ in range(4):
            log = loop_log(1.0, period=half, periods=12)
            log["ring_phase"] = log["ring_phase"] + rng.uniform(-0.3, 0.3, len(log["ring_phase"]))
            values.append(modelrun.tone_transfer(log, 300 + 4 * half, half, 8)[0])
    bandwidth, _ = modelrun.transfer_bandwidth_mhz(transfers)
    assert bandwidth == pytest.approx(loopmath.bandwidth_mhz(FREF, **TYPICAL), rel=0.1)


def test_bandwidth_refuses_flat_wrong_or_unlocked_runs():
    with pytest.raises(RunError):
        modelrun.tone_transfer(make_log(np.full(2000, 12.0)), 300, 112, 4)
    log = loop_log(1.0)
    log["locked"][1000] = 0
    with pytest.raises(RunError):
        modelrun.tone_transfer(log, 300 + 4 * 112, 112, 8)
    with pytest.raises(RunError):
        modelrun.tone_transfer(loop_log(1.0), 300 + 4 * 112, 112, 40)
    # a window that is not whole periods of the modulation
    with pytest.raises(RunError):
        modelrun.tone_transfer(loop_log(1.0), 300 + 4 * 112, 150, 4)
    with pytest.raises(RunError):
        modelrun.transfer_bandwidth_mhz({})
    with pytest.raises(RunError):
        modelrun.transfer_bandwidth_mhz({1e5: [1.0], 2e5: [1.0], 3e5: []})
    with pytest.raises(RunError):
        modelrun.transfer_bandwidth_mhz({1e5: [1.0], 2e5: [0.9], 3e5: [0.8]})
    with pytest.raises(RunError):
        modelrun.transfer_bandwidth_mhz({1e5: [-1.0], 2e5: [-0.9], 3e5: [-0.2]})


@pytest.mark.parametrize("first, second", [(1.006, 1.004), (1.004, 1.006)])
def test_droop_overshoot_both_orders(first, second):
    ring = np.full(600, 12.0)
    ring[100:150] = 12.0 * 0.97
    ring[140] = 12.0 * 1.05     # inside the droop, not counted
    ring[200], ring[300] = 12.0 * first, 12.0 * second
    log = make_log(ring)
    log["leaf_phase"] = log["ring_phase"]
    assert modelrun.droop_overshoot_pct(log, 150) == pytest.approx(0.6, abs=1e-6)


def test_droop_losses_and_carries():
    locked = np.ones(601, dtype=int)
    locked[120:130] = 0
    coarse = np.full(601, 31)
    coarse[140:] = 32           # during the droop, not counted
    coarse[300:] = 33
    coarse[400:] = 32
    log = make_log(np.full(600, 12.0), locked=locked, coarse=coarse)
    assert modelrun.droop_losses(log, 100, 150) == 3
    with pytest.raises(RunError):
        modelrun.droop_losses(log, 125, 150)


@pytest.mark.parametrize("old, new", [(768, 384), (384, 768)])
def test_retarget_against_higher_target(old, new):
    ring = np.full(800, 6.0)
    ring[300:400] = 12.0 * 1.002
    ring[600:] = 12.0 * 1.01    # after relock, not counted
    state = np.full(801, modelrun.LOCKED)
    state[105:500] = modelrun.RETARGET
    log = make_log(ring, state=state)
    log["leaf_phase"] = log["ring_phase"]
    assert modelrun.retarget_overshoot_pct(log, 100, old, new) == pytest.approx(0.2, abs=1e-6)
    state[105:] = modelrun.RETARGET
    with pytest.raises(RunError):
        modelrun.retarget_overshoot_pct(make_log(ring, state=state), 100, old, new)


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------

WEIGHTS = [4.8, 9.2, 18.0, 35.7, 71.4, 142.8, 286.2, 574.5]


def known_period(code, fine):
    """Sum law: each node with bit k set adds a fifth of the all-node weight."""
    nodes = [(code + node) // 5 for node in range(5)]
    bank = sum(w * sum(n >> bit & 1 for n in nodes) / 5 for bit, w in enumerate(WEIGHTS))
    return 1e-12 * (188.8 + bank + 0.356 * fine)


def test_node_codes_stagger_by_one():
    assert blocks.node_codes(0) == [0] * 5
    assert blocks.node_codes(640) == [128] * 5
    assert blocks.node_codes(639) == [127, 128, 128, 128, 128]
    assert blocks.node_codes(1) == [0, 0, 0, 0, 1]
    assert blocks.node_codes(1275) == [255] * 5
    for code in range(1275):
        step = np.subtract(blocks.node_codes(code + 1), blocks.node_codes(code))
        assert sum(blocks.node_codes(code)) == code and sorted(step) == [0, 0, 0, 0, 1]
    for code in (-1, 1276):
        with pytest.raises(WaveError):
            blocks.node_codes(code)


def test_design_row_shares_of_nodes():
    assert blocks.design_row(1, 7) == [1.0, 0.2] + [0.0] * 7 + [7.0]
    assert blocks.design_row(639, 0) == pytest.approx([1.0] + [0.2] * 7 + [0.8, 0.0])
    assert blocks.design_row(5 * 193, 0) == [1.0, 1, 0, 0, 0, 0, 0, 1, 1, 0.0]


def test_fit_and_held_out_settings_are_staggered():
    for settings in (blocks.FIT, blocks.SPREAD, blocks.SUPPLY):
        assert any(code % 5 for code, _ in settings)
        assert any(code % 5 == 0 for code, _ in settings)
        assert all(0 <= code <= blocks.C_TOP and 0 <= fine <= 31 for code, fine in settings)


def test_linear_fit_recovers_weights():
    periods = {setting: known_period(*setting) for setting in blocks.FIT}
    period = blocks.linear_fit(periods)
    for setting in [(155, 16), (527, 7), (1001, 30), (639, 0)]:
        assert period(*setting) == pytest.approx(known_period(*setting), rel=1e-9)
    assert blocks.code_for(period, 3.0e9) == min(
        range(1276), key=lambda code: abs(known_period(code, 16) - 1 / 3.0e9))
    assert blocks.code_for(period, 0.1e9) == 1275
    with pytest.raises(WaveError):
        blocks.linear_fit({(0, 0): 1e-10, (5, 0): 2e-10})


def test_held_out_settings():
    period = blocks.linear_fit({setting: known_period(*setting) for setting in blocks.FIT})
    rows = blocks.held_out(period, extra=[(387, 5)])
    assert (387, 5) in rows and len(rows) >= 6
    assert not set(rows) & set(blocks.FIT)
    assert (blocks.code_for(period, 1.5e9), 16) in rows
    with pytest.raises(WaveError):
        blocks.held_out(period, extra=[(1276, 0)])


def test_held_out_without_the_spread_keeps_the_band_edges():
    period = blocks.linear_fit({setting: known_period(*setting) for setting in blocks.FIT})
    rows = blocks.held_out(period, spread=False)
    assert rows == sorted({(blocks.code_for(period, frequency), 16)
                           for frequency in blocks.EDGE_HZ})


@pytest.mark.parametrize("lean", [False, True])
def test_measure_runs_a_lean_table_for_the_shared_benches(monkeypatch, tmp_path, lean):
    runs = {}

    def bounded(corner, folder, name, rows, supply):
        return {setting: known_period(*setting) for setting in rows}

    def run_ring(corner, folder, name, rows, supply, slow, fast, *args, **options):
        runs[name] = (sorted(set(rows)), supply)
        return {setting: known_period(*setting) * (1.1 if supply < 0.7 else 1.0)
                for setting in rows}

    delays = {name: 10e-12 for name in ("t_rx_ps", "t_pre_ps", "t_j_ps", "t_cnt_ps",
                                        "t_shd_ps", "t_sync_ps", "t_leaf_ps")}
    monkeypatch.setattr(blocks, "run_ring_bounded", bounded)
    monkeypatch.setattr(blocks, "run_ring", run_ring)
    monkeypatch.setattr(blocks, "chain_deck", lambda *args: "")
    monkeypatch.setattr(blocks.sim, "run", lambda *args: "")
    monkeypatch.setattr(blocks.waves, "read_wrdata", lambda *args: (None, None))
    monkeypatch.setattr(blocks, "chain_delays", lambda *args: (dict(delays), True, {}))
    monkeypatch.setattr(blocks, "setup_time", lambda *args: {True: 2e-12, False: 4e-12})
    corner = SimpleCorner()
    table, _ = blocks.measure(corner, tmp_path, lean=lean)
    held, supply = runs["ring_held"], runs["ring_supply"]
    assert supply[1] == pytest.approx(0.7 - 0.035)
    if lean:
        assert len(held[0]) == 2 and supply[0] == blocks.LEAN_SUPPLY
    else:
        assert set(blocks.SPREAD) <= set(held[0]) and supply[0] == sorted(blocks.SUPPLY)
    roles = [row["role"] for row in table["ring"]]
    assert roles.count("held_out") == len(held[0])
    assert roles.count("fit") == len(blocks.FIT) + len(supply[0])
    assert table["delays_ps"]["t_setup_ps"] == pytest.approx(3.0)


class SimpleCorner:
    name, vdd, temp, cap_scale, wire_ff = "tt_0p70v_25c", 0.7, 25.0, 1.0, 0.15
    params = {"droop_v": "0.035"}


def test_latest_before():
    assert np.allclose(blocks.latest_before([1.0, 2.0, 3.0], [1.5, 3.2]), [0.5, 0.2])
    with pytest.raises(WaveError):
        blocks.latest_before([1.0, 2.0], [0.5])


@pytest.mark.parametrize("reverse", [False, True])
def test_setup_boundary(reverse):
    results = [(-20e-12, True, False), (-5e-12, True, False), (4e-12, True, True),
               (30e-12, True, True), (10e-12, False, False), (12e-12, False, True)]
    if reverse:
        results = results[::-1]
    assert blocks.boundary(results, True) == (-5e-12, 4e-12)
    assert blocks.boundary(results, False) == (10e-12, 12e-12)
    with pytest.raises(WaveError):
        blocks.boundary(results + [(20e-12, True, False)], True)
    with pytest.raises(WaveError):
        blocks.boundary([(1e-12, True, True)], True)


def fake_setup(monkeypatch, sampling_offset, later=None):
    """setup_brackets against a flop that takes data arriving before the
    estimate less sampling_offset, or less later from the second deck on;
    returns the names of the sweeps run."""
    runs = []

    class Corner:
        vdd = 0.7

    monkeypatch.setattr(blocks, "setup_deck", lambda corner, name, edges: (edges, None))
    monkeypatch.setattr(blocks.sim, "run", lambda folder, name, text: runs.append((name, text)))
    monkeypatch.setattr(blocks.waves, "read_wrdata", lambda path, probes: (None, None))

    def captured(t, wave, probes, edges, vdd):
        estimate = 1e-9
        offset = sampling_offset if later is None or len(runs) < 2 else later
        return [(estimate - time, rising, estimate - time > offset)
                for time, rising in edges]

    monkeypatch.setattr(blocks, "captured", captured)
    brackets = blocks.setup_brackets(Corner(), Path("."), 1e-9)
    return [name for name, _ in runs], brackets


def test_setup_sweep_inside_the_span_needs_no_wide_sweep(monkeypatch):
    names, brackets = fake_setup(monkeypatch, 10e-12)
    assert names == ["setup0", "setup1"]
    for low, high in brackets.values():
        assert low <= 10e-12 < high and high - low < 5e-12


@pytest.mark.parametrize("offset", [-200e-12, 250e-12])
def test_setup_sweep_outside_the_span_is_swept_again_wider(monkeypatch, offset):
    names, brackets = fake_setup(monkeypatch, offset)
    assert names == ["setup0", "setup0_wide", "setup1"]
    for low, high in brackets.values():
        assert low <= offset < high and high - low < 10e-12


def test_fine_setup_sweep_that_no_longer_brackets_is_run_wider(monkeypatch):
    names, brackets = fake_setup(monkeypatch, 10e-12, later=35e-12)
    assert names == ["setup0", "setup1", "setup1_wide"]
    for low, high in brackets.values():
        assert low <= 35e-12 < high


def test_setup_sweep_beyond_the_wide_span_fails(monkeypatch):
    with pytest.raises(WaveError):
        fake_setup(monkeypatch, 600e-12)


def square(t, rises, falls, vdd=0.7, edge=4e-12):
    """Logic wave with linear edges centred on the given crossing times."""
    level = np.zeros_like(t)
    events = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    for time, high in events:
        ramp = np.clip((t - time) / edge + 0.5, 0, 1)
        level = np.where(t >= time - edge / 2, ramp if high else 1 - ramp, level)
    return vdd * level


def write_wrdata(path, t, columns):
    path.write_text("".join(" ".join(f"{v:.13e}" for v in (time, *row)) + "\n"
                            for time, row in zip(t, np.column_stack(columns))))


def test_ring_periods_known_answer(tmp_path):
    rows = [(0, 0), (40, 0)]
    slow = lambda code, fine: 1e-9 * (0.3 + 0.0075 * code)
    starts, stop = [1e-9, 1e-9 + 4.2 * slow(0, 0)], 1e-9 + 4.2 * (slow(0, 0) + slow(40, 0))
    t = np.arange(0, stop, 0.5e-12)
    truth = [200e-12, 340e-12]
    phase = np.where(t < starts[1], t / truth[0], starts[1] / truth[0] + (t - starts[1]) / truth[1])
    osc = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    write_wrdata(tmp_path / "osc.txt", t, [osc])
    periods = blocks.ring_periods(tmp_path / "osc.txt", rows, starts, stop, 0.7, slow)
    assert periods == pytest.approx(truth, rel=1e-4)
    fast = lambda code, fine: 5 * slow(code, fine)
    with pytest.raises(ShortWindow):
        blocks.ring_periods(tmp_path / "osc.txt", rows, starts, stop, 0.7, fast)


def test_ring_periods_even_count_cancels_alternation(tmp_path):
    # periods alternate 0.5% either side of 300 ps, and the window holds
    # three of them, so an odd count would read 1 ps off
    rows = [(0, 0)]
    slow = lambda code, fine: 300e-12
    starts, stop = [0.0], 4.3 * 300e-12
    rises = np.cumsum([0.0] + [301.5e-12, 298.5e-12] * 4)
    t = np.arange(0, stop, 0.25e-12)
    phase = np.interp(t, rises, np.arange(len(rises)))
    osc = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    write_wrdata(tmp_path / "osc.txt", t, [osc])
    periods = blocks.ring_periods(tmp_path / "osc.txt", rows, starts, stop, 0.7, slow)
    assert periods[0] == pytest.approx(300e-12, rel=2e-4)


def chain_waves(inverting=True):
    t = np.arange(0, blocks.CHAIN_STOP, 0.25e-12)
    ref = [1.02e-9, 5.02e-9, 9.02e-9]
    osc_rise = np.arange(0.1e-9, blocks.CHAIN_STOP, 667e-12)
    osc_fall = osc_rise + 333e-12

    # Johnson state 33 ps after osc, div4 = j1 7 ps later
    j1 = (osc_rise[::4] + 33e-12, osc_rise[2::4] + 33e-12)
    j0 = (osc_rise[3::4] + 33e-12, osc_rise[1::4] + 33e-12)
    div4_rise = osc_rise[::4] + 40e-12
    div4_fall = osc_rise[2::4] + 40e-12

    # A 37 ps after div4 rises, B a copy of A 26 ps after div4 falls
    def gray_edges(prefix, clocks, delay):
        edges = {f"{prefix}{bit}": ([], []) for bit in (2, 1, 0)}
        count = 0
        for when in clocks:
            old, count = count ^ (count >> 1), (count + 1) % 8
            new = count ^ (count >> 1)
            for bit in (2, 1, 0):
                if (old ^ new) >> bit & 1:
                    edges[f"{prefix}{bit}"][0 if new >> bit & 1 else 1].append(when + delay)
        return edges

    gray = gray_edges("g", div4_rise, 37e-12)
    shadow = gray_edges("h", div4_fall[div4_fall > div4_rise[0]], 26e-12)
    sync = {name: ([], []) for name in blocks.SYNC_OUTPUTS}
    for name, clock in zip(("cg0", "cg1"), ref[1:]):
        sync[name][0].append(clock + 19e-12 + 25e-12)
    leaf = (osc_fall, osc_rise) if inverting else (osc_rise, osc_fall)
    columns = {"refs": square(t, ref, [r + 2e-9 for r in ref]),
               "clk_ref": square(t, [r + 19e-12 for r in ref], [r + 2e-9 for r in ref]),
               "osc": square(t, osc_rise, osc_fall),
               "div4": square(t, div4_rise, div4_fall),
               "j1": square(t, *j1), "j0": square(t, *j0),
               "leaf0": square(t, leaf[0] + 57e-12, leaf[1] + 57e-12)}
    columns.update({name: square(t, *edges) for name, edges in {**gray, **shadow, **sync}.items()})
    return t, {name: columns[name] for name in blocks.CHAIN}


@pytest.mark.parametrize("inverting", [True, False])
def test_chain_delays_known_answer(inverting):
    t, wave = chain_waves(inverting)
    delays, inverts, spans = blocks.chain_delays(t, wave, 0.7)
    assert inverts == inverting
    assert delays["t_rx_ps"] == pytest.approx(19e-12, abs=0.2e-12)
    assert delays["t_pre_ps"] == pytest.approx(40e-12, abs=0.2e-12)
    assert delays["t_j_ps"] == pytest.approx(33e-12, abs=0.2e-12)
    assert delays["t_cnt_ps"] == pytest.approx(37e-12, abs=0.2e-12)
    assert delays["t_shd_ps"] == pytest.approx(26e-12, abs=0.2e-12)
    assert delays["t_sync_ps"] == pytest.approx(25e-12, abs=0.2e-12)
    assert delays["t_leaf_ps"] == pytest.approx(57e-12, abs=0.2e-12)
    assert spans["j"] == pytest.approx((33e-12, 33e-12), abs=0.2e-12)


def test_chain_delays_tell_the_edges_of_div4_apart():
    # a shadow register that follows A on the rise of div4 changes more than
    # half a prescaled period after the last fall
    t, wave = chain_waves()
    wave["h2"], wave["h1"], wave["h0"] = wave["g2"], wave["g1"], wave["g0"]
    with pytest.raises(WaveError, match="shadow"):
        blocks.chain_delays(t, wave, 0.7)


def test_chain_delays_refuse_a_dead_counter():
    t, wave = chain_waves()
    wave["g2"] = wave["g1"] = wave["g0"] = np.zeros_like(t)
    with pytest.raises(WaveError):
        blocks.chain_delays(t, wave, 0.7)


def test_chain_delays_refuse_a_dead_prescaler_output():
    t, wave = chain_waves()
    wave["j1"] = wave["j0"] = np.zeros_like(t)
    with pytest.raises(WaveError, match="prescaler j"):
        blocks.chain_delays(t, wave, 0.7)


def test_consistent_delays():
    assert blocks.consistent([20e-12, 21e-12], "x") == pytest.approx(20.5e-12)
    with pytest.raises(WaveError):
        blocks.consistent([20e-12, 40e-12], "x")
    with pytest.raises(WaveError):
        blocks.consistent([], "x")


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_fit_figures():
    text = "fit: params.txt from 21 rows\nfit_error_pct = 0.4789\nfit_rms_pct = 0.0935\n"
    assert model.fit_figures(text) == {"fit_error_pct": 0.4789, "fit_rms_pct": 0.0935}
    with pytest.raises(sim.SimError):
        model.fit_figures("fit_error_pct = 0.4789\n")
    with pytest.raises(sim.SimError):
        model.fit_figures("fit_error_pct = x\nfit_rms_pct = 0.1\n")


def test_params_and_droop(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# generated\nvnom 0.7\nks 2.0\nt0_ps 188\n")
    params = model.read_params(path)
    assert model.droop_mv(params, 3) == pytest.approx(10.5)
    assert model.droop_mv(params, 4) == pytest.approx(14.0)
    path.write_text("vnom 0.7\n")
    with pytest.raises(sim.SimError):
        model.read_params(path)
    path.write_text("vnom 0.7 V\nks 2\n")
    with pytest.raises(sim.SimError):
        model.read_params(path)


@pytest.mark.parametrize("values", [[0.02, -0.05, 0.01], [0.01, -0.05, 0.02]])
def test_worst_both_orders(values):
    assert model.worst(values) == -0.05
    assert model.worst(values, key=lambda v: v) == 0.02
    assert model.lowest(values) == -0.05
    assert model.worst(values + [model.FAILED]) is model.FAILED
    assert model.lowest([]) is model.FAILED


def test_search_and_settled_codes():
    state = np.full(401, modelrun.LOCKED)
    state[10:100] = modelrun.SEARCH
    coarse = np.full(401, 128)
    coarse[60:] = 40
    coarse[100:] = 31
    fine = np.full(401, 13)
    fine[::2] = 14
    log = make_log(np.full(400, 12.0), state=state, coarse=coarse, fine=fine)
    assert model.search_code(log) == 31
    assert model.settled_codes(log) == (31, 14)
    coarse[-10] = 32
    with pytest.raises(RunError):
        model.settled_codes(make_log(np.full(400, 12.0), coarse=coarse))
    with pytest.raises(RunError):
        model.search_code(make_log(np.full(400, 12.0)))


@pytest.mark.parametrize("target, loop", [
    (768, TYPICAL),
    (384, loopmath.gains({"kp_m": 35, "kp_s": 4, "ki_m": 45, "ki_s": 12, "gain": 24}))])
def test_tone_plan_keeps_the_loop_linear(target, loop):
    for half in (448, 56):
        ppm = model.tone_plan(target, loop, half)
        x = np.where((np.arange(8192) // half) % 2 == 0, ppm * 1e-6, -ppm * 1e-6)
        p, y = loopmath.step(target, x, **loop)
        p_peak = np.max(np.abs(p[4096:]))
        fine = np.max(np.abs(y[4096:])) * target / (256 * loop["G"])
        assert max(p_peak / (model.P_SHARE * target), fine / model.FINE_SWING) == pytest.approx(
            1, abs=0.02)
    # the loop follows slow modulation and lets fast modulation through to p
    assert model.tone_plan(target, loop, 56) > 2 * model.tone_plan(target, loop, 448)
    assert model.window_cycles(768) == 6800


class FakeCorner:
    name, vdd, temp, cap_scale, wire_ff = "tt_0p70v_25c", 0.7, 25.0, 1.0, 0.15
    params = {"droop_v": "0.035"}

    def includes(self):
        return ".include header.spice\n.include cells.spice"


def test_ring_deck_drives_codes_through_resistors():
    rows = [(0, 0), (527, 16), (1275, 31)]
    text, starts, stop = blocks.ring_deck(FakeCorner(), "ring", rows, 0.7,
                                          blocks.slow_period, blocks.fast_period)
    assert text.count(" 500\n") == 40 and text.count(" 1k\n") == 31
    step = float(text.split(".tran ")[1].split()[0])
    assert step <= 3.3e-12 and "uic" in text and "klu" in text
    assert f".tran {step:.3e} {stop:.4e} uic" in text and "set run = ring\n" in text
    assert starts[0] == blocks.STARTUP and stop > starts[-1] + 3 * blocks.slow_period(1275)
    # fine 16 closes units 0 to 15 only
    assert "vf15 fs15 0 pwl(0.000000e+00 0" in text

    # C = 527 puts nodes 0 to 2 on 105 and nodes 3 and 4 on 106, so bit 0
    # of node 0 rises at the second setting and that of node 3 at the third
    def rise(name):
        line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
        points = line.split("pwl(")[1].rstrip(")").split()
        return float(points[2]) if len(points) > 2 else None
    assert rise("c0_0") == pytest.approx(starts[1])
    assert rise("c3_0") == pytest.approx(starts[2])
    assert rise("c3_1") == pytest.approx(starts[1]) and rise("c0_1") == pytest.approx(starts[2])
    assert rise("c4_7") == pytest.approx(starts[2])
    # every node line reaches the ring port of its own node and bit
    ports = next(line for line in sim.statements(text) if line.startswith("xr ")).split()
    assert ports[1:41] == [f"c{node}_{bit}" for node in range(5) for bit in range(7, -1, -1)]
    assert ports[41:] == [f"f{unit}" for unit in range(30, -1, -1)] + ["osc", "vdd", "0", "ring"]
    for node in range(5):
        for bit in range(8):
            assert f"rc{node}_{bit} cs{node}_{bit} c{node}_{bit} 500" in text
    assert blocks.ring_deck(FakeCorner(), "ring", rows, 0.7, blocks.slow_period,
                            blocks.fast_period)[0] == text


def test_driven_ring_deck_goes_through_the_bank_drivers():
    # C = 31 puts nodes 0 to 3 on 6 and node 4 on 7
    rows = [(31, 11), (31, 15), (31, 19)]
    text, starts, stop = blocks.ring_deck(FakeCorner(), "local", rows, 0.7, blocks.slow_period,
                                          blocks.fast_period, driven=True, startup=8e-9)
    assert starts[0] == pytest.approx(8e-9) and stop > starts[-1]
    statements = sim.statements(text)
    for node in range(5):
        for bit in range(8):
            assert f"rc{node}_{bit} cs{node}_{bit} cn{node}_{bit} 200" in statements
            assert f"cwc{node}_{bit} c{node}_{bit} 0 {{wire_ff*1f*cap_scale}}" in statements
        drivers = [line.split() for line in statements if line.startswith(f"xdc{node} ")]
        assert len(drivers) == 1
        assert drivers[0][1:] == ([f"cn{node}_{bit}" for bit in range(7, -1, -1)] +
                                  [f"c{node}_{bit}" for bit in range(7, -1, -1)] +
                                  ["vdd", "0", "bankdrv"])
    assert not [line for line in statements if line.startswith("rc") and line.endswith(" 500")]

    # active low: a set bit holds its line at 0, a clear bit at the supply
    def level(name):
        line = next(line for line in statements if line.startswith(f"v{name} "))
        return line.split("pwl(")[1].rstrip(")").split()
    assert level("c0_1") == ["0.000000e+00", "0"] and level("c0_0") == ["0.000000e+00", "0.7"]
    assert level("c4_0") == ["0.000000e+00", "0"] and level("c4_7") == ["0.000000e+00", "0.7"]
    # fine lines stay active high, and step at the settings
    assert level("f11")[:2] == ["0.000000e+00", "0"]
    assert float(level("f11")[4]) == pytest.approx(starts[1] + 20e-12)

    # the same rows through the direct lines put no driver in the deck
    direct = blocks.ring_deck(FakeCorner(), "local", rows, 0.7, blocks.slow_period,
                              blocks.fast_period)[0]
    assert "bankdrv" not in direct and direct.count(" 500\n") == 40


def test_driven_ring_deck_holds_one_coarse_code():
    with pytest.raises(WaveError):
        blocks.ring_deck(FakeCorner(), "local", [(31, 11), (32, 11)], 0.7, blocks.slow_period,
                         blocks.fast_period, driven=True)


def test_ring_deck_loads_match_ring_loads():
    lines = blocks.ring_deck(FakeCorner(), "ring", [(0, 0)], 0.7, blocks.slow_period,
                             blocks.fast_period)[0].splitlines()
    first = lines.index(ring.LOADS[0])
    assert lines[first:first + len(ring.LOADS)] == ring.LOADS


def test_reference_delays_match_the_decks():
    chain = blocks.chain_deck(FakeCorner(), "chain", 527, 16).splitlines()
    setup = blocks.setup_deck(FakeCorner(), "setup0", [(0.3e-9, True)] * 8)[0].splitlines()
    for lines, delay in ((chain, blocks.REF_DELAY), (setup, blocks.SETUP_DELAY)):
        source = next(line for line in lines if line.startswith("vref "))
        assert source.split()[5] == f"{delay:.3e}"
        assert ".param ref_high=0.7" in lines
    assert f".param tstop={blocks.CHAIN_STOP:.4e}" in chain
    assert f".param tstop={blocks.SETUP_STOP:.4e}" in setup and "set run = setup0" in setup


def test_setup_deck_needs_whole_copies():
    text, probes = blocks.setup_deck(FakeCorner(), "setup", [(0.3e-9, True)] * 16)
    assert "xsy1.sj0" in probes and "xsy2" not in text
    # every copy is the eight-bit synchroniser, inputs and outputs in port order
    assert "xsy1 ck1 d1_h2 d1_h1 d1_h0 d1_g2 d1_g1 d1_g0 d1_j1 d1_j0 q1_h2 q1_h1 q1_h0 " \
           "q1_g2 q1_g1 q1_g0 q1_j1 q1_j0 vdd 0 sync2" in text.splitlines()
    with pytest.raises(WaveError):
        blocks.setup_deck(FakeCorner(), "setup", [(0.3e-9, True)] * 12)


def test_trimmed_gives_the_preset_gain_plusargs():
    end = {"kp_m": 37, "kp_s": 6, "ki_m": 48, "ki_s": 14, "span": 13, "gain": 90.0}
    plus = modelrun.trimmed(end)
    assert [modelrun.plusarg(key, value) for key, value in plus.items()] == \
        ["+kp=37,6", "+ki=48,14", "+span=13"]
    with pytest.raises(KeyError):
        modelrun.trimmed({"kp_m": 37, "kp_s": 6})


# ----------------------------------------------------------------------------
# Repeated modulation runs
# ----------------------------------------------------------------------------

def test_stagger_spreads_every_leading_set_evenly():
    for runs in (4, 8, 16):
        places = sorted(model.stagger(index, 16) for index in range(runs))
        assert places == [index / 16 * (16 // runs) for index in range(runs)]
    for runs in (4, 8):
        places = sorted(model.stagger(index) for index in range(runs))
        assert places == [index / 8 * (8 // runs) for index in range(runs)]
    for first, second in (model.halves(8),):
        assert sorted(model.stagger(index) for index in first) == \
            [index / len(first) for index in range(len(first))]
        assert sorted(model.stagger(index) for index in second) == \
            [(index + 0.5) / len(second) for index in range(len(second))]
    assert model.stagger(1, 4) == 0.5 and model.stagger(2, 4) == 0.25


@pytest.mark.parametrize("index, runs", [(4, 4), (-1, 4), (0, 6), (0, 0)])
def test_stagger_refuses_bad_runs(index, runs):
    with pytest.raises(ValueError):
        model.stagger(index, runs)


def test_halves_interleave_evenly():
    for runs in model.TONE_SETS:
        for part, offset in zip(model.halves(runs), (0.0, 0.5)):
            assert sorted(model.stagger(index) for index in part) == \
                [(index + offset) / len(part) for index in range(len(part))]
    with pytest.raises(ValueError):
        model.halves(6 // 2)


@pytest.mark.parametrize("first, second", [(0.50, 0.515), (0.515, 0.50)])
def test_split_both_orders(first, second):
    assert model.split_pct(first, second) == pytest.approx(2.956, abs=0.01)
    assert model.split_pct(first, 2 * second) > 60


@pytest.mark.parametrize("first, second", [(None, 1.0), (1.0, float("nan")), (0.0, 1.0)])
def test_split_refuses_missing_halves(first, second):
    with pytest.raises(RunError):
        model.split_pct(first, second)


def test_tone_branches_stagger_the_runs():
    plan = {448: 1300, 56: 3900}
    branches = model.tone_branches(768, plan, range(2, 4))
    assert [branch["name"] for branch in branches] == \
        ["tone_768_448_2", "tone_768_56_2", "tone_768_448_3", "tone_768_56_3"]
    # runs 2 and 3 sit a quarter and three quarters into the 2048-cycle sweep
    assert [branch["at"] for branch in branches] == [1328, 1328, 2352, 2352]
    first = branches[0]
    assert first["window"] == 1328 + 896 and first["periods"] == 3
    assert first["cycles"] == 1328 + 896 + 2688 + 2 and first["fstep_ppm"] == 1300
    assert branches[1]["periods"] == 19 and branches[1]["fstep_period"] == 56
    # one sign for every run, so a run half a sweep later is no mirror image
    assert [branch["fstep_ppm"] for branch in branches] == [1300, 3900, 1300, 3900]


def staggered_runs(monkeypatch, ripple):
    """bandwidth_runs on a loop whose |H| is the typical linear loop's times
    ripple(place), place being the run's start in the sweep (0 to 1)."""
    calls = []

    def run_branches(folder, name, params, branches, **plus):
        calls.append(branches)
        return {branch["name"]: branch for branch in branches}

    def tone_transfer(log, start, half, periods, target=None):
        place = (log["at"] - model.PRESET_AT - model.SETTLE) / model.TONE_WINDOW
        linear = loopmath.closed_loop([FREF / (2 * half)], FREF, **TYPICAL)[0]
        return complex(linear * ripple(place)), 0

    monkeypatch.setattr(modelrun, "run_branches", run_branches)
    monkeypatch.setattr(modelrun, "tone_transfer", tone_transfer)
    cold = {"end": dict(END), "log": make_log(np.full(400, 12.0))}
    return model.bandwidth_runs(Path("unused"), PARAMS, 768, cold), calls


def test_bandwidth_runs_stop_where_the_halves_agree(monkeypatch):
    truth = {FREF / (2 * half): [loopmath.closed_loop([FREF / (2 * half)], FREF, **TYPICAL)[0]]
             for half in model.TONE_HALVES}
    expected = modelrun.transfer_bandwidth_mhz(truth)[0]
    band, calls = staggered_runs(monkeypatch, lambda place: 1.0)
    assert band["runs"] == 4 and len(calls) == 1 and band["split_pct"] == 0
    assert band["measured"] == pytest.approx(expected, rel=1e-9)
    assert all(branch["fstep_ppm"] > 0 for branch in calls[0])


def test_bandwidth_runs_take_a_third_set(monkeypatch):
    # ripple twice a sweep parts the halves of 4 runs, four times a sweep
    # those of 8, and the interleaved halves of 16 see neither
    def ripple(place):
        return 1 + 0.15 * math.cos(4 * math.pi * place) + 0.15 * math.cos(8 * math.pi * place)

    truth = {FREF / (2 * half): [loopmath.closed_loop([FREF / (2 * half)], FREF, **TYPICAL)[0]]
             for half in model.TONE_HALVES}
    expected = modelrun.transfer_bandwidth_mhz(truth)[0]
    band, calls = staggered_runs(monkeypatch, ripple)
    assert band["runs"] == 16 and band["split_pct"] == pytest.approx(0, abs=1e-6)
    assert band["measured"] == pytest.approx(expected, rel=1e-6)
    assert band["halves"] == pytest.approx([expected, expected], rel=1e-6)
    assert sorted({branch["index"] for batch in calls for branch in batch}) == list(range(16))

    # at 8 runs the halves read 1.15 and 0.85 of |H|, far apart
    halves = []
    for part in model.halves(8):
        scale = np.mean([ripple(model.stagger(index)) for index in part])
        halves.append(modelrun.transfer_bandwidth_mhz(
            {f: [value[0] * scale] for f, value in truth.items()})[0])
    assert halves[0] > 1.1 * halves[1]


def test_bandwidth_runs_fail_on_a_failed_run(monkeypatch):
    def ripple(place):
        if place > 0.6:
            raise RunError("lock lost in the window")
        return 1.0

    with pytest.raises(RunError):
        staggered_runs(monkeypatch, ripple)
    with pytest.raises(RunError):
        staggered_runs(monkeypatch, lambda place: float("nan"))


def test_build_needs_the_branch_source(tmp_path, monkeypatch):
    monkeypatch.setattr(modelrun, "BRANCH_SOURCE", tmp_path / "nokit.c")
    with pytest.raises(RunError):
        modelrun.build(tmp_path)


def test_branch_lines():
    assert modelrun.branch_line({"name": "tone_768_56_0", "at": 816, "cycles": 3058,
                                 "fstep_ppm": 3937, "fstep_period": 56}) == \
        "816 3058 3937 56 0 0 tone_768_56_0.log"
    assert modelrun.branch_line({"name": "droop", "at": 1500, "cycles": 3050,
                                 "droop_mv": "12.563", "droop_hold": 50}) == \
        "1500 3050 0 0 12.563 50 droop.log"


@pytest.mark.parametrize("branch", [
    {"at": 816, "cycles": 900},
    {"name": "a", "at": 816},
    {"name": "a", "at": "x", "cycles": 900},
    {"name": "a b", "at": 816, "cycles": 900},
    {"name": "a", "at": 900, "cycles": 900},
    {"name": "a", "at": 0, "cycles": 900},
    {"name": "a", "at": 816, "cycles": 900, "fstep_ppm": 100},
    {"name": "a", "at": 816, "cycles": 900, "droop_mv": 10}])
def test_branch_lines_refuse_bad_branches(branch):
    with pytest.raises(RunError):
        modelrun.branch_line(branch)


# ----------------------------------------------------------------------------
# Branching model runs
# ----------------------------------------------------------------------------

PARAMS = Path(__file__).resolve().parents[1] / "model" / "params_typical.txt"
PRESET = {"target": 768, "preset": (155, 15, 0), "preset_at": 16,
          "kp": (37, 6), "ki": (48, 14), "span": 13}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("iverilog", "iverilog-vpi", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    folder = tmp_path_factory.mktemp("branches")
    modelrun.build(folder)
    return folder


def test_branches_repeat_the_lone_runs(built):
    branches = [{"name": "tone", "at": 120, "cycles": 400, "fstep_ppm": 2000, "fstep_period": 56},
                {"name": "droop", "at": 150, "cycles": 420, "droop_mv": 15, "droop_hold": 50}]
    logs = modelrun.run_branches(built, "tree", PARAMS, branches, **PRESET)
    tone = modelrun.run(built, "tone_alone", PARAMS, cycles=400, fstep_ppm=2000,
                        fstep_period=56, fstep_at=120, **PRESET)
    droop = modelrun.run(built, "droop_alone", PARAMS, cycles=420, droop_mv=15, droop_at=150,
                         droop_hold=50, **PRESET)
    for alone, branch, at in ((tone, logs["tone"], 120), (droop, logs["droop"], 150)):
        assert branch["cycle"][0] == at and branch["end"] == alone["end"]
        for column in modelrun.COLUMNS:
            assert np.array_equal(branch[column], alone[column][at:]), column

    # the modulation starts at its branch, the droop slows the ring
    assert np.all(tone["fref_hz"][:120] == FREF) and np.ptp(logs["tone"]["fref_hz"]) > 900
    rates = modelrun.cycle_rates(droop)
    assert np.min(rates[152:200]) < 0.99 * np.median(rates[100:150])


def test_failed_or_garbled_branches_fail_the_run(built):
    # a supply step that stops the ring ends the child with a fatal error
    with pytest.raises(RunError):
        modelrun.run_branches(built, "dead", PARAMS, [
            {"name": "dead_droop", "at": 100, "cycles": 300, "droop_mv": -2000,
             "droop_hold": 50}], **PRESET)
    table = built / "garbled.branches"
    table.write_text("100 300 x 0 0 0 garbled.log\n")
    with pytest.raises(RunError):
        modelrun.run(built, "garbled", PARAMS, cycles=300, branches=table, **PRESET)
    with pytest.raises(RunError):
        modelrun.run_branches(built, "none", PARAMS, [], **PRESET)


def test_relock_stop_keeps_the_overshoot(built):
    write = 600
    full = modelrun.run(built, "retarget_full", PARAMS, cycles=9000,
                        retarget=[(write, 767)], **PRESET)
    short = modelrun.run(built, "retarget_short", PARAMS, cycles=9000,
                         retarget=[(write, 767)], stop_relocked=16, **PRESET)
    state, locked = full["state"], full["locked"]
    left = write + np.flatnonzero(state[write:] != modelrun.LOCKED)[0]
    relock = left + np.flatnonzero((state[left:] == modelrun.LOCKED) & (locked[left:] == 1))[0]
    assert relock + 16 < 9000 - 1
    assert short["cycle"][-1] == relock + 16
    assert np.array_equal(short["ring_phase"], full["ring_phase"][:relock + 17])
    assert modelrun.retarget_overshoot_pct(short, write, 768, 767) == \
        modelrun.retarget_overshoot_pct(full, write, 768, 767)


def test_crossing_index_takes_the_first_frequency_below():
    transfers = {3e5: [1.0, 0.9], 1e5: [1.2], 2e5: [0.8, 0.5j], 4e5: [0.3]}
    assert model.crossing_index(transfers) == 1
    transfers[2e5] = [0.8, 0.7]
    assert model.crossing_index(transfers) == 3
    assert model.crossing_index({1e5: [1.0], 2e5: [0.9]}) is None
    assert model.crossing_index({1e5: [0.5], 2e5: [0.9]}) == 0
    # the mean is complex, so runs of opposite phase cancel
    assert model.crossing_index({1e5: [1.0], 2e5: [0.9, 0.9j]}) == 1


# ----------------------------------------------------------------------------
# Supply steps in lock
# ----------------------------------------------------------------------------

def test_step_unlocked_cycles():
    locked = np.ones(601, dtype=int)
    locked[50:60] = 0           # before the step, not counted
    locked[300:307] = 0
    log = make_log(np.full(600, 12.0), locked=locked)
    assert modelrun.step_unlocked_cycles(log, 100) == 7
    assert modelrun.step_unlocked_cycles(log, 310) == 0
    with pytest.raises(RunError):
        modelrun.step_unlocked_cycles(log, 302)     # unlocked at the step
    with pytest.raises(RunError):
        modelrun.step_unlocked_cycles(log, 900)     # not in the log


def test_step_relock_us():
    locked = np.ones(601, dtype=int)
    locked[120:130] = 0
    locked[200:250] = 0         # relocked at row 250: 150 cycles of 4 ns
    log = make_log(np.full(600, 12.0), locked=locked)
    assert modelrun.step_relock_us(log, 100) == pytest.approx(0.6, abs=1e-9)
    assert modelrun.step_relock_us(log, 260) == 0.0
    locked[590:] = 0
    log = make_log(np.full(600, 12.0), locked=locked)
    with pytest.raises(RunError):
        modelrun.step_relock_us(log, 260)           # not locked at the end


@pytest.mark.parametrize("first, second", [(1.006, 1.004), (1.004, 1.006)])
def test_step_overshoot_counts_from_target(first, second):
    ring = np.full(600, 12.0)
    ring[95:100] = 12.0 * 0.999  # before the step, not counted
    ring[100:140] = 12.0 * 1.02  # the supply's own rise, before target is met
    ring[140] = 12.0 * 0.999
    ring[200], ring[300] = 12.0 * first, 12.0 * second
    log = make_log(ring)
    log["leaf_phase"] = log["ring_phase"]
    assert modelrun.step_overshoot_pct(log, 100, 10) == pytest.approx(0.6, abs=1e-6)
    # a step down: from the step on
    ring = np.full(600, 12.0)
    ring[100:140] = 12.0 * 0.98
    ring[150] = 12.0 * 1.003
    log = make_log(ring)
    log["leaf_phase"] = log["ring_phase"]
    assert modelrun.step_overshoot_pct(log, 100, 1) == pytest.approx(0.3, abs=1e-6)


def test_step_overshoot_never_back():
    ring = np.full(600, 12.0 * 1.01)
    log = make_log(ring)
    with pytest.raises(RunError):
        modelrun.step_overshoot_pct(log, 100, 1)
    del log["leaf_phase"]
    with pytest.raises(RunError):
        modelrun.step_overshoot_pct(log, 100, 1)


def sum_params():
    params = {"t0_ps": 100.0, "kf_ps": 0.5}
    params.update({f"w{k}_ps": float(2 ** k) for k in range(8)})
    return params


def test_end_scale_known_answer():
    params = sum_params()
    # C = 15 puts every node on 3, which sets w0 and w1: 100 + 1 + 2 + 0.5 * 10 = 108 ps
    assert model.end_scale(params, 15, 10, 768) == pytest.approx(1e12 / 3e9 / 108, rel=1e-9)
    assert model.end_scale(params, 15, 10, 384) == pytest.approx(1e12 / 1.5e9 / 108, rel=1e-9)
    assert model.end_scale(params, 640, 0, 768) == pytest.approx(1e12 / 3e9 / 228, rel=1e-9)
    # C = 3 puts nodes 2 to 4 on code 1: three fifths of w0
    assert model.period_ps(params, 3, 10) == pytest.approx(105.6, rel=1e-12)
    # C = 639: node 0 on 127 (w0..w6 = 127), nodes 1 to 4 on 128
    assert model.period_ps(params, 639, 0) == pytest.approx(100 + (127 + 4 * 128) / 5, rel=1e-12)
    with pytest.raises(KeyError):
        model.end_scale({"t0_ps": 100.0}, 15, 10, 768)
    with pytest.raises(sim.SimError):
        model.period_ps(params, 1276, 0)


@pytest.mark.parametrize("fine", [3, 28])
def test_end_setting_takes_the_nearest_code(fine):
    # t0 puts C = 700 at fine 16 exactly on the 3 GHz period
    params = sum_params()
    params["t0_ps"] = 1e12 / 3e9 - model.bank_ps(params, 700) - 0.5 * 16
    coarse, scale = model.end_setting(params, fine, 768)
    periods = [model.period_ps(params, code, fine) for code in range(1276)]
    goal = 1e12 / 3e9
    assert coarse == int(np.argmin(np.abs(np.array(periods) - goal)))
    assert model.period_ps(params, coarse, fine) * scale == pytest.approx(goal, rel=1e-12)
    # a lower fine code needs a slower C, and the scale stays under a step of C
    assert (coarse > 700) == (fine < 16)
    step = abs(periods[coarse + 1] - periods[coarse]) / periods[coarse]
    assert abs(scale - 1) <= step


# ----------------------------------------------------------------------------
# blocks.measure_shared
# ----------------------------------------------------------------------------

def test_measure_shared_measures_in_its_own_folder(tmp_path, monkeypatch):
    calls = []

    def measure(corner, folder, lean=False):
        assert lean
        calls.append(folder)
        return {"ring": [{"coarse": 3, "period_ps": 333.25 + len(calls)}]}, ["ring: 1 setting"]
    monkeypatch.setattr(blocks, "measure", measure)
    first = tmp_path / "model"
    second = tmp_path / "loop"
    assert blocks.measure_shared(None, first)[0]["ring"][0]["period_ps"] == 334.25
    assert blocks.measure_shared(None, second)[0]["ring"][0]["period_ps"] == 335.25
    assert calls == [first, second]
    assert sorted(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Droop runs from the ends of the fine bank
# ----------------------------------------------------------------------------

def fake_droops(tmp_path, monkeypatch, mean_fine, carry_at=None, unlocked=False):
    """droop_runs on a fake model whose shared start sits at mean_fine
    before the droop, after a carry at carry_at if given."""
    params = tmp_path / "params.txt"
    values = dict(sum_params(), vnom=0.7, ks=2.0)
    values["t0_ps"] = 1e12 / 3e9 - model.bank_ps(values, 700) - 0.5 * 16
    params.write_text("".join(f"{key} {value!r}\n" for key, value in values.items()))
    calls = []

    def run_branches(folder, name, params, branches, **plus):
        calls.append(plus)
        coarse, fine, _ = plus["preset"]
        cycles = branches[0]["at"]
        codes = np.full(cycles, 640)
        fines = np.full(cycles, 16)
        codes[20:], fines[20:] = coarse, fine
        fines[-64::2] = int(mean_fine)
        fines[-63::2] = int(mean_fine) + (mean_fine % 1 > 0)
        if carry_at is not None:
            codes[carry_at:] = coarse - 4
        locked = np.ones(cycles, dtype=int)
        locked[-1] = 0 if unlocked else 1
        write_log(Path(folder) / f"{name}.log",
                  make_log(np.full(cycles - 1, 12.0), coarse=codes, fine=fines, locked=locked))
        logs = {}
        for branch in branches:
            length = branch["cycles"] - branch["at"]
            ring = np.full(length, 12.0)
            ring[branch["droop_hold"] + 10] = 12.0 * 1.004
            log = make_log(ring, cycle=np.arange(branch["at"], branch["cycles"] + 1))
            log["leaf_phase"] = log["ring_phase"]
            logs[branch["name"]] = log
        return logs

    monkeypatch.setattr(modelrun, "run_branches", run_branches)
    cold = {"end": END, "log": make_log(np.full(400, 12.0), coarse=np.full(401, 700),
                                        fine=np.full(401, 16))}
    return lambda fine_end: model.droop_runs(tmp_path, params, 768, cold, fine_end), calls


@pytest.mark.parametrize("fine_end", [3, 28])
def test_droop_runs_start_at_the_end_of_the_bank(tmp_path, monkeypatch, fine_end):
    droops, calls = fake_droops(tmp_path, monkeypatch, fine_end + 0.5)
    start, results = droops(fine_end)
    coarse, fine, phase = calls[0]["preset"]
    assert (fine, phase) == (fine_end, 0) and (coarse > 700) == (fine_end < 16)
    assert float(calls[0]["ring_scale"]) == pytest.approx(model.end_setting(
        model.read_params(tmp_path / "params.txt"), fine_end, 768)[1], abs=1e-6)
    assert f"C {coarse} fine {fine_end}, ring scale" in start
    assert start.endswith(f"at the droop C {coarse} mean fine {fine_end + 0.5:.2f}")
    assert sorted(results) == [(3, 50), (3, 250), (4, 50), (4, 250)]
    assert all(value[1] == pytest.approx(0.4, abs=1e-6) and value[2] == 0
               for value in results.values())


def test_droop_runs_tell_a_recentring_before_the_droop(tmp_path, monkeypatch):
    droops, calls = fake_droops(tmp_path, monkeypatch, 14.0, carry_at=318)
    start, results = droops(3)
    coarse = calls[0]["preset"][0]
    assert start.endswith(f"at the droop C {coarse - 4} mean fine 14.00 after 1 carries "
                          f"from cycle 20 on")
    assert len(results) == 4


def test_droop_runs_start_where_asked(tmp_path, monkeypatch):
    # a droop started later than the bench's own cycle, as the droop study
    # places them over the phase sweep
    seen = []
    fake_droops(tmp_path, monkeypatch, 28.5)
    fake = modelrun.run_branches

    def spy(folder, name, params, branches, **plus):
        seen.append((name, [dict(branch) for branch in branches]))
        return fake(folder, name, params, branches, **plus)

    monkeypatch.setattr(modelrun, "run_branches", spy)
    cold = {"end": END, "log": make_log(np.full(400, 12.0), coarse=np.full(401, 700),
                                        fine=np.full(401, 16))}
    _, results = model.droop_runs(tmp_path, tmp_path / "params.txt", 768, cold, 28,
                                  at=model.DROOP_AT + 67)
    name, branches = seen[0]
    assert name == f"droops_768_f28_at{model.DROOP_AT + 67}"
    assert {branch["at"] for branch in branches} == {model.DROOP_AT + 67}
    assert all(branch["cycles"] == model.DROOP_AT + 67 + branch["droop_hold"] + model.AFTER
               for branch in branches)
    assert sorted(results) == [(3, 50), (3, 250), (4, 50), (4, 250)]
    assert all(value[2] == 0 for value in results.values())


def test_droop_runs_need_lock_at_the_droop(tmp_path, monkeypatch):
    droops, _ = fake_droops(tmp_path, monkeypatch, 3.0, unlocked=True)
    with pytest.raises(RunError, match="not locked"):
        droops(3)


def test_droop_start_needs_the_preset_to_take():
    log = make_log(np.full(100, 12.0), coarse=np.full(101, 640), fine=np.full(101, 16))
    with pytest.raises(RunError, match="never took over"):
        model.droop_start(log, 517, 3)
    assert model.droop_start(log, 640, 16) == "at the droop C 640 mean fine 16.00"


def test_droop_runs_from_the_settled_code(tmp_path, monkeypatch):
    droops, calls = fake_droops(tmp_path, monkeypatch, 16.0)
    start, _ = droops(None)
    assert calls[0]["preset"] == (700, 16, 0) and "ring_scale" not in calls[0]
    assert start.startswith("settled C 700 fine 16")


@pytest.mark.parametrize("first, second", [(1.011, 1.004), (1.004, 1.011)])
def test_step_overshoot_settle_skips_a_dip_inside_the_walk(first, second):
    # the walk leaves the ring 1.1% fast with a one-cycle dip below target
    # at a carry, then the ring comes back and overshoots by 0.4%
    ring = np.full(900, 12.0)
    ring[100:300] = 12.0 * 1.05
    ring[300:400] = 12.0 * first
    ring[340] = 12.0 * 0.9996
    ring[400:420] = 12.0 * 0.998
    ring[500] = 12.0 * second
    log = make_log(ring)
    log["leaf_phase"] = log["ring_phase"]
    assert modelrun.step_overshoot_pct(log, 100, 4) == pytest.approx(
        100 * (max(first, second) - 1), abs=1e-6)
    assert modelrun.step_overshoot_pct(log, 100, 4, settle=8) == pytest.approx(
        100 * (second - 1), abs=1e-6)
    assert modelrun.step_overshoot_pct(log, 100, 4, settle=1) == \
        modelrun.step_overshoot_pct(log, 100, 4)
    with pytest.raises(RunError):
        modelrun.step_overshoot_pct(log, 100, 4, settle=900)
    with pytest.raises(RunError):
        modelrun.step_overshoot_pct(log, 100, 4, settle=0)
