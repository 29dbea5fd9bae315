# ----------------------------------------------------------------------------
# test_droop.py  Unit tests of the droop bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import droop  # noqa: E402
import tune  # noqa: E402
from waves import WaveError  # noqa: E402

VDD    = 0.7
MID    = VDD / 2
PERIOD = 1 / 3.0e9
START  = droop.T_SETTLED
END    = droop.T_DROOP


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def uneven_time(stop=8e-9, low=1e-12, high=3.3e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, duty, rise=20e-12, fall=20e-12, delay=37e-12, period=PERIOD):
    # linear edges centred on the mid-level crossings, high for duty * period
    phase = np.mod(time - delay, period)
    high = duty * period
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - high + fall / 2) / fall, 0, 1)
    wrapped = np.clip((phase - period + rise / 2) / rise, 0, 1)
    return VDD * np.clip(up - down + wrapped, 0, 1)


def write_wrdata(path, time, vectors):
    # time and value pairs, as ngspice writes them with numdgt=14
    rows = []
    for index, t in enumerate(time):
        rows.append("".join(f" {t:.13e}  {v[index]:.13e} " for v in vectors) + "\n")
    path.write_text("".join(rows))


def write_run(folder, time, osc, leaves):
    write_wrdata(folder / "droop.txt", time, [osc, leaves[0], leaves[15], osc])
    write_wrdata(folder / "droop.leaves.txt", time, leaves)


# ----------------------------------------------------------------------------
# duty_pct
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.40, 0.50, 0.60])
def test_duty_known_answer(duty):
    time = uneven_time()
    value = droop.duty_pct(time, clock(time, duty), MID, START, END)
    assert value == pytest.approx(100 * duty, abs=0.05)


def test_duty_swapped_polarity_reads_the_complement():
    time = uneven_time()
    inverted = VDD - clock(time, 0.40)
    assert droop.duty_pct(time, inverted, MID, START, END) == pytest.approx(60.0, abs=0.05)


def test_duty_unequal_edges_still_read_at_mid_level():
    time = uneven_time()
    value = droop.duty_pct(time, clock(time, 0.45, rise=10e-12, fall=40e-12), MID, START, END)
    assert value == pytest.approx(45.0, abs=0.05)


def test_duty_ignores_start_up_and_the_droop():
    time = uneven_time()
    wave = np.where((time > START) & (time < END), clock(time, 0.52), clock(time, 0.30))
    assert droop.duty_pct(time, wave, MID, START, END) == pytest.approx(52.0, abs=0.05)


def test_duty_too_few_periods_fails():
    time = uneven_time()
    with pytest.raises(WaveError, match="whole periods"):
        droop.duty_pct(time, clock(time, 0.5), MID, START, START + 3 * PERIOD)


@pytest.mark.parametrize("wave", [np.zeros, np.ones])
def test_duty_stuck_clock_fails(wave):
    time = uneven_time()
    with pytest.raises(WaveError):
        droop.duty_pct(time, VDD * wave(len(time)), MID, START, END)


def test_duty_window_outside_the_record_fails():
    time = uneven_time()
    with pytest.raises(WaveError):
        droop.duty_pct(time, clock(time, 0.5), MID, 20e-9, 24e-9)


def test_duty_reversed_window_fails():
    time = uneven_time()
    with pytest.raises(WaveError, match="follow"):
        droop.duty_pct(time, clock(time, 0.5), MID, END, START)


# ----------------------------------------------------------------------------
# duty_range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.48, 0.53), (0.53, 0.48)])
def test_duty_range_both_orders(order):
    time = uneven_time()
    vectors = {"a": clock(time, order[0]), "b": clock(time, 0.50), "c": clock(time, order[1])}
    low, high = droop.duty_range(time, vectors, MID, START, END)
    assert low == pytest.approx(48.0, abs=0.05)
    assert high == pytest.approx(53.0, abs=0.05)


def test_duty_range_empty_fails():
    with pytest.raises(WaveError, match="no clocks"):
        droop.duty_range(uneven_time(), {}, MID, START, END)


def test_duty_range_one_dead_clock_fails():
    time = uneven_time()
    vectors = {"a": clock(time, 0.5), "b": np.zeros_like(time)}
    with pytest.raises(WaveError):
        droop.duty_range(time, vectors, MID, START, END)


# ----------------------------------------------------------------------------
# transition_ps
# ----------------------------------------------------------------------------

def test_transition_known_rise_and_fall():
    time = uneven_time(low=0.2e-12, high=0.6e-12)
    wave = clock(time, 0.5, rise=20e-12, fall=40e-12)
    assert droop.transition_ps(time, wave, VDD, "rise", START, END) == pytest.approx(12.0, abs=0.1)
    assert droop.transition_ps(time, wave, VDD, "fall", START, END) == pytest.approx(24.0, abs=0.1)


def test_transition_unknown_edge_fails():
    time = uneven_time()
    with pytest.raises(WaveError, match="edge"):
        droop.transition_ps(time, clock(time, 0.5), VDD, "up", START, END)


def test_transition_too_few_edges_fails():
    time = uneven_time()
    with pytest.raises(WaveError, match="rise edges"):
        droop.transition_ps(time, clock(time, 0.5), VDD, "rise", START, START + 2 * PERIOD)


# ----------------------------------------------------------------------------
# before_droop on written runs
# ----------------------------------------------------------------------------

def leaf_set(time, duty, low_index, high_index, slow_index):
    leaves = []
    for index in range(16):
        share = {low_index: 0.49, high_index: 0.515}.get(index, duty)
        rise = 30e-12 if index == slow_index else 15e-12
        leaves.append(clock(time, share, rise=rise, fall=18e-12, delay=60e-12))
    return leaves


@pytest.mark.parametrize("indices", [(3, 12, 7), (12, 3, 0)])
def test_before_droop_known_figures(tmp_path, indices):
    time = uneven_time(low=0.5e-12, high=1.5e-12)
    osc = clock(time, 0.493)
    write_run(tmp_path, time, osc, leaf_set(time, 0.50, *indices))
    figures = droop.before_droop(tmp_path, "droop", VDD)
    assert figures["leaf_duty_min_pct"] == pytest.approx(49.0, abs=0.05)
    assert figures["leaf_duty_max_pct"] == pytest.approx(51.5, abs=0.05)
    assert figures["tap_duty_pct"] == pytest.approx(49.3, abs=0.05)
    assert figures["leaf_rise_ps"] == pytest.approx(18.0, abs=0.2)
    assert figures["leaf_fall_ps"] == pytest.approx(10.8, abs=0.2)


def test_before_droop_missing_leaf_file_fails(tmp_path):
    time = uneven_time()
    osc = clock(time, 0.5)
    write_wrdata(tmp_path / "droop.txt", time, [osc, osc, osc, osc])
    with pytest.raises(WaveError, match="no such file"):
        droop.before_droop(tmp_path, "droop", VDD)


def test_before_droop_missing_leaf_column_fails(tmp_path):
    time = uneven_time()
    leaves = [clock(time, 0.5) for _ in range(16)]
    write_wrdata(tmp_path / "droop.txt", time, leaves[:4])
    write_wrdata(tmp_path / "droop.leaves.txt", time, leaves[:15])
    with pytest.raises(WaveError, match="columns"):
        droop.before_droop(tmp_path, "droop", VDD)


def test_ring_deck_writes_every_leaf():
    class Corner:
        def includes(self, *extra, seed=None):
            return "* includes"
    deck = tune.ring_deck(Corner(), "droop", 31, 16)
    lines = deck.splitlines()
    leaves = " ".join(f"v(leaf{index})" for index in range(16))
    assert "set run = droop" in lines
    assert f"wrdata {{$run}}.leaves.txt {leaves}" in lines
    assert "wrdata {$run}.txt v(osc) v(leaf0) v(leaf15) v(fab)" in lines
    saved = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert all(f"v(leaf{index})" in saved.split() for index in range(16))


# ----------------------------------------------------------------------------
# tune.staggered, tune.node_codes and tune.coarse_lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("total, codes", [
    (0, (0, 0, 0, 0, 0)),
    (1, (0, 0, 0, 0, 1)),
    (4, (0, 1, 1, 1, 1)),
    (639, (127, 128, 128, 128, 128)),
    (640, (128, 128, 128, 128, 128)),
    (1275, (255, 255, 255, 255, 255)),
])
def test_staggered_known_codes(total, codes):
    assert tune.staggered(total) == codes


def test_staggered_sums_to_c_and_moves_one_node_a_step():
    for total in range(1275):
        low, high = tune.staggered(total), tune.staggered(total + 1)
        assert sum(low) == total
        assert sorted(b - a for a, b in zip(low, high)) == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("bad", [-1, 1276, 2.0, "640", True])
def test_staggered_refuses_bad_code(bad):
    with pytest.raises(ValueError):
        tune.staggered(bad)


@pytest.mark.parametrize("bad", [256, -1, (1, 2, 3, 4), (1, 2, 3, 4, 256), (1, 2, 3, 4, 5.0),
                                 True])
def test_node_codes_refuses_bad_code(bad):
    with pytest.raises(ValueError):
        tune.node_codes(bad)


def test_coarse_lines_hold_each_node_code():
    # C = 641: node 4 on 129, the others on 128
    lines = tune.coarse_lines(tune.staggered(641))
    sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("v")}
    assert len(sources) == 40 and len(lines) == 120
    for node in range(4):
        assert sources[f"vc{node}_7"] == "{vdd}"
        assert all(sources[f"vc{node}_{bit}"] == "0" for bit in range(7))
    assert sources["vc4_7"] == "{vdd}" and sources["vc4_0"] == "{vdd}"
    assert all(sources[f"vc4_{bit}"] == "0" for bit in range(1, 7))
    assert "rc2_5 sc2_5 c2_5 500" in lines
    assert "cwc2_5 c2_5 0 {wire_ff*1f*cap_scale}" in lines


def test_coarse_lines_all_node_code_and_drive():
    lines = tune.coarse_lines(5)
    for node in range(5):
        assert f"vc{node}_0 sc{node}_0 0 {{vdd}}" in lines
        assert f"vc{node}_1 sc{node}_1 0 0" in lines
    driven = tune.coarse_lines(640, drive=["Xdc0 ..."])
    assert len(driven) == 41 and driven[-1] == "Xdc0 ..."
    assert not any(line.startswith("v") for line in driven)


def test_ring_deck_wires_every_gate_net():
    class Corner:
        def includes(self, *extra, seed=None):
            return "* includes"
    deck = tune.ring_deck(Corner(), "spine", tune.staggered(153), 16)
    lines = deck.splitlines()
    first = lines.index("xr")
    ports = " ".join(line.lstrip("+") for line in lines[first + 1:first + 6]).split()
    gates = [f"c{node}_{bit}" for node in range(5) for bit in range(7, -1, -1)]
    assert ports == gates
    for net in gates:
        assert f"r{net} s{net} {net} 500" in deck.splitlines()
