# ----------------------------------------------------------------------------
# waves.py  Measurements on ngspice wrdata waveforms
# ----------------------------------------------------------------------------

import math
import warnings
from collections.abc import Mapping
from pathlib import Path

import numpy as np

GRAY_MODULUS = 8
RING_MODULUS = 32


class WaveError(ValueError):
    """A waveform file or signal that cannot be measured."""


class ShortWindow(WaveError):
    """A window sized on a predicted period holds too few periods, so the
    run may be repeated with longer windows."""


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file into (time, {name: values}).

    Both layouts are accepted: a time and value pair for every vector (the
    default), or one time column followed by one column per vector (with
    `set wr_singlescale`). The file must carry no header (`wr_vecnames` unset).
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise WaveError(f"{path}: names must be given once each, got {names}")

    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            table = np.loadtxt(path, dtype=float, comments=None, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from None
    if table.size == 0:
        raise WaveError(f"{path}: empty file")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: non-finite value")

    count = len(names)
    columns = table.shape[1]
    if columns == 2 * count:
        time = table[:, 0]
        for index in range(1, count):
            if not np.array_equal(table[:, 2 * index], time):
                raise WaveError(f"{path}: time column of {names[index]} "
                                "differs from the first")
        values = [table[:, 2 * index + 1] for index in range(count)]
    elif columns == count + 1:
        time = table[:, 0]

        # Pairs for half as many vectors also give count + 1 columns when
        # count is odd. A repeated time column tells them apart.
        if count > 1 and columns % 2 == 0 and all(
                np.array_equal(table[:, index], time)
                for index in range(2, columns, 2)):
            raise WaveError(f"{path}: time and value pairs for "
                            f"{columns // 2} vectors, not {count} names")
        values = [table[:, index + 1] for index in range(count)]
    else:
        raise WaveError(f"{path}: {columns} columns for {count} names, "
                        f"expected {2 * count} (pairs) or {count + 1} "
                        "(single scale)")

    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    if np.any(np.diff(time) <= 0):
        bad = int(np.flatnonzero(np.diff(time) <= 0)[0]) + 1
        raise WaveError(f"{path}: time does not increase at row {bad + 1}")
    return time.copy(), {name: column.copy()
                         for name, column in zip(names, values)}


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveError(f"time and value must be 1-D of equal length, "
                        f"got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise WaveError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("waveform has a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise WaveError("time is not strictly increasing")
    return t, v


def _increasing(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise WaveError(f"{what} must be a 1-D array of finite times")
    if np.any(np.diff(times) <= 0):
        raise WaveError(f"{what} must be strictly increasing")
    return times


def _finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise WaveError(f"{what} must be finite, got {value}")
    return value


# ----------------------------------------------------------------------------
# Crossings, periods and duty
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge ("rise" or "fall").

    A sample at or above level counts as high. Each crossing is linearly
    interpolated between the two samples either side of it.
    """
    if edge not in ("rise", "fall"):
        raise WaveError(f'edge must be "rise" or "fall", got {edge!r}')
    t, v = _waveform(t, v)
    level = _finite(level, "level")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level):
    """Periods between successive rising crossings of level."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising crossings, need at least 2")
    return np.diff(rises)


def mean_frequency(t, v, level, t_start, t_end):
    """Mean frequency from the rising crossings inside [t_start, t_end]."""
    t_start = _finite(t_start, "t_start")
    t_end = _finite(t_end, "t_end")
    if t_end <= t_start:
        raise WaveError("window end must follow its start")

    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_end)]
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising crossings in the window, "
                        "need at least 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(t, v, level):
    """Duty cycle (high time over period, 0 to 1) of every whole period."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} rising crossings, need at least 2")

    # crossings alternate, so each period holds exactly one fall
    falls = falls[falls > rises[0]][:len(rises) - 1]
    return (falls - rises[:-1]) / np.diff(rises)


# ----------------------------------------------------------------------------
# Edge counting and Gray code
# ----------------------------------------------------------------------------

def gray_decode(bits):
    """Binary value of Gray code bits given MSB first.

    One code gives an int. A 2-D array, one code a row, gives an array.
    """
    bits = np.asarray(bits)
    if bits.ndim not in (1, 2) or bits.shape[-1] == 0:
        raise WaveError(f"Gray bits must be 1-D or 2-D, got {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise WaveError("Gray bits must be 0 or 1")

    binary = np.cumsum(bits.astype(int), axis=-1) % 2
    weights = 1 << np.arange(bits.shape[-1] - 1, -1, -1)
    value = binary @ weights
    return int(value) if bits.ndim == 1 else value


def ring_decode(bits):
    """Ring-cycle index modulo 32 and the settled check of each count word.

    bits holds one word a row, in the order h2 h1 h0 g2 g1 g0 j1 j0 (shadow
    register B, counter A, prescaler state j). r = {j1, j1 ^ j0} counts ring
    cycles since div4 fell. In r 2 and 3 A has just moved and B is read, in
    r 0 and 1 B has just moved and A is read. B must equal A at r 1 and
    A - 1 at r 3, and any other pair there is a mismatch.
    """
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != 8 or bits.shape[0] == 0:
        raise WaveError(f"count words must be rows of 8 bits, got {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise WaveError("count bits must be 0 or 1")
    bits = bits.astype(int)

    shadow = gray_decode(bits[:, 0:3])
    counter = gray_decode(bits[:, 3:6])
    j1, j0 = bits[:, 6], bits[:, 7]
    r = 2 * j1 + (j1 ^ j0)

    index = np.where(r >= 2, 4 * (shadow + 1) + r - 2, 4 * counter + r + 2) % RING_MODULUS
    mismatch = (((r == 1) & (shadow != counter)) |
                ((r == 3) & (shadow != (counter - 1) % GRAY_MODULUS)))
    return index, mismatch


def sample_bits(t, waves, sample_times, threshold):
    """Logic levels of bit waveforms (MSB first) just before each sample time.

    Returns one row of bits a sample, MSB first. The interpolated waveform is
    continuous, so its value at the sample time is its value just before.
    """
    if isinstance(waves, Mapping):
        raise WaveError("pass the bit waveforms as a sequence, MSB first, "
                        "because a mapping does not fix the bit order")
    threshold = _finite(threshold, "threshold")
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.ndim != 1 or not np.all(np.isfinite(sample_times)):
        raise WaveError("sample times must be a 1-D array of finite times")
    if len(waves) == 0:
        raise WaveError("no bit waveforms given")

    levels = []
    for wave in waves:
        time, value = _waveform(t, wave)
        if np.any(sample_times < time[0]) or np.any(sample_times > time[-1]):
            raise WaveError("sample time outside the waveform")
        levels.append(np.interp(sample_times, time, value) > threshold)
    return np.column_stack(levels).astype(int)


# ----------------------------------------------------------------------------
# Loop checks
# ----------------------------------------------------------------------------

def wrong_sign(errors, corrections):
    """Cycles whose correction has the opposite sign to the error.

    A zero correction opposes nothing. The proportional path rounds a small
    error to zero, so zero is not counted as a wrong sign.
    """
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.ndim != 1 or corrections.shape != errors.shape:
        raise WaveError("errors and corrections must be 1-D of equal length")
    if len(errors) == 0:
        raise WaveError("no cycles given")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(corrections))):
        raise WaveError("errors and corrections must be finite")

    bad = np.sign(corrections) * np.sign(errors) < 0
    return int(np.count_nonzero(bad))


def stretch_pct(t, leaf, t_floor, t_before_start, t_before_end, level):
    """Droop stretch of a leaf clock in percent of the mean period before.

    The smaller of the first two periods starting at or after t_floor is set
    against the mean of the periods wholly inside the window before.
    """
    t_floor = _finite(t_floor, "t_floor")
    t_before_start = _finite(t_before_start, "t_before_start")
    t_before_end = _finite(t_before_end, "t_before_end")
    if t_before_end <= t_before_start:
        raise WaveError("window end must follow its start")

    rises = crossings(t, leaf, level, "rise")
    inside = rises[(rises >= t_before_start) & (rises <= t_before_end)]
    if len(inside) < 4:
        raise WaveError(f"{max(len(inside) - 1, 0)} periods before the droop, "
                        "need at least 3")
    mean_before = np.mean(np.diff(inside))

    after = rises[rises >= t_floor]
    if len(after) < 3:
        raise WaveError(f"{max(len(after) - 1, 0)} periods after the floor, "
                        "need at least 2")
    shortest = min(after[1] - after[0], after[2] - after[1])
    return 100.0 * (shortest / mean_before - 1.0)


def unlocked_cycles(locked_samples):
    """Samples of the lock flag that are low in the hold window."""
    locked = np.asarray(locked_samples)
    if locked.ndim != 1 or len(locked) == 0:
        raise WaveError("hold window is empty")
    if not np.all((locked == 0) | (locked == 1)):
        raise WaveError("lock samples must be logic levels 0 or 1")
    return int(np.count_nonzero(locked == 0))
