# ----------------------------------------------------------------------------
# test_fit.py  Unit tests of the model fit and the model's parameter use
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

# distinct weights, so a factor of 2 or two swapped bits cannot fit
KNOWN = {
    "vnom": 0.70, "t0_ps": 189.4,
    "w0_ps": 4.37, "w1_ps": 9.06, "w2_ps": 17.71, "w3_ps": 36.3,
    "w4_ps": 70.9, "w5_ps": 143.2, "w6_ps": 281.5, "w7_ps": 566.1,
    "kf_ps": 0.367, "ks": 1.83,
}
DELAYS = {"t_rx_ps": 31.0, "t_pre_ps": 42.0, "t_j_ps": 33.0, "t_cnt_ps": 28.0,
          "t_shd_ps": 26.0, "t_sync_ps": 36.0, "t_setup_ps": 14.0, "t_leaf_ps": 58.0}

# codes C: all-node codes and staggered ones, whose node codes differ by one
FIT_CODES  = [5 * code for code in (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)] + [158, 427, 639, 1001]
HELD_CODES = [(387, 13), (751, 31)]


# ----------------------------------------------------------------------------
# Table builders
# ----------------------------------------------------------------------------

def row(coarse, fine, vdd, role, scale=1.0, params=KNOWN):
    return {"coarse": coarse, "fine": fine, "vdd": vdd, "role": role,
            "period_ps": scale * fit.period_ps(params, coarse, fine, vdd)}


def table(held=None, **changes):
    rows = [row(code, fine, 0.70, "fit") for code in FIT_CODES for fine in (0, 31)]
    rows += [row(code, 16, 0.665, "fit") for code in (157, 526)]
    rows += held if held is not None else [row(c, f, 0.70, "held_out") for c, f in HELD_CODES]
    result = {"corner": "tt_0p70v_25c", "vdd": 0.70, "temp": 25.0, "cap_scale": 1.0,
              "wire_ff": 0.15, "ring": rows, "delays_ps": dict(DELAYS)}
    result.update(changes)
    return result


def write(tmp_path, content, name="blocks.json"):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def fitted(tmp_path, content):
    return fit.fit(fit.load_table(write(tmp_path, content)))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_weights_come_back(tmp_path):
    params, figures = fitted(tmp_path, table())
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-9), name
    for name, value in DELAYS.items():
        assert params[name] == value
    assert figures["fit_error_pct"] < 1e-9
    assert figures["fit_rms_pct"] < 1e-9


def test_period_equation():
    # every node on 0b11000001 at fine 4, 5% below vnom
    expected = (189.4 + 4.37 + 281.5 + 566.1 + 4 * 0.367) * (1 + 1.83 * 0.05)
    assert fit.period_ps(KNOWN, 5 * 193, 4, 0.665) == pytest.approx(expected, rel=1e-12)
    for k in range(8):
        weight = KNOWN[f"w{k}_ps"]
        assert fit.period_ps(KNOWN, 5 << k, 0, 0.70) == pytest.approx(189.4 + weight, rel=1e-12)


def test_period_sums_the_node_codes():
    # C = 1 puts node 4 alone on code 1, a fifth of the all-node bit
    assert fit.period_ps(KNOWN, 1, 0, 0.70) == pytest.approx(189.4 + 4.37 / 5, rel=1e-12)
    # C = 639: node 0 on 127, nodes 1 to 4 past the major carry on 128
    below = sum(KNOWN[f"w{k}_ps"] for k in range(7))
    expected = 189.4 + (below + 4 * KNOWN["w7_ps"]) / 5
    assert fit.period_ps(KNOWN, 639, 0, 0.70) == pytest.approx(expected, rel=1e-12)
    assert fit.node_codes(639) == [127, 128, 128, 128, 128]
    for code in range(0, 1276, 7):
        codes = fit.node_codes(code)
        assert sum(codes) == code and max(codes) - min(codes) <= 1


def test_staggered_rows_alone_fix_the_weights(tmp_path):
    # no fit row is a multiple of 5, so every weight comes from the sum law
    codes = [1, 2, 3, 4, 6, 9, 12, 19, 41, 79, 161, 319, 641, 1271, 1274]
    rows = [row(code, fine, 0.70, "fit") for code in codes for fine in (0, 31)]
    rows += [row(code, 16, 0.665, "fit") for code in (157, 526)]
    rows += [row(c, f, 0.70, "held_out") for c, f in HELD_CODES + [(5 * 77, 13)]]
    params, figures = fitted(tmp_path, table(ring=rows))
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-9), name
    assert figures["fit_error_pct"] < 1e-9


def test_held_out_stagger_sees_a_wrong_law(tmp_path):
    # a ring whose period followed the lowest node code alone agrees with the
    # sum law at every multiple of 5, and the staggered held-out rows see it
    def floor_law(code, fine, role):
        return dict(row(code, fine, 0.70, role),
                    period_ps=fit.period_ps(KNOWN, 5 * (code // 5), fine, 0.70))
    rows = [floor_law(code, fine, "fit") for code in FIT_CODES if code % 5 == 0 for fine in (0, 31)]
    rows += [row(code, 16, 0.665, "fit") for code in (155, 525)]
    rows += [floor_law(c, f, "held_out") for c, f in HELD_CODES]
    _, figures = fitted(tmp_path, table(ring=rows))
    assert figures["fit_rms_pct"] < 1e-9
    errors = [fit.period_ps(KNOWN, c, f, 0.70) / fit.period_ps(KNOWN, 5 * (c // 5), f, 0.70) - 1
              for c, f in HELD_CODES]
    assert figures["fit_error_pct"] == pytest.approx(100 * max(map(abs, errors)), rel=1e-6)
    assert figures["fit_error_pct"] > 0.1


def test_held_out_error_is_largest_magnitude(tmp_path):
    cases = [((1.02, 0.99), 2.0), ((0.98, 1.01), 2.0), ((1.01, 0.97), 3.0), ((0.97, 1.01), 3.0)]
    for scales, worst in cases:
        held = [row(c, f, 0.70, "held_out", scale)
                for (c, f), scale in zip(HELD_CODES, scales)]
        _, figures = fitted(tmp_path, table(held=held))
        # model/measured - 1 with measured = scale * model
        errors = [abs(1 / scale - 1) * 100 for scale in scales]
        assert figures["fit_error_pct"] == pytest.approx(max(errors), rel=1e-6)
        assert figures["fit_error_pct"] == pytest.approx(worst, rel=0.05)


def test_held_out_rows_at_another_supply_use_ks(tmp_path):
    held = [row(60, 7, 0.665, "held_out")]
    _, figures = fitted(tmp_path, table(held=held))
    assert figures["fit_error_pct"] < 1e-9


def test_rms_and_worst():
    errors = np.array([0.03, -0.04])
    assert fit.rms_pct(errors) == pytest.approx(np.sqrt((9 + 16) / 2), rel=1e-12)
    assert fit.worst_pct(errors) == pytest.approx(4.0)
    assert fit.worst_pct(errors[::-1]) == pytest.approx(4.0)


def test_rms_sees_a_bad_fit_row(tmp_path):
    content = table()
    content["ring"][5]["period_ps"] *= 1.05
    _, figures = fitted(tmp_path, content)
    assert figures["fit_rms_pct"] > 0.1


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

def without(content, *path):
    *parents, last = path
    target = content
    for key in parents:
        target = target[key]
    del target[last]
    return content


BAD = {
    "not json":         "{ring: [",
    "no object":        "[1, 2]",
    "no ring":          without(table(), "ring"),
    "no delays":        without(table(), "delays_ps"),
    "no delay":         without(table(), "delays_ps", "t_sync_ps"),
    "no j delay":       without(table(), "delays_ps", "t_j_ps"),
    "no shadow delay":  without(table(), "delays_ps", "t_shd_ps"),
    "no period":        without(table(), "ring", 3, "period_ps"),
    "no vdd":           without(table(), "vdd"),
    "text period":      table(ring=[dict(r, period_ps="190") for r in table()["ring"]]),
    "unknown role":     table(ring=[dict(r, role="train") for r in table()["ring"]]),
    "coarse too high":  table(ring=[dict(r, coarse=1276) for r in table()["ring"]]),
    "fraction coarse":  table(ring=[dict(r, coarse=r["coarse"] + 0.5) for r in table()["ring"]]),
    "negative period":  table(ring=[dict(r, period_ps=-r["period_ps"]) for r in table()["ring"]]),
    "too few rows":     table(ring=table()["ring"][:9] + table()["ring"][-4:]),
    "bit never varies": table(ring=[r for r in table()["ring"]
                                    if not any(code & 8 for code in fit.node_codes(r["coarse"]))]),
    "no supply rows":   table(ring=[r for r in table()["ring"] if r["vdd"] == 0.70]),
    "no held-out rows": table(ring=[r for r in table()["ring"] if r["role"] == "fit"]),
    "both roles":       table(held=[row(158, 0, 0.70, "held_out")]),
    "zero delay":       table(delays_ps=dict(DELAYS, t_cnt_ps=0.0)),
    "negative shadow":  table(delays_ps=dict(DELAYS, t_shd_ps=-1.0)),
    "negative weight":  table(ring=[dict(r, period_ps=fit.period_ps(dict(KNOWN, w3_ps=-2.0),
                                                                     r["coarse"], r["fine"], r["vdd"]))
                                    for r in table()["ring"]]),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_table_fails(tmp_path, case):
    with pytest.raises(FitError):
        fitted(tmp_path, BAD[case])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FitError):
        fit.load_table(tmp_path / "missing.json")


def test_negative_setup_time_is_kept(tmp_path):
    params, _ = fitted(tmp_path, table(delays_ps=dict(DELAYS, t_setup_ps=-3.0)))
    assert params["t_setup_ps"] == -3.0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_parameter_file(tmp_path, capsys):
    source = write(tmp_path, table())
    target = tmp_path / "params.txt"
    assert fit.main([str(source), str(target), "--corner-note", "unit test table"]) == 0
    lines = target.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert "model/fit.py" in comments[0] and "tt_0p70v_25c" in comments[0]
    assert str(source) in comments[1]
    assert any("unit test table" in line for line in comments)
    values = dict(line.split() for line in lines if not line.startswith("#"))
    assert sorted(values) == sorted(list(KNOWN) + list(DELAYS))
    # delays in the order of the count path
    assert [name for name in values if name in DELAYS] == [
        "t_rx_ps", "t_pre_ps", "t_j_ps", "t_cnt_ps", "t_shd_ps", "t_sync_ps", "t_setup_ps",
        "t_leaf_ps"]
    assert float(values["w6_ps"]) == pytest.approx(281.5, rel=1e-8)
    printed = capsys.readouterr().out
    assert "fit_error_pct = 0.0000" in printed and "fit_rms_pct = 0.0000" in printed


def test_command_fails_on_bad_table(tmp_path, capsys):
    source = write(tmp_path, BAD["both roles"])
    target = tmp_path / "params.txt"
    assert fit.main([str(source), str(target)]) == 1
    assert not target.exists()
    assert "held_out" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The model reads the parameters
# ----------------------------------------------------------------------------

def read_log(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(v) for v in line.split()] for line in lines[1:]
                     if not line.startswith("#")])
    end = [line for line in lines if line.startswith("# end")]
    return {name: data[:, i] for i, name in enumerate(names)}, end


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    folder = tmp_path_factory.mktemp("model")
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(p) for p in (ROOT / "model").glob("*.sv"))
    vvp = folder / "model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(vvp)] + sources,
                   check=True, capture_output=True, text=True)
    return vvp


def run_model(vvp, folder, params, *plusargs):
    log = folder / "run.log"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+log={log}",
                             *plusargs], capture_output=True, text=True, cwd=folder)
    return result, log


def test_model_ring_follows_parameters(tmp_path, model_vvp):
    source = write(tmp_path, table())
    params = tmp_path / "params.txt"
    assert fit.main([str(source), str(params)]) == 0

    # loop gains of zero hold the preset codes, then the supply drops 35 mV;
    # C = 203 puts nodes 0 and 1 on code 40 and nodes 2 to 4 on 41
    coarse, fine = 203, 9
    result, log = run_model(model_vvp, tmp_path, params, f"+preset={coarse},{fine},0",
                            "+kp=0,0", "+ki=0,0", "+span=12", "+cycles=400",
                            "+step_mv=-35", "+step_at=200")
    assert result.returncode == 0, result.stdout + result.stderr
    columns, end = read_log(log)
    assert len(columns["cycle"]) == 400
    assert len(end) == 1 and "kp_m=0" in end[0] and "target=768" in end[0]

    def period(first, last):
        assert np.all(columns["coarse"][first:last] == coarse)
        assert np.all(columns["fine"][first:last] == fine)
        cycles = columns["ring_phase"][last] - columns["ring_phase"][first]
        return (columns["time_ps"][last] - columns["time_ps"][first]) / cycles

    nominal = fit.period_ps(KNOWN, coarse, fine, 0.70)
    assert period(40, 190) == pytest.approx(nominal, rel=1e-5)
    drooped = fit.period_ps(KNOWN, coarse, fine, 0.665)
    assert period(210, 399) == pytest.approx(drooped, rel=1e-5)

    # the leaves trail osc by t_leaf
    lag = (columns["ring_phase"][100] - columns["leaf_phase"][100]) * nominal
    assert lag == pytest.approx(DELAYS["t_leaf_ps"], rel=1e-5)


def test_model_reference_steps_and_retarget(tmp_path, model_vvp):
    source = write(tmp_path, table())
    params = tmp_path / "params.txt"
    assert fit.main([str(source), str(params)]) == 0
    result, log = run_model(model_vvp, tmp_path, params, "+cycles=300", "+target=700",
                            "+fstep_ppm=1000", "+fstep_period=50", "+fstep_at=100",
                            "+retarget=150:500,200:600")
    assert result.returncode == 0, result.stdout + result.stderr
    columns, end = read_log(log)
    period = np.diff(columns["time_ps"])
    assert period[99] == pytest.approx(4000.0, abs=1e-3)
    assert np.allclose(period[100:150], 4000.0 / 1.001, atol=2e-3)
    assert np.allclose(period[150:200], 4000.0 / 0.999, atol=2e-3)
    assert np.allclose(columns["fref_hz"][100:150], 250.25e6)
    assert "target=600" in end[0]


@pytest.mark.parametrize("content", ["vnom 0.7\nt0_ps abc\n", "vnom 0.7\n", "vnom 0.7 0.8\n"])
def test_model_refuses_bad_parameters(tmp_path, model_vvp, content):
    params = tmp_path / "params.txt"
    params.write_text(content)
    result, _ = run_model(model_vvp, tmp_path, params, "+cycles=10")
    assert result.returncode != 0


def test_model_needs_parameter_file(tmp_path, model_vvp):
    result, _ = run_model(model_vvp, tmp_path, tmp_path / "missing.txt", "+cycles=10")
    assert result.returncode != 0
