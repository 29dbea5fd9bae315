# ----------------------------------------------------------------------------
# test_flow.py  Unit tests of the flow bench's report reading
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import flow  # noqa: E402
from sim import SimError  # noqa: E402

TESTS    = Path(__file__).resolve().parent
CASES    = TESTS / "cases/flow"
FIXTURES = TESTS / "fixtures"


def text(path):
    return Path(path).read_text()


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_clean_reports_known_answer():
    values = flow.figures(text(CASES / "finish_clean.rpt"), "",
                          text(CASES / "corners_clean.rpt"))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.4125)
    assert values["hold_slack_ns"] == pytest.approx(0.0184)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.4125)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.63)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0551)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0184)
    assert values["coarse_skew_ps"] == pytest.approx(61.3)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["setup_violations"] == 0 and values["hold_violations"] == 0


def test_flow_report_with_negative_setup_slack():
    # 6_finish.rpt of a flow run whose register read path missed setup
    values = flow.figures(text(FIXTURES / "flow_setup_miss/6_finish.rpt"), "",
                          text(CASES / "corners_setup_miss.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.35793)
    assert values["hold_slack_ns"] == pytest.approx(0.01777)
    assert values["setup_violations"] == 55


def test_hold_is_the_worst_path_group():
    finish = text(CASES / "finish_clean.rpt")
    assert flow.read_finish(finish)["hold_ps"] == pytest.approx(18.40)
    swapped = finish.replace("31.20   slack", "XX").replace("18.40   slack", "31.20   slack") \
                    .replace("XX", "18.40   slack")
    assert flow.read_finish(swapped)["hold_ps"] == pytest.approx(18.40)


def test_route_violations_are_counted():
    assert flow.read_route_drc(text(CASES / "route_drc_three.rpt")) == 3
    assert flow.read_route_drc("") == 0
    assert flow.read_route_drc("\n\n") == 0


# ----------------------------------------------------------------------------
# Worst of the corners, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(-10.0, -20.0), (-20.0, -10.0)])
def test_worst_setup_of_either_corner(slow, fast):
    corners = text(CASES / "corners_clean.rpt") \
        .replace("corner slow setup slack 412.50", f"corner slow setup slack {slow}") \
        .replace("corner fast setup slack 1630.00", f"corner fast setup slack {fast}")
    finish = text(CASES / "finish_clean.rpt").replace("412.50", "-20.00")
    values = flow.figures(finish, "", corners)
    assert values["setup_slack_ns"] == pytest.approx(-0.020)


@pytest.mark.parametrize("slow, fast", [(61.3, 33.0), (33.0, 61.3)])
def test_skew_is_the_worse_corner(slow, fast):
    corners = text(CASES / "corners_clean.rpt") \
        .replace("skew coarse slow 61.30", f"skew coarse slow {slow}") \
        .replace("skew coarse fast 33.00", f"skew coarse fast {fast}")
    values = flow.figures(text(CASES / "finish_clean.rpt"), "", corners)
    assert values["coarse_skew_ps"] == pytest.approx(61.3)


@pytest.mark.parametrize("ports", [8, 39, 41])
def test_skew_over_another_port_count_fails(ports):
    corners = text(CASES / "corners_clean.rpt").replace("fast 33.00 ports 40",
                                                        f"fast 33.00 ports {ports}")
    with pytest.raises(SimError, match=f"over {ports} outputs"):
        flow.read_corners(corners)


def test_skew_without_port_count_fails():
    corners = text(CASES / "corners_clean.rpt").replace(
        "skew coarse slow 61.30 ports 40 late coarse[39] early coarse[2]",
        "skew coarse slow 61.30")
    with pytest.raises(SimError, match="unread line"):
        flow.read_corners(corners)


def test_reports_that_disagree_fail():
    finish = text(CASES / "finish_clean.rpt").replace("worst slack max 412.50",
                                                      "worst slack max 380.00")
    with pytest.raises(SimError, match="worst setup slack"):
        flow.figures(finish, "", text(CASES / "corners_clean.rpt"))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("late, early, pct", [
    (1.05, 0.95, 5.0),
    (1.05, 0.97, 3.0),
    (1.03, 0.95, 3.0),
    (1.0, 1.0, 0.0),
    (0.95, 1.05, -5.0),
])
def test_derate_known_answers(late, early, pct):
    assert flow.derate_pct({"late": late, "early": early}) == pytest.approx(pct)


def test_missing_derate_reads_as_no_derate():
    corners = text(CASES / "corners_clean.rpt").replace("derate late 1.0500", "derate late 1.0000") \
                                                .replace("derate early 0.9500", "derate early 1.0000")
    values = flow.figures(text(CASES / "finish_clean.rpt"), "", corners)
    assert values["derate_pct"] == 0


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_finish_without_worst_slack_fails():
    finish = text(CASES / "finish_clean.rpt").replace("worst slack max 412.50", "")
    with pytest.raises(SimError, match="worst slack max"):
        flow.read_finish(finish)


def test_finish_without_hold_section_fails():
    finish = text(CASES / "finish_clean.rpt").replace("finish report_checks -path_delay min",
                                                      "finish report_checks")
    with pytest.raises(SimError, match="path_delay min"):
        flow.read_finish(finish)


def test_finish_without_violation_count_fails():
    finish = text(CASES / "finish_clean.rpt").replace("hold violation count 0", "")
    with pytest.raises(SimError, match="hold violation count"):
        flow.read_finish(finish)


def test_empty_finish_fails():
    with pytest.raises(SimError):
        flow.read_finish("")


def test_garbled_drc_report_fails():
    with pytest.raises(SimError, match="violation type"):
        flow.read_route_drc("[ERROR DRT-0001] something went wrong\n")


@pytest.mark.parametrize("drop", ["corner fast hold slack", "skew coarse slow",
                                  "derate early", "corner slow setup slack"])
def test_corners_report_missing_line_fails(drop):
    corners = "\n".join(line for line in text(CASES / "corners_clean.rpt").splitlines()
                        if not line.startswith(drop))
    with pytest.raises(SimError):
        flow.read_corners(corners)


def test_corners_report_unread_line_fails():
    corners = text(CASES / "corners_clean.rpt") + "corner slow setup slack twelve\n"
    with pytest.raises(SimError, match="unread line"):
        flow.read_corners(corners)


def test_corners_report_repeated_line_fails():
    corners = text(CASES / "corners_clean.rpt") + "derate late 1.0500 from x/QN to y/D\n"
    with pytest.raises(SimError, match="twice"):
        flow.read_corners(corners)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        flow.read_reports(tmp_path)


# ----------------------------------------------------------------------------
# Derate on the floorplan
# ----------------------------------------------------------------------------

def floorplan_report(tmp_path, body):
    folder = tmp_path / "reports" / flow.DESIGN
    folder.mkdir(parents=True)
    (folder / "2_derate.rpt").write_text(body)
    return tmp_path


def test_floorplan_derate_known_answer(tmp_path):
    body = "derate late 1.0500 from a/QN to b/D\nderate early 0.9500 from c/QN to d/D\n"
    assert flow.read_floorplan_derate(floorplan_report(tmp_path, body)) == pytest.approx(5.0)


def test_floorplan_without_derate_reads_zero(tmp_path):
    body = "derate late 1.0000 from a/QN to b/D\nderate early 1.0000 from c/QN to d/D\n"
    assert flow.read_floorplan_derate(floorplan_report(tmp_path, body)) == 0


@pytest.mark.parametrize("body", ["", "derate late 1.0500 from a/QN to b/D\n",
                                  "derate late 1.05 from a/QN to b/D\nearly 0.95\n"])
def test_floorplan_derate_garbled_fails(tmp_path, body):
    with pytest.raises(SimError):
        flow.read_floorplan_derate(floorplan_report(tmp_path, body))


def test_floorplan_derate_missing_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        flow.read_floorplan_derate(tmp_path)
