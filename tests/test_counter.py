# ----------------------------------------------------------------------------
# test_counter.py  Unit tests of the ring-cycle count bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import counter  # noqa: E402
from waves import WaveError  # noqa: E402
import blocks  # noqa: E402
import ring  # noqa: E402
import waves  # noqa: E402

VDD    = 0.7
PERIOD = 200e-12
WINDOW = (-6e-12, 6e-12)


def gray(value):
    return value ^ (value >> 1)


# ----------------------------------------------------------------------------
# Ideal count path
# ----------------------------------------------------------------------------

def logic_wave(time, changes, levels, first, ramp=4e-12):
    """Takes levels[k] from changes[k] on, crossing mid level at changes[k]."""
    corners_t, corners_v, level = [0.0], [VDD * first], first
    for when, new in sorted(zip(changes, levels)):
        if new != level:
            corners_t += [when - ramp / 2, when + ramp / 2]
            corners_v += [VDD * level, VDD * new]
            level = new
    corners_t.append(time[-1] + 1.0)
    corners_v.append(VDD * level)
    return np.interp(time, corners_t, corners_v)


def record(samples=60, t_j=30e-12, t_a=40e-12, t_b=35e-12, shadow_on_rise=False,
           sample_after=2e-12, count=5, shadow=2, state=1):
    """Ring, prescaler, A, B and a synchroniser that takes each input as it
    was sample_after past the clk_ref crossing, read one edge later.

    The delays of A and B count from the j1 edge at the synchroniser.
    """
    _, ref_period, ref_delay, stop = counter.schedule(PERIOD, samples)
    time = np.arange(0.0, stop, 1e-12)
    rises = 0.1e-9 + PERIOD * np.arange(int(stop / PERIOD))
    osc = logic_wave(time, np.concatenate([rises, rises + PERIOD / 2]),
                     [1] * len(rises) + [0] * len(rises), 0)

    # Johnson state, then A on the rise and B on the fall of j1
    j_times, j_states = [0.0], [state]
    a_times, a_values = [0.0], [count]
    b_times, b_values = [0.0], [shadow]
    for rise in rises:
        state = (state + 1) % 4
        when = rise + t_j
        j_times.append(when)
        j_states.append(state)
        if state == 2:
            count = (count + 1) % 8
            a_times.append(when + t_a)
            a_values.append(count)
            if shadow_on_rise:
                b_times.append(when + t_b)
                b_values.append(count)
        if state == 0 and not shadow_on_rise:
            b_times.append(when + t_b)
            b_values.append(count)

    j_bits = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
    wave = {"osc": osc}
    for index, name in enumerate(("j1", "j0")):
        levels = [j_bits[s][index] for s in j_states]
        wave[name] = logic_wave(time, j_times[1:], levels[1:], levels[0])
    wave["div4"] = logic_wave(time, np.array(j_times[1:]) + 8e-12,
                              [j_bits[s][0] for s in j_states[1:]], j_bits[j_states[0]][0])
    for prefix, times, values in (("g", a_times, a_values), ("h", b_times, b_values)):
        for bit in (2, 1, 0):
            levels = [(gray(v) >> bit) & 1 for v in values]
            wave[f"{prefix}{bit}"] = logic_wave(time, times[1:], levels[1:], levels[0])

    # reference and ideal synchroniser
    clock = ref_delay + ref_period * np.arange(int((stop - ref_delay) / ref_period) + 1)
    wave["refs"] = logic_wave(time, np.concatenate([clock - 20e-12, clock + ref_period / 2]),
                              [1] * len(clock) + [0] * len(clock), 0)
    wave["clk_ref"] = logic_wave(time, np.concatenate([clock, clock + ref_period / 2]),
                                 [1] * len(clock) + [0] * len(clock), 0)
    for name in counter.SAMPLED:
        taken = (wave[name][np.searchsorted(time, clock + sample_after)] > VDD / 2).astype(int)
        # the bits taken at edge k appear after edge k + 1
        wave[f"c{name}"] = logic_wave(time, clock[1:] + 25e-12, list(taken[:-1]), 0)
    return time, wave


# ----------------------------------------------------------------------------
# Whole record
# ----------------------------------------------------------------------------

def test_ideal_count_path_has_no_errors():
    time, wave = record()
    result = counter.analyse(time, wave, VDD, PERIOD, WINDOW)
    assert result["errors"] == 0
    assert result["steps"] >= counter.MIN_STEPS and result["wraps"] >= 2
    assert len(result["bins"]) == counter.PHASE_BINS
    counter.check_coverage(result["steps"], result["wraps"])
    # A 40 ps after j1 rises, B 35 ps after it falls, every change
    assert result["delay_a"] == pytest.approx(40e-12, abs=0.5e-12)
    assert result["delay_b"] == pytest.approx(35e-12, abs=0.5e-12)


@pytest.mark.parametrize("state, count, shadow", [(0, 0, 0), (3, 7, 4), (2, 1, 6)])
def test_any_power_up_state_counts(state, count, shadow):
    time, wave = record(samples=8, state=state, count=count, shadow=shadow)
    assert counter.analyse(time, wave, VDD, PERIOD, WINDOW)["errors"] == 0


def test_shadow_on_the_wrong_edge_is_caught():
    # B loaded with A as div4 rises reads four ring cycles off and mismatches
    time, wave = record(shadow_on_rise=True)
    assert counter.analyse(time, wave, VDD, PERIOD, WINDOW)["errors"] > 10


def test_counter_moving_before_j1_is_caught_and_measured():
    # A moves 60 ps before j1 reaches the synchroniser: the samples that fall
    # between read the new A in state 1
    time, wave = record(t_a=-60e-12)
    result = counter.analyse(time, wave, VDD, PERIOD, WINDOW)
    assert result["errors"] > 0
    assert np.min(result["delay_a"]) == pytest.approx(-60e-12, abs=0.5e-12)


def test_sampling_outside_the_window_is_an_error():
    # a synchroniser that samples 30 ps late takes edges the window does not allow
    time, wave = record(sample_after=30e-12)
    assert counter.analyse(time, wave, VDD, PERIOD, WINDOW)["errors"] > 0
    assert counter.analyse(time, wave, VDD, PERIOD, (-6e-12, 36e-12))["errors"] == 0


def test_missing_ring_edge_in_the_prescaler_is_caught():
    time, wave = record()
    # one osc pulse the prescaler never saw: the count falls one behind
    extra = np.argmin(np.abs(time - 6.05e-9))
    bump = np.exp(-((time - time[extra]) / 15e-12) ** 2) * VDD
    wave["osc"] = np.maximum(wave["osc"], bump * (wave["osc"] < VDD / 2))
    assert counter.analyse(time, wave, VDD, PERIOD, WINDOW)["errors"] == 1


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def test_ring_edges_pair_each_rise_with_its_j_change():
    rises = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    changes = np.array([1.03, 2.031, 4.029]) * 1e-9
    arrivals = counter.ring_edges(rises, changes)
    # the rise at 3 ns has no change of its own and takes the median delay
    assert arrivals == pytest.approx(np.array([1.03, 2.031, 3.030, 4.029]) * 1e-9, abs=1e-15)
    with pytest.raises(WaveError):
        counter.ring_edges([1e-9], changes)


def test_count_errors_known_answers():
    arrivals = 1e-9 + 0.2e-9 * np.arange(40)
    samples = 1.1e-9 + 0.45e-9 * np.arange(12)
    edges = np.searchsorted(arrivals, samples)
    index = (edges + 7) % 32
    flags = np.zeros(len(samples), dtype=bool)
    assert counter.count_errors(index, flags, samples, arrivals, WINDOW) == 0

    # a misread sample makes two wrong steps, at the end one, and a lasting
    # slip counts once
    misread = index.copy()
    misread[5] = (misread[5] + 4) % 32
    assert counter.count_errors(misread, flags, samples, arrivals, WINDOW) == 2
    misread = index.copy()
    misread[-1] = (misread[-1] + 4) % 32
    assert counter.count_errors(misread, flags, samples, arrivals, WINDOW) == 1
    slip = index.copy()
    slip[6:] = (slip[6:] + 1) % 32
    assert counter.count_errors(slip, flags, samples, arrivals, WINDOW) == 1

    # a mismatch always counts
    marked = flags.copy()
    marked[3] = True
    assert counter.count_errors(index, marked, samples, arrivals, WINDOW) == 1


@pytest.mark.parametrize("offset, either", [(-5e-12, True), (5e-12, True), (-8e-12, False),
                                            (8e-12, False)])
def test_edge_near_a_sample_within_the_window_only(offset, either):
    arrivals = 1e-9 + 0.2e-9 * np.arange(20)
    samples = 1.1e-9 + 0.45e-9 * np.arange(6)
    samples[3] = arrivals[8] - offset
    index = np.searchsorted(arrivals, samples) % 32
    flags = np.zeros(len(samples), dtype=bool)
    # count the near edge on the other side of the sample than its time says
    moved = index.copy()
    moved[3] = (moved[3] + (1 if offset > 0 else -1)) % 32
    assert counter.count_errors(moved, flags, samples, arrivals, WINDOW) == (0 if either else 2)
    assert counter.count_errors(index, flags, samples, arrivals, WINDOW) == 0


def test_count_errors_refuse_bad_input():
    arrivals = 1e-9 + 0.2e-9 * np.arange(10)
    samples = np.array([1.1e-9, 1.5e-9, 1.9e-9])
    index = np.array([1, 3, 5])
    flags = np.zeros(3, dtype=bool)
    with pytest.raises(WaveError):
        counter.count_errors(index[:2], flags, samples, arrivals, WINDOW)
    with pytest.raises(WaveError):
        counter.count_errors(index, flags, samples[::-1], arrivals, WINDOW)
    with pytest.raises(WaveError):
        counter.count_errors(index, flags, samples, arrivals, (5e-12, -5e-12))
    with pytest.raises(WaveError):
        counter.count_errors(index, flags, samples, arrivals, (-0.1e-9, 0.1e-9))


def test_phase_bins_known_answer():
    changes = np.array([0.0, 200e-12, 400e-12])
    samples = np.array([10e-12, 260e-12, 560e-12])
    # state 1 at 10 ps, state 2 at 60 ps, state 3 at 160 ps into the state
    assert counter.phase_bins(samples, changes, [1, 2, 3], PERIOD) == {4, 9, 15}
    with pytest.raises(WaveError):
        counter.phase_bins(np.array([-1e-12]), changes, [0], PERIOD)


def test_nearest_delays_keep_their_sign():
    causes = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert counter.nearest_delays(causes, [1.04e-9, 2.96e-9]) == pytest.approx(
        [40e-12, -40e-12], abs=1e-16)
    with pytest.raises(WaveError):
        counter.nearest_delays([], [1e-9])


def test_check_coverage():
    counter.check_coverage(64, 2)
    with pytest.raises(WaveError, match="ring edges"):
        counter.check_coverage(63, 2)
    with pytest.raises(WaveError, match="wraps"):
        counter.check_coverage(80, 1)


@pytest.mark.parametrize("rising, falling", [((-3.8e-12, -2.0e-12), (1.6e-12, 3.4e-12)),
                                             ((1.6e-12, 3.4e-12), (-3.8e-12, -2.0e-12))])
def test_sampling_spread_and_window_both_orders(rising, falling):
    brackets = {True: rising, False: falling}
    assert counter.sampling_spread(brackets) == pytest.approx(7.2e-12, abs=1e-18)
    early, late = counter.sampling_window(brackets, 3e-12)
    assert early == pytest.approx(-6.4e-12, abs=1e-18)
    assert late == pytest.approx(6.8e-12, abs=1e-18)


def test_sampling_spread_refuses_garbled_brackets():
    with pytest.raises(WaveError):
        counter.sampling_spread({True: (-3e-12, -2e-12)})
    with pytest.raises(WaveError):
        counter.sampling_spread({True: (-2e-12, -3e-12), False: (1e-12, 2e-12)})


# ----------------------------------------------------------------------------
# Decks and schedule
# ----------------------------------------------------------------------------

def test_schedule_in_ring_periods():
    step, ref_period, ref_delay, stop = counter.schedule(200e-12, 60)
    assert step == pytest.approx(200e-12 / 60)
    assert ref_period == pytest.approx(225e-12)
    assert ref_delay == pytest.approx(counter.RING_START + 6 * 200e-12)
    assert stop == pytest.approx(ref_delay + 62.5 * 225e-12)
    # a slow ring keeps the step of the ring bench
    assert counter.schedule(300e-12, 8)[0] == counter.STEP_MAX
    # the long run spans two wraps of the count
    assert 60 * counter.REF_PERIODS >= counter.MIN_STEPS + 1


def test_powerup_sets_every_flop():
    text = counter.powerup(((1, 0), 3, 6, 0x0001, 0x8000), 0.7)
    levels = {}
    for line in text.splitlines():
        assert line.startswith(".ic ")
        for item in line.split()[1:]:
            node, value = item[2:].split(")=")
            assert node not in levels
            levels[node] = float(value)
    # two TSPC flops, six of the counters and sixteen master-slave flops
    assert len(levels) == 3 * 2 + 3 * 6 + 4 * 16
    assert levels["xpre.qb"] == 0.7 and levels["xpre.qa"] == 0.0
    assert levels["xpre.yb"] == 0.0 and levels["xpre.xb"] == 0.7
    # A = 3 is Gray 010 and B = 6 Gray 101, each flop holding the complement
    assert [levels[f"xcnt.g{bit}b"] for bit in (2, 1, 0)] == [0.7, 0.0, 0.7]
    assert [levels[f"xshd.h{bit}b"] for bit in (2, 1, 0)] == [0.0, 0.7, 0.0]
    # master bit 0 is flop a of h2, slave bit 15 flop b of j0
    assert levels["xsync.m1ah2"] == 0.7 and levels["xsync.m2ah2"] == 0.0
    assert levels["xsync.s1bj0"] == 0.7 and levels["cj0"] == 0.0
    assert levels["xsync.s1ah2"] == 0.0 and levels["xsync.sh2"] == 0.7


def test_powerup_states_differ():
    offsets = {(shadow - count) % 8 for _, count, shadow, _, _ in counter.POWERUP}
    states = {j for j, *_ in counter.POWERUP}
    assert len(offsets) == len(counter.POWERUP) and len(states) == 4


class FakeCorner:
    vdd = 0.7

    def includes(self):
        return ".include header.spice\n.include cells.spice"


def test_deck_fills_every_value():
    text = counter.deck(FakeCorner(), "count2", counter.POWERUP[2], 200e-12, 8)
    step, ref_period, ref_delay, stop = counter.schedule(200e-12, 8)
    assert f".tran {step:.3e} {stop:.4e} uic" in text
    assert f"pulse(0 {{vdd}} {ref_delay:.4e} 40p 40p {ref_period / 2 - 40e-12:.4e} " \
           f"{ref_period:.4e})" in text
    assert "set run = count2" in text and " v(xpre.qa)=0.7" in text
    assert "xsync clk_ref h2 h1 h0 g2 g1 g0 j1 j0 ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 vdd 0 sync2" in text


def test_pilot_runs_again_with_longer_windows_when_the_ring_is_slower_than_the_bound(monkeypatch):
    calls = []

    def fake_run(corner, folder, name, rows, supply, slow, fast):
        calls.append(slow(0, 0))
        if len(calls) == 1:
            raise waves.ShortWindow("coarse 0 fine 0: 2 edges in its window")
        return {row: 0.32e-9 for row in rows}

    monkeypatch.setattr(blocks, "run_ring", fake_run)
    periods = blocks.run_ring_bounded(None, None, "pilot", [(0, 0)], 0.7)
    assert periods == {(0, 0): 0.32e-9}
    assert calls[1] == pytest.approx(ring.SLOWER * calls[0])


def test_pilot_stops_when_the_longer_windows_are_still_too_short(monkeypatch):
    def fake_run(corner, folder, name, rows, supply, slow, fast):
        raise waves.ShortWindow("coarse 0 fine 0: 1 edges in its window")

    monkeypatch.setattr(blocks, "run_ring", fake_run)
    with pytest.raises(waves.ShortWindow):
        blocks.run_ring_bounded(None, None, "pilot", [(0, 0)], 0.7)
