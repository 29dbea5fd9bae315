# ----------------------------------------------------------------------------
# step.py  Ring phase step response and model agreement
# ----------------------------------------------------------------------------

import numpy as np

from waves import WaveError


def phase_at(rises, times):
    """Ring periods elapsed at each time, counted from the first rise.

    The phase is the index of the last rising edge at or before the time plus
    the fraction of the period it lies in.
    """
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if rises.ndim != 1 or len(rises) < 2:
        raise WaveError("need at least two rising edges")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(times))):
        raise WaveError("edge and sample times must be finite")
    if np.any(np.diff(rises) <= 0):
        raise WaveError("rising edges must increase")
    if times.ndim != 1 or len(times) == 0:
        raise WaveError("no sample times")
    if times[0] < rises[0] or times[-1] >= rises[-1]:
        raise WaveError("sample times must lie inside the edges")

    index = np.searchsorted(rises, times, side="right") - 1
    fraction = (times - rises[index]) / (rises[index + 1] - rises[index])
    return index + fraction


def excess_phase(phase, per_cycle):
    """Phase gained against a clock of per_cycle periods a sample, from 0."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 2:
        raise WaveError("need at least two phase samples")
    if not np.all(np.isfinite(phase)) or not np.isfinite(per_cycle):
        raise WaveError("phase samples must be finite")
    return phase - phase[0] - per_cycle * np.arange(len(phase))


def agreement_pct(model, reference):
    """Largest model error against the reference response, in % of its peak."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape or len(model) < 2:
        raise WaveError("responses must be 1-D and of equal length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise WaveError("responses must be finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise WaveError("the reference response is flat")
    return 100.0 * np.max(np.abs(model - reference)) / peak
