# ----------------------------------------------------------------------------
# test_counter.py  Unit tests of the counter bench coverage
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import counter  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 0.7


def gray(value):
    return value ^ (value >> 1)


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


def record(osc_hz, stop=counter.STOP):
    # ideal prescaler and Gray counter behind a ring at osc_hz, as long as
    # the bench runs
    period = 1 / osc_hz
    time = np.arange(0.0, stop, 2e-12)
    rises = 0.1e-9 + period * np.arange(int(stop / period) + 2)
    osc = logic_wave(time, np.ravel(np.column_stack((rises, rises + period / 2))),
                     [1, 0] * len(rises), 0)
    div_rises = rises[::4] + 30e-12
    div_falls = rises[2::4] + 30e-12
    count = len(div_falls)
    div4 = logic_wave(time, np.ravel(np.column_stack((div_rises[:count], div_falls))),
                      [1, 0] * count, 0)
    values = 1 + np.arange(len(div_rises))
    wave = {"osc": osc, "div4": div4}
    for name, bit in (("g2", 2), ("g1", 1), ("g0", 0)):
        wave[name] = logic_wave(time, div_rises + 40e-12,
                                [(gray(value % 8) >> bit) & 1 for value in values], 0)
    return time, wave


@pytest.mark.parametrize("steps", [0, 8, 15])
def test_coverage_fails_short_record(steps):
    with pytest.raises(WaveError, match="Gray steps checked"):
        counter.check_coverage(steps)


@pytest.mark.parametrize("steps", [16, 40])
def test_coverage_passes_two_wraps(steps):
    counter.check_coverage(steps)


def test_run_covers_two_wraps_at_lowest_top_frequency():
    # a ring at 3.0 GHz, the least the ring row allows, still gives 16 steps
    time, wave = record(3.0e9)
    errors, steps, _ = counter.count_check(time, wave, VDD)
    assert errors == 0
    assert 16 <= steps <= 22
    counter.check_coverage(steps)


def test_run_too_short_for_slower_ring():
    # at 2.0 GHz the same record holds under two wraps, which must fail
    time, wave = record(2.0e9)
    errors, steps, _ = counter.count_check(time, wave, VDD)
    assert errors == 0
    assert steps < 16
    with pytest.raises(WaveError):
        counter.check_coverage(steps)


def test_steps_scale_with_ring_frequency():
    # twice the ring frequency gives about twice the Gray steps
    steps = [counter.count_check(*record(hz), VDD)[1] for hz in (3.5e9, 7.0e9)]
    assert steps[1] == pytest.approx(2 * steps[0], abs=3)
