# ----------------------------------------------------------------------------
# test_study.py  Margin tables of the wire study and the crossings
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import study  # noqa: E402
from study import StudyError  # noqa: E402

LOW  = {"name": "low", "figure": "ring.fmax_ghz", "min": 3.0, "unit": "GHz"}
HIGH = {"name": "high", "figure": "ring.fmin_ghz", "max": 1.5, "unit": "GHz"}
BAND = {"name": "band", "figure": "spine.duty", "min": 47, "max": 53, "unit": "%"}


def write(path, text):
    path.write_text(text)
    return path


def test_margin_signs():
    assert study.margin(LOW, 3.5) == pytest.approx(0.5)
    assert study.margin(LOW, 2.5) == pytest.approx(-0.5)
    assert study.margin(HIGH, 1.2) == pytest.approx(0.3)
    assert study.margin(HIGH, 1.8) == pytest.approx(-0.3)


def test_margin_takes_nearer_bar():
    assert study.margin(BAND, 52) == pytest.approx(1)
    assert study.margin(BAND, 48.5) == pytest.approx(1.5)


def test_margin_without_limit_fails():
    with pytest.raises(StudyError):
        study.margin({"name": "free"}, 1.0)


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_worst_in_both_orders(first, second):
    figures = {first: 3.6, second: 3.1}
    values = {("low", corner): value for corner, value in figures.items()}
    corner, value, left = study.worst(LOW, values)
    assert (value, round(left, 6)) == (3.1, 0.1)
    assert corner == ("ss" if first == "tt" else "tt")


def test_worst_of_max_row_is_highest():
    values = {("high", "tt"): 0.7, ("high", "ff"): 1.2}
    assert study.worst(HIGH, values)[0] == "ff"


def test_worst_absent():
    assert study.worst(LOW, {("other", "tt"): 1.0}) is None


def test_read_values(tmp_path):
    path = write(tmp_path / "values.csv",
                 "row,where,value,unit,netlist\n"
                 "low,tt_0p70v_25c wire_ff=0.3,3.25,GHz,schematic\n"
                 "low,ss_0p665v_105c,3.05,GHz,schematic\n")
    values = study.read_values(path)
    assert values == {("low", "tt_0p70v_25c"): 3.25, ("low", "ss_0p665v_105c"): 3.05}


def test_read_values_missing(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["row,where,value\nlow,tt,fast\n", "just text\n", ""])
def test_read_values_garbled(tmp_path, text):
    with pytest.raises(StudyError):
        study.read_values(write(tmp_path / "values.csv", text))


def test_wire_table_margin_change():
    spec = {"low": LOW, "high": HIGH}
    base = {("low", "tt"): 5.2, ("low", "ss"): 3.5, ("high", "ff"): 1.2}
    doubled = {("low", "tt"): 4.6, ("low", "ss"): 3.1, ("high", "ff"): 1.1}
    lines = {line[0]: line for line in study.wire_table(spec, base, doubled)}
    assert lines["low"][2:] == ["3.5 (ss)", "3.1 (ss)", "-0.4", "met"]
    assert lines["high"][2:] == ["1.2 (ff)", "1.1 (ff)", "+0.1", "met"]


@pytest.mark.parametrize("first, second", [(2.9, 3.2), (3.2, 2.9)])
def test_wire_table_missed_at_doubled_wires(first, second):
    # the worst corner decides, in either order of the corners
    doubled = {("low", "tt"): first, ("low", "ss"): second}
    lines = study.wire_table({"low": LOW}, {("low", "tt"): 5.0}, doubled)
    assert lines[0][3:] == ["2.9 (tt)" if first < second else "2.9 (ss)", "-2.1", "missed"]


def test_wire_table_row_not_run():
    lines = study.wire_table({"low": LOW}, {("low", "tt"): 5.0}, {})
    assert lines == [["low", "≥ 3 GHz", "5 (tt)", "not run", "", ""]]


def test_jobs_cover_plans():
    wires = study.jobs("wires")
    assert ("tt_0p70v_25c.jitter", "jitter", "tt_0p70v_25c", study.WIRE_AT) in wires
    assert not any(job[1] == "jitter" and job[2] != "tt_0p70v_25c" for job in wires)
    crossings = study.jobs("crossings")
    assert len(crossings) == len(study.CROSSINGS) * len(study.CROSSING_BENCHES)
    with pytest.raises(ValueError):
        study.jobs("nothing")


def test_command_repeats_at():
    words = study.command("ring", "ff_0p735v_0c", {"temp": "105", "vdd": "0.665"}, "out")
    assert words[words.index("--corner") + 1] == "ff_0p735v_0c"
    assert words.count("--at") == 2 and "temp=105" in words and "vdd=0.665" in words


def test_rows_read_include():
    spec = study.rows()
    assert spec["ring_fmax"]["min"] == 3.0
    assert spec["carry_period"]["min"] == -0.5


def test_rst_table_aligned():
    lines = study.rst_table(["A", "Bee"], [["long cell", "x"]])
    assert lines[0] == lines[2] == lines[-1] == "=========  ==="
    assert lines[3] == "long cell  x"


def test_wire_table_stretch_row():
    stretch = dict(HIGH, stretch=True)
    lines = study.wire_table({"high": stretch}, {("high", "tt"): 1.4}, {("high", "tt"): 1.6})
    assert lines[0][-1] == "missed (stretch)"


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(2.9, 3.6), (3.6, 2.9)])
def test_results_table_marks_the_miss(first, second):
    values = {("low", study.TYPICAL): first, ("low", study.SLOW): second}
    lines = study.results_table({"low": LOW}, values)
    tt, ss = ("2.9, missed", "3.6") if first < second else ("3.6", "2.9, missed")
    assert lines == [["low", "≥ 3 GHz", tt, ss, "", "missed"]]


def test_results_table_met_band_and_no_figure():
    values = {("band", study.FAST): 52.5, ("band", study.TYPICAL): 47.5}
    lines = study.results_table({"band": BAND, "low": LOW}, values)
    assert lines == [["band", "≥ 47 and ≤ 53 %", "47.5", "", "52.5", "met"]]


def test_results_command_needs_values(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.main(["results", str(tmp_path / "values.csv")])


def test_markdown_table():
    assert study.markdown_table(["a", "b"], [["1", "2"]]) == ["| a | b |", "|---|---|", "| 1 | 2 |"]


# ----------------------------------------------------------------------------
# Droop study
# ----------------------------------------------------------------------------

def test_droop_study_writes_every_target(tmp_path, monkeypatch):
    params = write(tmp_path / "params.txt", "t0_ps 100\n")
    asked = []

    def droop_target(path, folder, target, phases):
        asked.append((path, folder.name, target, phases))
        return [(target, "f3", 1500, 3, 250, 0), (target, "f28", 1567, 4, 50, 1)]

    monkeypatch.setattr(study, "droop_target", droop_target)
    lines = study.droop_study(params, tmp_path, [768, 384], 2, 2)
    assert sorted(asked) == [(params, "T384", 384, 2), (params, "T768", 768, 2)]
    assert [line[0] for line in lines] == [768, 768, 384, 384]
    text = (tmp_path / "droops.csv").read_text().splitlines()
    assert text[0] == "target,start,at,pct,hold,losses"
    assert text[2] == "768,f28,1567,4,50,1" and len(text) == 5


def test_droop_study_needs_its_parameters(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.droop_study(tmp_path / "none.txt", tmp_path, [384], 1, 1)
