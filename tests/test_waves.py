# ----------------------------------------------------------------------------
# test_waves.py  Unit tests of the waveform measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

VDD = 0.7
MID = VDD / 2


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def uneven_time(stop, low=1e-12, high=4e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def trapezoid(time, period, duty, edge=20e-12, delay=50e-12):
    # high time at mid level is duty * period exactly
    phase = np.mod(time - delay, period)
    high = duty * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rising - falling)


def clock_from_rises(time, rises, edge=20e-12):
    # each rising crossing at mid level sits at the given time, 50 % duty
    corners_t, corners_v = [0.0], [0.0]
    for start, end in zip(rises[:-1], rises[1:]):
        fall = start + (end - start) / 2
        corners_t += [start - edge / 2, start + edge / 2,
                      fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def write_rows(path, rows):
    path.write_text("".join(
        "".join(f" {value:.8e} " for value in row) + "\n" for row in rows))


def gray(value):
    return value ^ (value >> 1)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_read_ngspice_pairs_and_single_scale_agree():
    time, pairs = waves.read_wrdata(CASES / "pulse_pairs.txt",
                                    ["clk", "half"])
    time_single, single = waves.read_wrdata(CASES / "pulse_single.txt",
                                            ["clk", "half"])
    assert len(time) == 126
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-9)
    assert np.array_equal(time, time_single)
    for name in ("clk", "half"):
        assert np.array_equal(pairs[name], single[name])
    assert pairs["clk"][0] == 0.0 and pairs["half"][0] == VDD


def test_read_ngspice_known_clock():
    time, vectors = waves.read_wrdata(CASES / "pulse_pairs.txt",
                                      ["clk", "half"])
    rises = waves.crossings(time, vectors["clk"], MID, "rise")
    assert rises == pytest.approx([0.125e-9, 1.125e-9, 2.125e-9], rel=1e-6)
    duty = waves.duty(time, vectors["clk"], MID)
    assert duty == pytest.approx(0.4, rel=1e-6)
    falls = waves.crossings(time, vectors["half"], MID, "fall")
    assert falls == pytest.approx([0.225e-9, 2.225e-9], rel=1e-6)


def test_read_generated_layouts(tmp_path):
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    a = np.array([0.0, 0.1, 0.2, 0.3])
    b = np.array([0.7, 0.6, 0.5, 0.4])
    c = np.array([1.0, 2.0, 3.0, 4.0])

    write_rows(tmp_path / "pairs.txt", zip(time, a, time, b, time, c))
    write_rows(tmp_path / "single.txt", zip(time, a, b, c))
    for name in ("pairs.txt", "single.txt"):
        read_time, vectors = waves.read_wrdata(tmp_path / name, "abc")
        assert np.allclose(read_time, time, rtol=1e-8, atol=0)
        assert np.allclose(vectors["a"], a) and np.allclose(vectors["b"], b)
        assert np.allclose(vectors["c"], c)


def test_read_missing_and_empty(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        waves.read_wrdata(tmp_path / "absent.txt", ["clk"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveError, match="empty"):
        waves.read_wrdata(tmp_path / "empty.txt", ["clk"])
    (tmp_path / "blank.txt").write_text("\n  \n")
    with pytest.raises(WaveError, match="empty"):
        waves.read_wrdata(tmp_path / "blank.txt", ["clk"])


@pytest.mark.parametrize("text", [
    " 0.0 0.1 \n 1e-12 0.2x \n",
    " 0.0 0.1 \n 1e-12 # \n",
    " 0.0 0.1 \n 1e-12 nan \n",
])
def test_read_garbled_number(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(WaveError):
        waves.read_wrdata(tmp_path / "bad.txt", ["clk"])


def test_read_row_with_wrong_column_count(tmp_path):
    (tmp_path / "bad.txt").write_text(
        " 0.0 0.1 \n 1e-12 0.2 \n 2e-12 \n 3e-12 0.4 \n")
    with pytest.raises(WaveError, match="columns"):
        waves.read_wrdata(tmp_path / "bad.txt", ["clk"])


@pytest.mark.parametrize("file, names", [
    ("pulse_pairs.txt", ["clk"]),
    ("pulse_pairs.txt", ["clk", "half", "extra"]),
    ("pulse_single.txt", ["clk"]),
    ("pulse_single.txt", ["clk", "half", "extra"]),
])
def test_read_names_not_matching_columns(file, names):
    with pytest.raises(WaveError):
        waves.read_wrdata(CASES / file, names)


def test_read_time_not_increasing(tmp_path):
    write_rows(tmp_path / "back.txt", [(0, 0), (2e-12, 1), (1e-12, 2)])
    with pytest.raises(WaveError, match="increase"):
        waves.read_wrdata(tmp_path / "back.txt", ["clk"])
    write_rows(tmp_path / "repeat.txt", [(0, 0), (1e-12, 1), (1e-12, 2)])
    with pytest.raises(WaveError, match="increase"):
        waves.read_wrdata(tmp_path / "repeat.txt", ["clk"])


def test_read_pairs_on_different_time_bases(tmp_path):
    write_rows(tmp_path / "skew.txt", [(0, 0, 0, 1), (1e-12, 1, 2e-12, 1)])
    with pytest.raises(WaveError, match="time column"):
        waves.read_wrdata(tmp_path / "skew.txt", ["a", "b"])


# ----------------------------------------------------------------------------
# crossings, periods, frequency and duty
# ----------------------------------------------------------------------------

def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0])
    level = np.array([0.0, 1.0, 0.0])
    assert waves.crossings(time, level, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, level, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_of_sine():
    frequency = 2.4e9
    time = uneven_time(4e-9)
    value = MID + MID * np.sin(2 * np.pi * frequency * time)
    rises = waves.crossings(time, value, MID, "rise")
    falls = waves.crossings(time, value, MID, "fall")
    period = 1 / frequency
    # the sample at time zero sits on the level, so no rise is seen there
    assert rises == pytest.approx((np.arange(len(rises)) + 1) * period,
                                  abs=1e-4 * period)
    assert falls == pytest.approx((np.arange(len(falls)) + 0.5) * period,
                                  abs=1e-4 * period)


def test_crossing_on_a_sample_counts_once():
    rises = waves.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 1.0],
                            0.5, "rise")
    assert rises == pytest.approx([1.0])


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_reject_unknown_edge(edge):
    with pytest.raises(WaveError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


def test_crossings_reject_bad_time():
    with pytest.raises(WaveError):
        waves.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(WaveError):
        waves.crossings([0.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


def test_periods_of_sine():
    frequency = 2.4e9
    time = uneven_time(5e-9)
    value = MID + MID * np.sin(2 * np.pi * frequency * time)
    result = waves.periods(time, value, MID)
    assert len(result) >= 10
    assert result == pytest.approx(1 / frequency, rel=1e-3)


def test_mean_frequency_over_window():
    # 2 GHz up to 5 ns, then 3 GHz
    time = uneven_time(10e-9)
    step = 5e-9
    cycles = np.where(time < step, 2e9 * time,
                      2e9 * step + 3e9 * (time - step))
    value = MID + MID * np.sin(2 * np.pi * cycles)
    assert waves.mean_frequency(time, value, MID, 0.0, 4.9e-9) == \
        pytest.approx(2e9, rel=1e-3)
    assert waves.mean_frequency(time, value, MID, 5.1e-9, 10e-9) == \
        pytest.approx(3e9, rel=1e-3)


def test_too_few_crossings():
    time = uneven_time(1e-9)
    value = MID + MID * np.sin(2 * np.pi * 1.5e9 * time)
    with pytest.raises(WaveError, match="crossings"):
        waves.periods(time, value, MID)
    with pytest.raises(WaveError, match="crossings"):
        waves.mean_frequency(time, value, MID, 0.0, 1e-9)
    with pytest.raises(WaveError, match="crossings"):
        waves.periods(time, np.zeros_like(time), MID)


def test_duty_of_trapezoid():
    period = 1 / 1.6e9
    time = uneven_time(6e-9)
    value = trapezoid(time, period, 0.4)
    assert len(waves.duty(time, value, MID)) >= 8
    assert waves.duty(time, value, MID) == pytest.approx(0.4, rel=1e-3)
    assert waves.duty(time, VDD - value, MID) == pytest.approx(0.6, rel=1e-3)
    assert waves.periods(time, value, MID) == pytest.approx(period, rel=1e-3)


def test_duty_too_few_crossings():
    period = 1 / 1.6e9
    time = uneven_time(4e-9)
    value = trapezoid(time, period, 0.4)
    short = time < 0.9 * period
    with pytest.raises(WaveError, match="crossings"):
        waves.duty(time[short], value[short], MID)


# ----------------------------------------------------------------------------
# Gray code and bit sampling
# ----------------------------------------------------------------------------

def test_gray_decode_msb_first():
    sequence = [[0, 0, 0], [0, 0, 1], [0, 1, 1], [0, 1, 0],
                [1, 1, 0], [1, 1, 1], [1, 0, 1], [1, 0, 0]]
    assert [waves.gray_decode(code) for code in sequence] == list(range(8))
    assert list(waves.gray_decode(np.array(sequence))) == list(range(8))


def test_gray_decode_rejects_non_bits():
    with pytest.raises(WaveError):
        waves.gray_decode([0, 2, 1])
    with pytest.raises(WaveError):
        waves.gray_decode([])


# ----------------------------------------------------------------------------
# Ring-cycle decode
# ----------------------------------------------------------------------------

J_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


def count_word(shadow, counter, r):
    # bits h2 h1 h0 g2 g1 g0 j1 j0
    return ([(gray(shadow % 8) >> bit) & 1 for bit in (2, 1, 0)] +
            [(gray(counter % 8) >> bit) & 1 for bit in (2, 1, 0)] + list(J_BITS[r]))


def count_words(cycles, counter=0):
    """Words of the count path from div4's fall on, one a ring cycle.

    A steps as j goes 01 to 11 and B takes A as j goes 10 to 00, as the
    prescaler, counter and shadow register do.
    """
    shadow, words = counter, []
    for cycle in range(cycles):
        r = cycle % 4
        if r == 2:
            counter += 1
        elif r == 0 and cycle:
            shadow = counter
        words.append(count_word(shadow, counter, r))
    return np.array(words)


def test_ring_decode_counts_every_ring_cycle():
    index, mismatch = waves.ring_decode(count_words(64))
    assert list(index) == [(cycle + 2) % 32 for cycle in range(64)]
    assert sorted(set(index.tolist())) == list(range(32))
    assert not mismatch.any()


def test_ring_decode_known_words():
    # r 2 and 3 read B, r 0 and 1 read A; B = 5 and A = 6 after A stepped
    assert waves.ring_decode([count_word(5, 6, 2)])[0][0] == 24
    assert waves.ring_decode([count_word(5, 6, 3)])[0][0] == 25
    assert waves.ring_decode([count_word(6, 6, 0)])[0][0] == 26
    assert waves.ring_decode([count_word(6, 6, 1)])[0][0] == 27
    # the top of the count wraps to 0 and 1
    assert list(waves.ring_decode([count_word(7, 0, 2), count_word(7, 0, 3),
                                   count_word(0, 0, 0)])[0]) == [0, 1, 2]


def test_ring_decode_reads_the_settled_counter():
    # A moving under r 2 and B under r 0 do not change the count
    assert waves.ring_decode([count_word(5, 1, 2)])[0][0] == 24
    assert waves.ring_decode([count_word(2, 6, 0)])[0][0] == 26


@pytest.mark.parametrize("shadow, counter, r", [(5, 6, 1), (7, 6, 1), (6, 6, 3), (4, 6, 3)])
def test_ring_decode_mismatch_in_settled_states(shadow, counter, r):
    index, mismatch = waves.ring_decode([count_word(shadow, counter, r),
                                         count_word(counter, counter, 1),
                                         count_word(counter - 1, counter, 3)])
    assert list(mismatch) == [True, False, False]


def test_ring_decode_never_flags_moving_states():
    words = [count_word(shadow, 3, r) for shadow in range(8) for r in (0, 2)]
    assert not waves.ring_decode(words)[1].any()


def test_ring_decode_catches_swapped_or_reversed_bits():
    words = count_words(64)
    steps = lambda bits: np.diff(waves.ring_decode(bits)[0]) % 32
    assert np.all(steps(words) == 1)
    # j1 and j0 swapped, B and A swapped, or time reversed: not one a cycle
    assert not np.all(steps(words[:, [0, 1, 2, 3, 4, 5, 7, 6]]) == 1)
    assert not np.all(steps(words[:, [3, 4, 5, 0, 1, 2, 6, 7]]) == 1)
    assert np.all(steps(words[::-1]) == 31)
    # an LSB of A stuck at zero is seen
    stuck = words.copy()
    stuck[:, 5] = 0
    assert not np.all(steps(stuck) == 1)


@pytest.mark.parametrize("bits", [
    np.zeros((4, 7), dtype=int), np.zeros(8, dtype=int), np.zeros((0, 8), dtype=int),
    np.zeros((2, 4, 8), dtype=int), np.full((3, 8), 2), np.full((3, 8), 0.5)])
def test_ring_decode_refuses_garbled_words(bits):
    with pytest.raises(WaveError):
        waves.ring_decode(bits)


def test_sample_bits_just_before_sample():
    # bit waveforms of a Gray counter stepping 1 ns after each sample
    counts = [3, 4, 5, 6, 7, 0, 1]
    samples = 2e-9 * np.arange(1, len(counts) + 1)
    time = uneven_time(samples[-1] + 1e-9)
    ramp = 10e-12
    bits = []
    for bit in (2, 1, 0):
        corners_t, corners_v = [0.0], [VDD * ((gray(counts[0]) >> bit) & 1)]
        for index, count in enumerate(counts[1:]):
            # the change starts exactly at a sample, so the old value is read
            start = samples[index]
            corners_t += [start, start + ramp]
            corners_v += [corners_v[-1], VDD * ((gray(count) >> bit) & 1)]
        bits.append(np.interp(time, corners_t, corners_v))

    read = waves.sample_bits(time, bits, samples[1:], MID)
    assert read.shape == (len(counts) - 1, 3)
    assert list(waves.gray_decode(read)) == counts[1:]
    earlier = waves.sample_bits(time, bits, samples[:-1] + 2e-9 - 1e-12, MID)
    assert list(waves.gray_decode(earlier)) == counts[1:]


def test_sample_bits_rejects_mapping_and_range():
    time = np.linspace(0, 1e-9, 11)
    bit = np.zeros_like(time)
    with pytest.raises(WaveError, match="MSB"):
        waves.sample_bits(time, {"q2": bit, "q1": bit, "q0": bit},
                          [5e-10], MID)
    with pytest.raises(WaveError, match="outside"):
        waves.sample_bits(time, [bit, bit, bit], [2e-9], MID)


# ----------------------------------------------------------------------------
# wrong_sign and unlocked_cycles
# ----------------------------------------------------------------------------

def test_wrong_sign():
    errors = [2.0, -3.0, 1.0, 0.0, -1.0, 4.0]
    corrections = [1, -2, -1, 0, 0, 3]
    assert waves.wrong_sign(errors, corrections) == 1
    assert waves.wrong_sign(errors, [-c for c in corrections]) == 3
    assert waves.wrong_sign([0.0, 0.0], [5, -5]) == 0
    assert waves.wrong_sign([3.0, -3.0], [0, 0]) == 0


def test_wrong_sign_rejects_bad_input():
    with pytest.raises(WaveError):
        waves.wrong_sign([], [])
    with pytest.raises(WaveError):
        waves.wrong_sign([1.0, 2.0], [1])


def test_unlocked_cycles():
    assert waves.unlocked_cycles([1, 1, 0, 1, 0]) == 2
    assert waves.unlocked_cycles(np.ones(10, dtype=bool)) == 0
    with pytest.raises(WaveError, match="empty"):
        waves.unlocked_cycles([])
    with pytest.raises(WaveError):
        waves.unlocked_cycles([1, 0.7])


# ----------------------------------------------------------------------------
# stretch_pct
# ----------------------------------------------------------------------------

PERIOD = 1 / 3e9


def droop_clock(first, second):
    # 12 steady periods, one 1 % long across the floor, then the two measured
    lengths = [PERIOD] * 12 + [1.01 * PERIOD, first * PERIOD,
                               second * PERIOD] + [PERIOD] * 4
    rises = 0.1e-9 + np.concatenate(([0.0], np.cumsum(lengths)))
    time = uneven_time(rises[-1] + 0.2e-9)
    return time, clock_from_rises(time, rises), rises


@pytest.mark.parametrize("first, second", [(1.05, 1.08), (1.08, 1.05)])
def test_stretch_picks_smaller_period(first, second):
    time, leaf, rises = droop_clock(first, second)
    floor = rises[12] + 50e-12
    stretch = waves.stretch_pct(time, leaf, floor, rises[0] - 10e-12,
                                rises[12] + 50e-12, MID)
    assert stretch == pytest.approx(5.0, abs=1e-3)


def test_stretch_sign_of_shortening():
    time, leaf, rises = droop_clock(0.95, 0.97)
    stretch = waves.stretch_pct(time, leaf, rises[12] + 50e-12,
                                rises[0] - 10e-12, rises[12] + 50e-12, MID)
    assert stretch == pytest.approx(-5.0, abs=1e-3)


def test_stretch_period_starting_at_floor_counts():
    time, leaf, rises = droop_clock(1.05, 1.08)
    floor = waves.crossings(time, leaf, MID, "rise")[13]
    stretch = waves.stretch_pct(time, leaf, floor, rises[0] - 10e-12,
                                rises[11] + 50e-12, MID)
    assert stretch == pytest.approx(5.0, abs=1e-3)


def test_stretch_too_few_periods():
    time, leaf, rises = droop_clock(1.05, 1.08)
    with pytest.raises(WaveError, match="before"):
        waves.stretch_pct(time, leaf, rises[12] + 50e-12, rises[0] - 10e-12,
                          rises[2] + 50e-12, MID)
    with pytest.raises(WaveError, match="after"):
        waves.stretch_pct(time, leaf, rises[-2] - 50e-12, rises[0] - 10e-12,
                          rises[12] + 50e-12, MID)
