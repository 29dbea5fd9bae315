# ----------------------------------------------------------------------------
# test_jitter.py  Unit tests of the jitter budget and kick extraction
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import budget  # noqa: E402
import jitter  # noqa: E402
import sim  # noqa: E402
from budget import BudgetError  # noqa: E402
from waves import WaveError  # noqa: E402

CASES  = ROOT / "tests/cases"
F0     = 3.0e9
PERIOD = 1 / F0


def terms(pp=0.0, px=0.0, xx=0.0, settled=0.0, edge=0.0):
    each = budget.Terms()
    each.pp, each.px, each.xx = pp, px, xx
    each.flicker_settled, each.flicker_edge = settled, edge
    return each


def budget_of(name):
    keys, rows = budget.read_input(CASES / name)
    return keys, budget.jitter_table(keys, budget.source_terms(keys, rows))


# ----------------------------------------------------------------------------
# White noise
# ----------------------------------------------------------------------------

def test_white_ring_by_hand():
    # two devices, 2 ps/fC over the whole period, 1e-23 A^2/Hz one-sided:
    # sigma^2 = 2 * (2e3)^2 * 1e-23 / 2 * T
    _, table = budget_of("jitter_white.txt")
    expected = math.sqrt(2 * 4e6 * 1e-23 / 2 * PERIOD)
    assert table[("ring", "thermal", 1)] == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(1.1547e-13, rel=1e-4)


def test_white_ring_accumulates_as_sqrt_of_cycles():
    _, table = budget_of("jitter_white.txt")
    ratio = table[("ring", "thermal", 8)] / table[("ring", "thermal", 1)]
    assert ratio == pytest.approx(math.sqrt(8), rel=1e-9)


def test_white_leaf_edge_does_not_accumulate():
    # 1 ps/fC on the first edge only, 4e-23 A^2/Hz over a quarter period:
    # both ends of any span carry it, sigma^2 = 2 * 1e6 * 4e-23 / 2 * T / 4
    _, table = budget_of("jitter_white.txt")
    expected = math.sqrt(2 * 1e6 * 4e-23 / 2 * PERIOD / 4)
    assert table[("leaves", "thermal", 1)] == pytest.approx(expected, rel=1e-5)
    assert table[("leaves", "thermal", 8)] == pytest.approx(expected, rel=1e-5)


def test_white_total_is_root_sum_of_squares():
    _, table = budget_of("jitter_white.txt")
    parts = [table[(source, "thermal", 1)] for source in budget.SOURCES]
    assert table[("total", "thermal", 1)] == pytest.approx(math.hypot(*parts))


def test_edge_sign_against_settled_shift():
    # A kick that misses the first edge (edge = -settled) moves a period by
    # the settled shift alone; one that doubles it (edge = +settled) by 5x.
    missed = budget.Terms()
    missed.add(PERIOD, 1, [PERIOD], [1e3], [-1e3], [2e-23], [0.0])
    doubled = budget.Terms()
    doubled.add(PERIOD, 1, [PERIOD], [1e3], [1e3], [2e-23], [0.0])
    unit = 1e6 * 1e-23 * PERIOD
    assert budget.white_variance(missed, 1) == pytest.approx(unit)
    assert budget.white_variance(doubled, 1) == pytest.approx(5 * unit)
    assert budget.white_variance(missed, 8) == pytest.approx(8 * unit)


def test_white_phase_noise_matches_period_jitter():
    # L(f) = f0^3 sigma^2 / f^2 well below f0
    sigma2 = 1e-27
    density = budget.white_density(terms(pp=sigma2), 1e6, F0)
    level = budget.phase_noise_dbc(density, F0)
    assert level == pytest.approx(10 * math.log10(F0 ** 3 * sigma2 / 1e12), abs=1e-3)


# ----------------------------------------------------------------------------
# Flicker noise
# ----------------------------------------------------------------------------

def test_flicker_settled_closed_form():
    # far below f0/N the window is (2 pi f N / f0)^2, so the 1/f^3 wander
    # gives F N^2 / f0^2 ln(f_high / f_low)
    each = terms(settled=1e-8)
    f_low, f_high = 1e4, 1e6
    got = budget.flicker_variance(each, 8, F0, f_low, f_high)
    assert got == pytest.approx(1e-8 * 64 / F0 ** 2 * math.log(f_high / f_low), rel=1e-4)


def test_flicker_edge_closed_form():
    # 4 (pi f N / f0)^2 T^2 F / f integrates to 2 pi^2 N^2 F (f2^2 - f1^2) / f0^4
    each = terms(edge=1e-6)
    f_low, f_high = 1e4, 1e6
    got = budget.flicker_variance(each, 2, F0, f_low, f_high)
    expected = 2 * math.pi ** 2 * 4 * 1e-6 * (f_high ** 2 - f_low ** 2) / F0 ** 4
    assert got == pytest.approx(expected, rel=1e-4)


def test_flicker_from_file_uses_cycle_average():
    # constant 2 ps/fC and 1e-17 A^2 of flicker: F = (2e3)^2 * 1e-17
    keys, rows = budget.read_input(CASES / "jitter_flicker.txt")
    ring = budget.source_terms(keys, rows)["ring"]
    assert ring.flicker_settled == pytest.approx(4e6 * 1e-17, rel=1e-5)
    assert ring.pp == 0.0


def test_flicker_lower_limit_matters():
    each = terms(settled=1e-8)
    wide = budget.flicker_variance(each, 8, F0, 1e4)
    narrow = budget.flicker_variance(each, 8, F0, 1e6)
    assert wide > narrow > 0


def test_flicker_band_must_be_ordered():
    with pytest.raises(BudgetError):
        budget.flicker_variance(terms(settled=1.0), 1, F0, 1e6, 1e5)


# ----------------------------------------------------------------------------
# Noise fit and input files
# ----------------------------------------------------------------------------

def test_fit_noise_separates_flat_and_flicker():
    f = np.geomspace(1e3, 1e10, 36)
    s = 3e-24 + 1e-18 / f
    white, flicker, error = budget.fit_noise(f, s, 1e9)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(1e-18, rel=1e-6)
    assert error < 1e-6


def test_fit_noise_rejects_bad_spectra():
    f = np.geomspace(1e3, 1e10, 36)
    with pytest.raises(BudgetError):
        budget.fit_noise(f, -np.ones_like(f), 1e9)
    with pytest.raises(BudgetError):
        budget.fit_noise(f[:3], np.ones(3), 1e9)


def test_missing_input_fails():
    with pytest.raises(BudgetError):
        budget.read_input(CASES / "jitter_absent.txt")


def test_garbled_input_fails():
    with pytest.raises(BudgetError, match="garbled"):
        budget.read_input(CASES / "jitter_garbled.txt")


def test_input_without_keys_or_rows_fails(tmp_path):
    lines = (CASES / "jitter_white.txt").read_text().splitlines()
    no_key = tmp_path / "no_key.txt"
    no_key.write_text("\n".join(line for line in lines if not line.startswith("f0_hz")))
    with pytest.raises(BudgetError, match="f0_hz"):
        budget.read_input(no_key)
    no_rows = tmp_path / "no_rows.txt"
    no_rows.write_text("\n".join(lines[:4]))
    with pytest.raises(BudgetError, match="no sample rows"):
        budget.read_input(no_rows)
    unknown = tmp_path / "unknown.txt"
    unknown.write_text("\n".join(lines[:4] + [lines[4].replace(" ring ", " pll ")]))
    with pytest.raises(BudgetError, match="unknown source"):
        budget.read_input(unknown)


def test_phase_noise_file_round_trip(tmp_path):
    keys, rows = budget.read_input(CASES / "jitter_white.txt")
    f, levels = budget.phase_noise(keys, budget.source_terms(keys, rows))
    budget.write_phase_noise(tmp_path / "pn.txt", f, levels)
    back_f, back = budget.read_phase_noise(tmp_path / "pn.txt")
    assert np.allclose(back_f, f, rtol=1e-6)
    assert np.allclose(back["total"], levels["total"], atol=1e-3)
    (tmp_path / "cut.txt").write_text("f_hz ring total\n1e4 -80\n")
    with pytest.raises(BudgetError):
        budget.read_phase_noise(tmp_path / "cut.txt")


# ----------------------------------------------------------------------------
# Loop motion
# ----------------------------------------------------------------------------

def test_loop_motion_constant_is_zero():
    period, span = budget.loop_motion(np.full(50, PERIOD), 12 * PERIOD)
    assert period == pytest.approx(0, abs=1e-18)
    assert span == pytest.approx(0, abs=1e-18)


def test_loop_motion_two_codes_by_hand():
    # alternate 12 and 13 whole periods a reference cycle
    reference = 4e-9
    short, long_ = reference / 13, reference / 12
    periods = np.tile([long_, short], 40)
    rms, span = budget.loop_motion(periods, reference, 8)
    mean = 2 * reference / 25
    expected = math.sqrt((12 * (long_ - mean) ** 2 + 13 * (short - mean) ** 2) / 25)
    assert rms == pytest.approx(expected, rel=2e-2)
    assert span > 4 * rms


def test_edge_motion_alternating_periods():
    # periods a, b, a, b: rms deviation |a - b| / 2, and an even span cancels
    a, b = 334e-12, 331e-12
    edges = np.concatenate(([0.0], np.cumsum(np.tile([a, b], 20))))
    rms, span = budget.edge_motion(edges, 8)
    assert rms == pytest.approx(1.5e-12, rel=1e-9)
    assert span == pytest.approx(0, abs=1e-18)
    _, odd = budget.edge_motion(edges, 7)
    assert odd == pytest.approx(1.5e-12, rel=1e-9)
    with pytest.raises(BudgetError):
        budget.edge_motion(edges[::-1], 8)


def law():
    params = {"t0_ps": 100.0, "kf_ps": 0.5}
    params.update({f"w{bit}_ps": float(2 ** bit) for bit in range(8)})
    return params


def test_model_periods_of_staggered_codes_by_hand():
    # C = 640 puts every node on 128; 641 moves node 4 to 129 and 644 puts
    # nodes 1 to 4 there; 639 moves node 0 down to 127
    log = {"coarse": np.array([640, 641, 644, 639, 0, 1275]),
           "fine": np.array([16, 16, 0, 31, 0, 2])}
    expected = [100 + 128 + 8, 100 + 128 + 0.2 + 8, 100 + 128 + 0.8,
                100 + (4 * 128 + 127) / 5 + 15.5, 100.0, 100 + 255 + 1]
    assert jitter.model_periods(law(), log) == pytest.approx(np.array(expected) * 1e-12,
                                                              rel=1e-12)


def test_model_periods_follow_the_sum_of_the_node_codes():
    # with binary weights the bank part is the sum of the node codes over 5
    codes = np.arange(0, 1276)
    periods = jitter.model_periods(law(), {"coarse": codes, "fine": np.zeros_like(codes)})
    assert periods == pytest.approx((100 + codes / 5) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("coarse", [[640, -1], [640, 1276], [640.0, 641.0]])
def test_model_periods_reject_a_code_outside_c(coarse):
    with pytest.raises(WaveError):
        jitter.model_periods(law(), {"coarse": np.array(coarse), "fine": np.zeros(2)})


def test_loop_motion_rejects_bad_periods():
    with pytest.raises(BudgetError):
        budget.loop_motion([PERIOD], 4e-9)
    with pytest.raises(BudgetError):
        budget.loop_motion([PERIOD, -PERIOD], 4e-9)


# ----------------------------------------------------------------------------
# Kick extraction
# ----------------------------------------------------------------------------

def edge_grid(count=40):
    return 1e-9 + PERIOD * np.arange(count)


def test_kick_shifts_known_answer():
    reference = edge_grid()
    kicked = reference.copy()

    # kick 1 before edge 3: first edge +300 fs, later edges +100 fs
    kicked[3] += 300e-15
    kicked[4:] += 100e-15

    # kick 2 before edge 7: first edge -50 fs, later edges -200 fs
    kicked[7] -= 50e-15
    kicked[8:] -= 200e-15

    # grid times a little off the edges, as the grid drifts
    firsts = [reference[3] - 2e-12, reference[7] + 1e-12]
    shifts = jitter.kick_shifts(reference, kicked, firsts, [2, 2])
    assert shifts[0][0] == pytest.approx(300e-15, abs=1e-20)
    assert shifts[0][1] == pytest.approx(100e-15, abs=1e-20)
    assert shifts[1][0] == pytest.approx(-50e-15, abs=1e-20)
    assert shifts[1][1] == pytest.approx(-200e-15, abs=1e-20)
    assert shifts[0][2] == pytest.approx(2e-12, abs=1e-18)
    assert shifts[1][2] == pytest.approx(-1e-12, abs=1e-18)


def test_kick_phase_follows_the_drift():
    plan = [("n0", 10e-12, 2)]
    table = jitter.sensitivities(plan, [(300e-15, 100e-15, 2e-12)], 0.1e-15)
    phase, settled, edge = table["n0"][0]
    assert phase == pytest.approx(8e-12)
    assert settled == pytest.approx(1e3)
    assert edge == pytest.approx(2e3)


def test_kick_shifts_reject_overlap_length_and_lost_edges():
    reference = edge_grid()
    with pytest.raises(WaveError, match="previous window"):
        jitter.kick_shifts(reference, reference, [reference[3], reference[4]], [2, 2])
    with pytest.raises(WaveError):
        jitter.kick_shifts(reference, reference[:-1], [reference[3]], [2])
    with pytest.raises(WaveError, match="no leaf edge"):
        jitter.kick_shifts(reference, reference, [reference[3] + PERIOD / 3], [2])


def test_linearity_picks_the_worst_in_either_order():
    single = [(100e-15, 50e-15, math.nan), (-80e-15, -40e-15, math.nan)]
    good = [(200e-15, 100e-15, math.nan), (-160e-15, -80e-15, math.nan)]
    off = [(200e-15, 100e-15, math.nan), (-176e-15, -80e-15, math.nan)]
    assert jitter.linearity_pct(single, good) == pytest.approx(0, abs=1e-9)
    assert jitter.linearity_pct(single, off) == pytest.approx(10)
    assert jitter.linearity_pct(single[::-1], off[::-1]) == pytest.approx(10)


# ----------------------------------------------------------------------------
# Path from the netlist
# ----------------------------------------------------------------------------

def netlist_text():
    return "\n".join((ROOT / "analog" / name).read_text() for name in ("ring.sp", "spine.sp"))


def test_path_finds_ring_tap_spine_and_leaf():
    path = jitter.ClockPath(netlist_text())
    assert len(path.ring_nodes) == 5
    assert path.buffer_nodes[0] == "osc" and path.buffer_nodes[-1] == jitter.LEAF
    classes = {group.source_class for group in path.groups}
    assert classes == {"ring", "tap", "spine", "leaves"}
    ring = [group for group in path.groups if group.source_class == "ring"]
    assert {group.terminals[0] for group in ring} == set(path.ring_nodes)


def test_path_without_spine_fails():
    with pytest.raises(sim.SimError, match="spine"):
        jitter.ClockPath((ROOT / "analog/ring.sp").read_text())


def test_span_tail_in_either_order():
    rising = {"a": np.array([[0, 0, 1.0], [1, 0, 10.0], [2, 0, 3.0]])}
    falling = {"a": np.array([[0, 0, 3.0], [1, 0, 10.0], [2, 0, 1.0]])}
    assert jitter.span_tail(rising, ["a"]) == pytest.approx(0.3)
    assert jitter.span_tail(falling, ["a"]) == pytest.approx(0.3)
    with pytest.raises(WaveError):
        jitter.span_tail({"a": np.zeros((3, 3))}, ["a"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class FakeCorner:
    def includes(self):
        return ".include /h.sp\n.include /n.sp\n.param mismatch=0"


def test_ring_deck_fills_code_kicks_and_outputs():
    path = jitter.ClockPath(netlist_text())
    ic = (path.ring_nodes[0], path.ring_nodes[-1])
    kicks = [(path.ring_nodes[1], 5e-9, jitter.Q_KICK), (path.ring_nodes[1], 6e-9, jitter.Q_KICK)]
    text = jitter.ring_deck(FakeCorner(), "kick_1", 5, 2e-8, [jitter.LEAF], ic, kicks)
    lines = text.splitlines()
    sources = [line.split() for line in lines if line.startswith("vc")]
    assert len(sources) == 40
    for node in range(5):
        assert [f"vc{node}_0", f"sc{node}_0", "0", "{vdd}"] in sources
        assert [f"vc{node}_1", f"sc{node}_1", "0", "0"] in sources
        assert [f"vc{node}_2", f"sc{node}_2", "0", "{vdd}"] in sources
    assert ".param tstop=2.0000e-08" in lines
    assert not any(line.startswith(".param code") for line in lines)
    assert len([line for line in lines if line.startswith("ik")]) == 1
    assert f".ic v({ic[0]})=0 v({ic[1]})={{vdd}}" in lines
    assert ".save v(leaf0)" in lines
    assert "set run = kick_1" in lines and "wrdata {$run}.txt v(leaf0)" in lines

    powered = jitter.ring_deck(FakeCorner(), "bias", 5, 2e-8, ["osc"], ic, power=True)
    lines = powered.splitlines()
    assert ".save v(osc) i(vring)" in lines
    assert not any(line.startswith("ik") for line in lines)


def test_ring_deck_holds_each_node_on_its_own_code():
    path = jitter.ClockPath(netlist_text())
    ic = (path.ring_nodes[0], path.ring_nodes[-1])
    lines = jitter.ring_deck(FakeCorner(), "bias", (127, 127, 127, 127, 128), 2e-8,
                             ["osc"], ic).splitlines()
    high = {line.split()[0] for line in lines
            if line.startswith("vc") and line.split()[-1] == "{vdd}"}
    assert high == {f"vc{node}_{bit}" for node in range(4) for bit in range(7)} | {"vc4_7"}
    ring = next(k for k, line in enumerate(lines) if line == "xr")
    ports = " ".join(line.lstrip("+") for line in lines[ring + 1:ring + 6]).split()
    assert ports == [f"c{node}_{bit}" for node in range(5) for bit in range(7, -1, -1)]


def test_noise_deck_one_analysis_per_device():
    path = jitter.ClockPath(netlist_text())
    entries = [(group, {net: 0.35 for net in group.terminals}) for group in path.groups[:3]]
    lines = jitter.noise_deck(FakeCorner(), "noise_04", entries).splitlines()
    assert len([line for line in lines if line.startswith("noise ")]) == 3
    assert "set run = noise_04" in lines
    assert ("wrdata {$run}.txt noise1.onoise_spectrum noise3.onoise_spectrum "
            "noise5.onoise_spectrum") in lines
