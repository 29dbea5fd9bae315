# ----------------------------------------------------------------------------
# loopmath.py  Linear z-domain equations of the frequency loop
# ----------------------------------------------------------------------------
# Per reference cycle n, in the units of the logic:
#   p[n+1]    = p[n] + T*(y[n-D] - x[n-D])       1/256 prescaled cycles
#   pf8[n+1]  = pf8[n] + p[n] - pf8[n]/8          pf = pf8/8
#   uint[n+1] = uint[n] + p[n]*ki                 1/32 codes, ki = ki_m/2^ki_s
#   u[n]      = pf8[n]*kp/8 + uint[n]             1/32 codes, kp = kp_m/2^kp_s
#   y[n+1]    = -(8*G/T)*u[n]                     relative ring frequency
# x is the relative reference frequency and y the relative ring frequency, so
# 256*c - T = T*(y - x). G is the fine gain in prescaled edges per reference
# cycle per fine code. The whole loop, p to the first p that holds the effect
# of the code it set, takes LATENCY cycles: the filter register, the fine
# register, the accumulator and D = 3 cycles of counter, synchroniser and
# sample register.

import math

import numpy as np

LATENCY    = 6
IIR_SHIFT  = 3
TRIM_FINE  = 31
TRIM_COUNT = 896
GRID       = 4000


class LoopError(ValueError):
    """Loop gains that are missing, garbled or out of range."""


def gains(end):
    """kp, ki and G from the "# end" line of a model run."""
    try:
        kp = int(end["kp_m"]) / 2 ** int(end["kp_s"])
        ki = int(end["ki_m"]) / 2 ** int(end["ki_s"])
        gain = float(end["gain"])
    except KeyError as missing:
        raise LoopError(f"end line has no {missing}") from None
    except (TypeError, ValueError) as garbled:
        raise LoopError(f"end line garbled: {garbled}") from None
    if not (kp > 0 and ki >= 0 and gain > 0 and math.isfinite(gain)):
        raise LoopError(f"gains kp {kp} ki {ki} GAIN {gain} are out of range")
    return {"kp": kp, "ki": ki, "G": gain / (TRIM_FINE * TRIM_COUNT)}


def _check(G, kp, ki, latency, iir_shift):
    values = (G, kp, ki)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise LoopError(f"gains must be finite numbers, got G {G} kp {kp} ki {ki}")
    if G <= 0 or kp < 0 or ki < 0 or kp + ki == 0:
        raise LoopError(f"gains out of range: G {G} kp {kp} ki {ki}")
    if int(latency) != latency or latency < 1:
        raise LoopError(f"latency must be a whole number of cycles, got {latency}")
    if int(iir_shift) != iir_shift or iir_shift < 0:
        raise LoopError(f"IIR shift must be a whole number, got {iir_shift}")


def open_loop(z, G, kp, ki, latency=LATENCY, iir_shift=IIR_SHIFT):
    """A(z), with y = A/(1+A) x for the reference frequency x."""
    _check(G, kp, ki, latency, iir_shift)
    z = np.asarray(z, dtype=complex)
    inverse = 1 / z
    leak = 1 - 2.0 ** -iir_shift
    filter_ = kp * 2.0 ** -iir_shift / (1 - leak * inverse) + ki / (1 - inverse)
    return 8 * G * inverse ** latency * filter_ / (1 - inverse)


def closed_loop(f, fref, **loop):
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    a = open_loop(z, **loop)
    return a / (1 + a)


def minus_3db(f, magnitude):
    """First frequency at which |H| falls through 1/sqrt(2)."""
    f = np.asarray(f, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if f.ndim != 1 or magnitude.shape != f.shape or len(f) < 2:
        raise LoopError("frequency and magnitude must be 1-D of equal length")
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("magnitude has a non-finite value")
    level = 1 / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0 or below[0] == 0:
        raise LoopError("|H| does not fall through -3 dB inside the grid")
    k = below[0]
    f0, f1 = f[k - 1], f[k]
    m0, m1 = magnitude[k - 1], magnitude[k]
    return f0 + (m0 - level) * (f1 - f0) / (m0 - m1)


def bandwidth_mhz(fref, **loop):
    """Closed-loop -3 dB bandwidth of ring frequency against reference, MHz."""
    if not (isinstance(fref, (int, float)) and fref > 0):
        raise LoopError(f"reference frequency must be positive, got {fref}")
    f = np.linspace(fref / 2 / GRID, fref / 2, GRID)
    return minus_3db(f, np.abs(closed_loop(f, fref, **loop))) / 1e6


def step(T, x, G, kp, ki, latency=LATENCY, iir_shift=IIR_SHIFT):
    """Time response to a relative reference frequency sequence x.

    Returns p (1/256 prescaled cycles) and y (relative ring frequency) per
    cycle, from the equations above, started at rest.
    """
    _check(G, kp, ki, latency, iir_shift)
    if latency < 3:
        raise LoopError("the time response needs a latency of at least 3 cycles")
    x = np.asarray(x, dtype=float)
    delay = latency - 3
    n = len(x)
    p, y, u = np.zeros(n + 1), np.zeros(n + 1), np.zeros(n)
    pf8, uint = 0.0, 0.0
    shift = 2.0 ** -iir_shift
    for k in range(n):
        u[k] = pf8 * kp * shift + uint
        error = T * (y[k - delay] - x[k - delay]) if k >= delay else 0.0
        pf8, uint = pf8 + p[k] - pf8 * shift, uint + p[k] * ki
        p[k + 1] = p[k] + error
        y[k + 1] = -(8 * G / T) * u[k]
    return p[:n], y[:n]
