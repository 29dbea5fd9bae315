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
def test_slowest_takes_each_bit_largest(order):
    tables = [{0: 1.0, 7: 5.0}, {0: 3.0, 7: 2.0, 6: 4.0}][::order]
    assert carry.slowest(tables) == {0: 3.0, 7: 5.0, 6: 4.0}


# ----------------------------------------------------------------------------
# gate_delays
# ----------------------------------------------------------------------------

def carry_waves(before, after, close_ramp, open_ramp):
    """Code lines stepping at 1 ns and gates that follow with the given ramps."""
    wave = {}
    for bit in carry.BITS:
        was, now = (before >> bit) & 1, (after >> bit) & 1
        if was == now:
            wave[f"cn{bit}"] = line([(0.0, 1.0 - was)])
            wave[f"c{bit}"] = line([(0.0, float(was))])
        else:
            wave[f"cn{bit}"] = code_step(falls=bool(now))
            wave[f"c{bit}"] = gate_rise(*close_ramp) if now else gate_fall(*open_ramp)
    return wave


def test_gate_delays_of_a_carry_up():
    wave = carry_waves(63, 64, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    close, start, end = carry.gate_delays(TIME, wave, 63, 64, VDD)
    assert sorted(close) == [6] and sorted(start) == sorted(end) == [0, 1, 2, 3, 4, 5]
    assert close[6] == pytest.approx(90e-12, abs=0.5e-12)
    assert start[0] == pytest.approx(310e-12, abs=0.5e-12)
    assert end[5] == pytest.approx(390e-12, abs=0.5e-12)


def test_gate_delays_of_a_carry_down():
    wave = carry_waves(128, 127, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    close, start, end = carry.gate_delays(TIME, wave, 128, 127, VDD)
    assert sorted(close) == [0, 1, 2, 3, 4, 5, 6] and sorted(start) == [7]


def test_gate_delays_missing_gate_fails():
    wave = carry_waves(63, 64, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    del wave["c6"]
    with pytest.raises(WaveError):
        carry.gate_delays(TIME, wave, 63, 64, VDD)


def test_gate_delays_with_codes_swapped_fails():
    # waves of 63 to 64 read as 64 to 63
    wave = carry_waves(63, 64, (1.0e-9, 1.1e-9), (1.3e-9, 1.4e-9))
    with pytest.raises(WaveError):
        carry.gate_delays(TIME, wave, 64, 63, VDD)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_drive_levels_of_a_carry_up():
    lines = carry.drive(63, 64, VDD)
    sources = {match.group(1): text for text in lines
               if (match := re.match(r"vcn(\d) ", text))}
    for bit, (first, last) in {7: (VDD, VDD), 6: (VDD, 0.0), 0: (0.0, VDD)}.items():
        _, value = parse_pwl(sources[str(bit)])
        assert (value[0], value[-1]) == pytest.approx((first, last))
    when, _ = parse_pwl(sources["6"])
    assert when[1] == pytest.approx(carry.T_STEP)


def test_drive_uses_one_bank_driver_msb_first():
    drivers = [text for text in carry.drive(63, 64, VDD) if text.startswith("xdc")]
    assert drivers == ["xdc cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 bankdrv"]


def test_gate_dump_goes_before_the_end_marker():
    deck = carry.with_gate_dump("run\nwrdata a.txt v(osc)\necho DONE\n.endc\n", "x")
    lines = deck.splitlines()
    assert lines[2].startswith("wrdata x.gates.txt v(cn0) v(c0) v(cn1)")
    assert lines[3] == "echo DONE"


@pytest.mark.parametrize("deck", ["run\n.endc\n", "echo DONE\necho DONE\n"])
def test_gate_dump_needs_one_end_marker(deck):
    with pytest.raises(SimError):
        carry.with_gate_dump(deck, "x")
