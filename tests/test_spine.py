# ----------------------------------------------------------------------------
# test_spine.py  Unit tests of the spine mismatch bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import sim  # noqa: E402
import spine  # noqa: E402
from waves import WaveError  # noqa: E402

VDD    = 0.7
PERIOD = 1 / 3.0e9


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def uneven_time(stop=spine.T_END + 0.2e-9, low=1e-12, high=3.3e-12, seed=5):
    steps = np.random.default_rng(seed).uniform(low, high, int(stop / low) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, duty, edge=20e-12, delay=41e-12):
    # linear edges centred on the mid-level crossings, high for duty * PERIOD
    phase = np.mod(time - delay, PERIOD)
    up = np.clip((phase + edge / 2) / edge, 0, 1)
    down = np.clip((phase - duty * PERIOD + edge / 2) / edge, 0, 1)
    wrapped = np.clip((phase - PERIOD + edge / 2) / edge, 0, 1)
    return VDD * np.clip(up - down + wrapped, 0, 1)


def write_wrdata(path, time, vectors):
    # time and value pairs, as ngspice writes them with numdgt=14
    path.write_text("".join(
        "".join(f" {t:.13e}  {v[index]:.13e} " for v in vectors) + "\n"
        for index, t in enumerate(time)))


def write_run(folder, name, tap_duty, leaf_duties):
    time = uneven_time()
    osc = clock(time, tap_duty)
    leaves = [clock(time, duty, delay=90e-12) for duty in leaf_duties]
    write_wrdata(folder / f"{name}.txt", time, [osc, leaves[0], leaves[15], osc])
    write_wrdata(folder / f"{name}.leaves.txt", time, leaves)


LEAF_DUTIES = [0.50 + 0.002 * index for index in range(16)]


# ----------------------------------------------------------------------------
# seed_duties
# ----------------------------------------------------------------------------

def test_seed_duties_known_answer(tmp_path):
    write_run(tmp_path, "seed3", 0.47, LEAF_DUTIES)
    tap, each = spine.seed_duties(tmp_path, "seed3", VDD)
    assert tap == pytest.approx(47.0, abs=0.05)
    assert each == pytest.approx([100 * duty for duty in LEAF_DUTIES], abs=0.05)


def test_seed_duties_keeps_leaf_order(tmp_path):
    write_run(tmp_path, "seed1", 0.52, LEAF_DUTIES[::-1])
    tap, each = spine.seed_duties(tmp_path, "seed1", VDD)
    assert tap == pytest.approx(52.0, abs=0.05)
    assert each[0] == pytest.approx(53.0, abs=0.05)
    assert each[15] == pytest.approx(50.0, abs=0.05)


def test_seed_duties_missing_leaf_file(tmp_path):
    write_run(tmp_path, "seed2", 0.5, LEAF_DUTIES)
    (tmp_path / "seed2.leaves.txt").unlink()
    with pytest.raises(WaveError, match="no such file"):
        spine.seed_duties(tmp_path, "seed2", VDD)


def test_seed_duties_garbled_file(tmp_path):
    write_run(tmp_path, "seed2", 0.5, LEAF_DUTIES)
    path = tmp_path / "seed2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(WaveError):
        spine.seed_duties(tmp_path, "seed2", VDD)


def test_seed_duties_run_too_short(tmp_path):
    time = uneven_time(stop=spine.T_SETTLED + 2 * PERIOD)
    leaves = [clock(time, 0.5) for _ in range(16)]
    write_wrdata(tmp_path / "seed4.txt", time, [leaves[0]] * 4)
    write_wrdata(tmp_path / "seed4.leaves.txt", time, leaves)
    with pytest.raises(WaveError, match="whole periods"):
        spine.seed_duties(tmp_path, "seed4", VDD)


# ----------------------------------------------------------------------------
# worst and summary
# ----------------------------------------------------------------------------

def test_worst_names_seed_and_leaf():
    low, high = spine.worst({1: [50.0, 48.0, 52.5], 2: [51.0, 47.5, 49.0]})
    assert low == (47.5, 2, 1)
    assert high == (52.5, 1, 2)


def test_worst_with_seeds_swapped():
    low, high = spine.worst({1: [51.0, 47.5, 49.0], 2: [50.0, 48.0, 52.5]})
    assert low == (47.5, 1, 1)
    assert high == (52.5, 2, 2)


def test_worst_with_leaves_reversed():
    low, high = spine.worst({4: [52.5, 48.0, 50.0], 9: [49.0, 47.5, 51.0]})
    assert low == (47.5, 9, 1)
    assert high == (52.5, 4, 0)


def test_worst_tie_goes_to_lower_seed():
    low, high = spine.worst({3: [49.0, 51.0], 2: [51.0, 49.0]})
    assert low == (49.0, 2, 1)
    assert high == (51.0, 2, 0)


@pytest.mark.parametrize("duties", [{}, {1: []}, {1: [50.0, float("nan")]}])
def test_worst_rejects_bad_input(duties):
    with pytest.raises(WaveError):
        spine.worst(duties)


def test_chip_three_sigma_known_answer():
    # lowest leaves 48 and 50, highest 52 and 51: sample deviations sqrt(2)
    # and sqrt(0.5)
    low, high = spine.chip_three_sigma({1: [48.0, 52.0, 49.0], 2: [50.0, 51.0, 50.5]})
    assert low == pytest.approx(49.0 - 3 * np.sqrt(2.0))
    assert high == pytest.approx(51.5 + 3 * np.sqrt(0.5))


def test_chip_three_sigma_reads_each_chip_worst_leaf():
    # every chip has one leaf at 47 and one at 53, so the worst leaves do not
    # spread, while the leaves of all chips together do
    duties = {seed: [47.0, 50.0 + 0.1 * seed, 53.0] for seed in range(1, 6)}
    low, high = spine.chip_three_sigma(duties)
    assert low == pytest.approx(47.0)
    assert high == pytest.approx(53.0)


def test_chip_three_sigma_in_both_orders():
    forward = {1: [48.0, 52.0], 2: [50.0, 51.0], 3: [49.5, 50.5]}
    reverse = {3: [50.5, 49.5], 1: [52.0, 48.0], 2: [51.0, 50.0]}
    assert spine.chip_three_sigma(forward) == pytest.approx(spine.chip_three_sigma(reverse))
    swapped = {1: [50.0, 51.0], 2: [48.0, 52.0], 3: [49.5, 50.5]}
    assert spine.chip_three_sigma(swapped) == pytest.approx(spine.chip_three_sigma(forward))


@pytest.mark.parametrize("duties", [{}, {1: [50.0, 51.0]}, {1: [50.0], 2: []},
                                    {1: [50.0], 2: [float("nan")]}])
def test_chip_three_sigma_rejects_bad_input(duties):
    with pytest.raises(WaveError):
        spine.chip_three_sigma(duties)


def test_summary_figures():
    duties = {1: [49.0, 51.0], 2: [48.0, 52.0]}
    figures = spine.summary(duties, {1: 50.5, 2: 48.5})
    assert figures["duty_min_pct"] == 48.0
    assert (figures["duty_min_seed"], figures["duty_min_leaf"]) == (2, 0)
    assert figures["duty_max_pct"] == 52.0
    assert (figures["duty_max_seed"], figures["duty_max_leaf"]) == (2, 1)
    assert figures["tap_duty_min_pct"] == 48.5
    assert figures["tap_duty_max_pct"] == 50.5
    assert figures["duty_mean_pct"] == pytest.approx(50.0)
    assert figures["duty_rms_pct"] == pytest.approx(np.sqrt(2.5))


def test_summary_needs_a_tap_duty_for_every_seed():
    with pytest.raises(WaveError, match="different seeds"):
        spine.summary({1: [50.0], 2: [50.0]}, {1: 50.0})


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def corner(tmp_path, **extra):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* nokit\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt_0p70v_25c", "SIGNOFF_VDD": "0.7",
               "SIGNOFF_TEMP": "25", "SIGNOFF_CAP_SCALE": "1.0",
               "SIGNOFF_WIRE_FF": "0.15", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    environ.update(extra)
    return sim.Corner(environ)


def test_seed_deck_draws_offsets_from_its_seed(tmp_path):
    deck = spine.seed_deck(corner(tmp_path), "seed7", 31, 7)
    lines = deck.splitlines()
    first = next(line for line in lines[1:] if line and not line.startswith("*"))
    assert first == ".option seed=7"
    assert ".param mismatch=1" in lines
    assert ".param mismatch=0" not in lines
    assert f".param tstop={spine.T_END:.4e}" in lines
    assert f".tran 3.3e-12 {spine.T_END:.4e} uic" in lines
    assert lines.index(".option seed=7") < lines.index(f".include {tmp_path / 'header.spice'}")


@pytest.mark.parametrize("runs", [None, "sixteen", "0"])
def test_main_needs_mismatch_runs(tmp_path, monkeypatch, runs):
    for key, value in corner(tmp_path).params.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", value)
    monkeypatch.delenv("SIGNOFF_MISMATCH_RUNS", raising=False)
    if runs is not None:
        monkeypatch.setenv("SIGNOFF_MISMATCH_RUNS", runs)
    with pytest.raises(sim.SimError, match="mismatch_runs"):
        spine.main()
