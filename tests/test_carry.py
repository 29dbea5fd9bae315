# ----------------------------------------------------------------------------
# test_carry.py  Unit tests of the carry bench gate measurements
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import carry  # noqa: E402
from sim import SimError  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 0.7
TIME = np.arange(0.0, 3e-9, 1e-12)


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def line(points):
    """Piecewise-linear wave through (time, level in parts of VDD) points."""
    when = [0.0] + [point[0] for point in points] + [1.0]
    level = [points[0][1]] + [point[1] for point in points] + [points[-1][1]]
    return VDD * np.interp(TIME, when, level)


def code_step(falls, at=1e-9):
    # active-low code line crossing mid supply at `at`
    return line([(at - 10e-12, 1.0), (at + 10e-12, 0.0)] if falls
                else [(at - 10e-12, 0.0), (at + 10e-12, 1.0)])


def gate_rise(begin, end):
    return line([(begin, 0.0), (end, 1.0)])


def gate_fall(begin, end):
    return line([(begin, 1.0), (end, 0.0)])


def parse_pwl(text):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()]
    return numbers[0::2], numbers[1::2]


# ----------------------------------------------------------------------------
# switch_delay
# ----------------------------------------------------------------------------

def test_close_delay_known_answer():
    # 90% of a 100 ps ramp from 1.05 ns is reached at 1.14 ns
    delay = carry.switch_delay(TIME, code_step(True), gate_rise(1.05e-9, 1.15e-9), VDD, "rise", 0.9)
    assert delay == pytest.approx(140e-12, abs=0.5e-12)


def test_open_delays_known_answer():
    code, gate = code_step(False), gate_fall(1.3e-9, 1.4e-9)
    assert carry.switch_delay(TIME, code, gate, VDD, "fall", 0.9) == pytest.approx(310e-12, abs=0.5e-12)
    assert carry.switch_delay(TIME, code, gate, VDD, "fall", 0.1) == pytest.approx(390e-12, abs=0.5e-12)


def test_close_takes_the_last_crossing():
    # crosses 90% near 1.097 ns, dips, and crosses again at 1.133 ns
    gate = line([(1.05e-9, 0.0), (1.10e-9, 0.95), (1.12e-9, 0.85), (1.16e-9, 1.0)])
    delay = carry.switch_delay(TIME, code_step(True), gate, VDD, "rise", 0.9)
    assert delay == pytest.approx(133.3e-12, abs=0.5e-12)


def test_open_takes_the_first_crossing():
    gate = line([(1.2e-9, 1.0), (1.22e-9, 0.85), (1.25e-9, 0.95), (1.3e-9, 1.0), (1.4e-9, 0.0)])
    delay = carry.switch_delay(TIME, code_step(False), gate, VDD, "fall", 0.9)
    assert delay == pytest.approx(213.3e-12, abs=0.5e-12)


def test_swapped_gate_edge_fails():
    # a rising code line with a rising gate is not an open
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, code_step(False), gate_rise(1.05e-9, 1.15e-9), VDD, "fall", 0.9)
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, code_step(False), gate_rise(1.05e-9, 1.15e-9), VDD, "rise", 0.9)


def test_steady_code_line_fails():
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, line([(0.0, 1.0)]), gate_rise(1.05e-9, 1.15e-9), VDD, "rise", 0.9)


def test_two_code_edges_fail():
    code = line([(0.5e-9, 1.0), (0.52e-9, 0.0), (1.0e-9, 0.0), (1.02e-9, 1.0),
                 (1.5e-9, 1.0), (1.52e-9, 0.0)])
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, code, gate_rise(1.55e-9, 1.65e-9), VDD, "rise", 0.9)


def test_gate_that_stops_short_fails():
    gate = line([(1.05e-9, 0.0), (1.15e-9, 0.8)])
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, code_step(True), gate, VDD, "rise", 0.9)


def test_gate_edge_before_the_code_edge_is_not_counted():
    with pytest.raises(WaveError):
        carry.switch_delay(TIME, code_step(True, at=2e-9), gate_rise(1.05e-9, 1.15e-9), VDD, "rise", 0.9)


# ----------------------------------------------------------------------------
# carry_margin and slowest
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("closes, opens", [([100, 150], [300, 250]), ([150, 100], [250, 300])])
def test_margin_is_first_open_less_last_close(closes, opens):
    assert carry.carry_margin(closes, opens) == pytest.approx(100)


def test_margin_goes_negative_when_an_open_leads():
    assert carry.carry_margin([150], [120]) == pytest.approx(-30)


@pytest.mark.parametrize("closes, opens", [([], [100]), ([100], []), ([np.nan], [100])])
def test_margin_needs_both_sides(closes, opens):
    with pytest.raises(WaveError):
        carry.carry_margin(closes, opens)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_each_bit_largest_over_carries_and_nodes(order):
    tables = [{(0, 0): 1.0, (2, 7): 5.0}, {(3, 0): 3.0, (0, 7): 2.0, (1, 6): 4.0}][::order]
    assert carry.slowest(tables) == {0: 3.0, 7: 5.0, 6: 4.0}


@pytest.mark.parametrize("order", [1, -1])
def test_open_ratio_is_first_open_over_last_close(order):
    closes = [{(0, 7): 100.0}, {(2, 6): 120.0, (2, 5): 80.0}][::order]
    opens = [{(0, 0): 300.0}, {(2, 0): 330.0, (2, 1): 360.0}][::order]
    assert carry.open_ratio(closes, opens) == pytest.approx(2.5)


@pytest.mark.parametrize("closes, opens", [([{}], [{(0, 0): 1.0}]), ([{(0, 7): 1.0}], [{}]),
                                           ([{(0, 7): -1.0}], [{(0, 0): 1.0}])])
def test_open_ratio_needs_positive_delays_on_both_sides(closes, opens):
    with pytest.raises(WaveError):
        carry.open_ratio(closes, opens)


# ----------------------------------------------------------------------------
# Moving switches of a step of C
# ----------------------------------------------------------------------------

def test_one_step_moves_one_node():
    # 639 to 640 carries node 0 from 127 to 128: bit 7 closes, bits 0 to 6 open
    assert carry.moving(639, 640) == [(0, bit) for bit in range(8)]
    # 318 to 319 takes node 1 from 63 to 64
    assert carry.moving(318, 319) == [(1, bit) for bit in range(7)]
    assert carry.moving(640, 641) == [(4, 0)]


def test_recentring_moves_several_nodes():
    nodes = {node for node, _ in carry.moving(637, 643)}
    assert nodes == {0, 1, 2, 3, 4}
    # nodes 0 to 2 cross 127/128, nodes 3 and 4 step 128 to 129
    assert (0, 7) in carry.moving(637, 643) and (3, 7) not in carry.moving(637, 643)


def test_carries_of_the_bench_are_the_ones_named():
    # every single-node carry moves one node over the carry of a bit that
    # closes while its node is low
    for before, after, _ in carry.CARRIES:
        nodes = {node for node, _ in carry.moving(before, after)}
        if abs(after - before) == 1:
            assert len(nodes) == 1
            bits = {bit for _, bit in carry.moving(before, after)}
            assert max(bits) in carry.LOW_BITS and len(bits) == max(bits) + 1
        else:
            assert 5 <= abs(after - before) <= 8


# ----------------------------------------------------------------------------
# gate_delays
# ----------------------------------------------------------------------------

def carry_waves(before, after, close_ramp, open_ramp):
    """Code lines stepping at 1 ns and gates that follow with the given ramps."""
    wave = {}
    now = [(after + node) // 5 for node in range(5)]
    for node, bit in carry.moving(before, after):
        closes = bool((now[node] >> bit) & 1)
        wave[f"cn{node}_{bit}"] = code_step(falls=closes)
        wave[carry.switch_net(node, bit)] = (gate_rise(*close_ramp) if closes
                                             else gate_fall(*open_ramp))
    return wave


def test_gate_delays_of_a_single_node_carry_up():
    wave = carry_waves(639, 640, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    close, start, end = carry.gate_delays(TIME, wave, 639, 640, VDD)
    assert sorted(close) == [(0, 7)]
    assert sorted(start) == sorted(end) == [(0, bit) for bit in range(7)]
    assert close[(0, 7)] == pytest.approx(90e-12, abs=0.5e-12)
    assert start[(0, 0)] == pytest.approx(310e-12, abs=0.5e-12)
    assert end[(0, 6)] == pytest.approx(390e-12, abs=0.5e-12)


def test_gate_delays_of_a_single_node_carry_down():
    wave = carry_waves(640, 639, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    close, start, end = carry.gate_delays(TIME, wave, 640, 639, VDD)
    assert sorted(close) == [(0, bit) for bit in range(7)] and sorted(start) == [(0, 7)]


def test_gate_delays_of_a_recentring_carry():
    wave = carry_waves(637, 643, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    close, start, _ = carry.gate_delays(TIME, wave, 637, 643, VDD)
    assert {(0, 7), (1, 7), (2, 7), (3, 0), (4, 0)} <= set(close)
    assert carry.carry_margin(list(close.values()), list(start.values())) == \
        pytest.approx(220e-12, abs=1e-12)


def test_gate_delays_missing_gate_fails():
    wave = carry_waves(639, 640, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    del wave[carry.switch_net(0, 7)]
    with pytest.raises(WaveError):
        carry.gate_delays(TIME, wave, 639, 640, VDD)


def test_gate_delays_with_codes_swapped_fails():
    # waves of 639 to 640 read as 640 to 639
    wave = carry_waves(639, 640, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    with pytest.raises(WaveError):
        carry.gate_delays(TIME, wave, 640, 639, VDD)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def sources(lines):
    return {match.group(1): text for text in lines
            if (match := re.match(r"vcn(\d_\d) ", text))}


def test_drive_levels_of_a_single_node_carry():
    found = sources(carry.drive(639, 640, VDD))
    assert len(found) == 40
    # node 0: bit 7 closes (active low, falls), bit 0 opens; node 1 holds 128
    for name, (first, last) in {"0_7": (VDD, 0.0), "0_0": (0.0, VDD),
                                "1_7": (0.0, 0.0), "1_0": (VDD, VDD)}.items():
        _, value = parse_pwl(found[name])
        assert (value[0], value[-1]) == pytest.approx((first, last))
    when, _ = parse_pwl(found["0_7"])
    assert when[1] == pytest.approx(carry.T_STEP)


def test_drive_uses_one_bank_driver_a_node_msb_first():
    drivers = [text for text in carry.drive(639, 640, VDD) if text.startswith("xdc")]
    assert len(drivers) == 5
    assert drivers[2] == ("xdc2 cn2_7 cn2_6 cn2_5 cn2_4 cn2_3 cn2_2 cn2_1 cn2_0 "
                          "c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vdd 0 bankdrv")


def test_drive_saves_the_moving_lines():
    saved = [text for text in carry.drive(640, 641, VDD) if text.startswith(".save")]
    assert saved == [".save v(cn4_0) v(c4_0)"]


@pytest.mark.parametrize("bit, net", [(7, "xr.xc0_7.gate"), (4, "xr.xc0_4.gate"),
                                      (3, "c0_3"), (0, "c0_0")])
def test_switch_net_of_low_closing_bits_is_inside_the_cell(bit, net):
    assert carry.switch_net(0, bit) == net


def test_gate_dump_of_a_large_bit_reads_the_cell_gate():
    names = carry.gate_names(155, 156)
    assert ("cn4_5" in names and "xr.xc4_5.gate" in names and "c4_5" not in names
            and "xr.xc4_4.gate" in names and "c4_3" in names)


def test_gate_dump_goes_before_the_end_marker():
    deck = carry.with_gate_dump("run\nwrdata a.txt v(osc)\necho DONE\n.endc\n", "x", 639, 640)
    lines = deck.splitlines()
    assert lines[2].startswith("wrdata x.gates.txt v(cn0_0) v(c0_0) v(cn0_1)")
    assert "v(c1_" not in lines[2]
    assert lines[3] == "echo DONE"


@pytest.mark.parametrize("deck", ["run\n.endc\n", "echo DONE\necho DONE\n"])
def test_gate_dump_needs_one_end_marker(deck):
    with pytest.raises(SimError):
        carry.with_gate_dump(deck, "x", 639, 640)


# ----------------------------------------------------------------------------
# settled_period
# ----------------------------------------------------------------------------

def test_settled_period_known_answer():
    rise = np.arange(0.2e-9, 3e-9, 0.25e-9)
    gate = np.zeros_like(TIME)
    for edge in rise:
        gate[(TIME >= edge) & (TIME < edge + 0.125e-9)] = VDD
    assert carry.settled_period(TIME, gate, VDD / 2, 2.9e-9, scale=0.1) == \
        pytest.approx(0.25e-9, abs=2e-12)


def test_settled_period_leaves_out_the_start_up():
    # three start-up periods of 0.2 ns, then 0.25 ns
    rise = np.concatenate([0.1e-9 + 0.2e-9 * np.arange(4), 0.7e-9 + 0.25e-9 * np.arange(1, 10)])
    gate = np.zeros_like(TIME)
    for edge in rise:
        gate[(TIME >= edge) & (TIME < edge + 0.1e-9)] = VDD
    assert carry.settled_period(TIME, gate, VDD / 2, 2.9e-9, scale=0.1) == \
        pytest.approx(0.25e-9, abs=2e-12)


def test_settled_period_too_few_periods_fails():
    gate = line([(0.5e-9, 0.0), (0.51e-9, 1.0), (0.7e-9, 1.0), (0.71e-9, 0.0)])
    with pytest.raises(WaveError):
        carry.settled_period(TIME, gate, VDD / 2, 2.9e-9)
