# ----------------------------------------------------------------------------
# test_step.py  Unit tests of the step response comparison
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import step  # noqa: E402
from waves import WaveError  # noqa: E402


# ----------------------------------------------------------------------------
# Phase from edges
# ----------------------------------------------------------------------------

def test_phase_at_known_clock():
    # 3 GHz edges from 1 ns, sampled every 4 ns from 2 ns
    rises = 1e-9 + np.arange(200) / 3e9
    times = 2e-9 + 4e-9 * np.arange(10)
    phase = step.phase_at(rises, times)
    assert phase[0] == pytest.approx(3.0, abs=1e-9)
    assert np.diff(phase) == pytest.approx(np.full(9, 12.0), abs=1e-9)


def test_phase_at_fraction_inside_period():
    rises = np.array([0.0, 1.0, 3.0, 4.0])
    assert step.phase_at(rises, [1.5, 2.5]) == pytest.approx([1.25, 1.75])


def test_phase_at_rejects_samples_outside_and_bad_edges():
    rises = np.arange(10.0)
    with pytest.raises(WaveError):
        step.phase_at(rises, [9.5])
    with pytest.raises(WaveError):
        step.phase_at(rises, [-0.5])
    with pytest.raises(WaveError):
        step.phase_at([1.0], [1.0])
    with pytest.raises(WaveError):
        step.phase_at([0.0, 2.0, 1.0, 3.0], [1.5])
    with pytest.raises(WaveError):
        step.phase_at([0.0, np.nan, 2.0], [1.5])


# ----------------------------------------------------------------------------
# Excess phase and agreement
# ----------------------------------------------------------------------------

def test_excess_phase_sign_follows_a_fast_clock():
    # 12.12 periods a sample against 12: a fast ring gains 0.12 a sample
    phase = 5.0 + 12.12 * np.arange(6)
    assert step.excess_phase(phase, 12.0) == pytest.approx(0.12 * np.arange(6))
    assert step.excess_phase(5.0 + 11.88 * np.arange(6), 12.0)[-1] == pytest.approx(-0.6)


def test_excess_phase_rejects_garbled():
    with pytest.raises(WaveError):
        step.excess_phase([1.0], 12.0)
    with pytest.raises(WaveError):
        step.excess_phase([1.0, np.inf], 12.0)


def test_agreement_known_and_factor_two():
    reference = np.array([0.0, -1.0, -2.0, -3.0, -4.0])
    assert step.agreement_pct(reference, reference) == 0.0
    # a model 10% low everywhere differs by 0.4 at the peak of 4
    assert step.agreement_pct(0.9 * reference, reference) == pytest.approx(10.0)
    # a model with twice the response is 100% off, a sign slip 200%
    assert step.agreement_pct(2 * reference, reference) == pytest.approx(100.0)
    assert step.agreement_pct(-reference, reference) == pytest.approx(200.0)


def test_agreement_is_against_the_reference_peak():
    small = np.array([0.0, 1.0, 2.0])
    large = np.array([0.0, 2.0, 4.0])
    assert step.agreement_pct(small, large) == pytest.approx(50.0)
    assert step.agreement_pct(large, small) == pytest.approx(100.0)


def test_agreement_rejects_garbled():
    with pytest.raises(WaveError):
        step.agreement_pct([0.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(WaveError):
        step.agreement_pct([0.0, 1.0], [0.0, 0.0])
    with pytest.raises(WaveError):
        step.agreement_pct([0.0, np.nan], [0.0, 1.0])
