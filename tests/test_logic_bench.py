# ----------------------------------------------------------------------------
# test_logic_bench.py  Unit tests of the logic and reset bench parsers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import reset  # noqa: E402
import rtl  # noqa: E402
from sim import SimError  # noqa: E402

NAMES = ("cold_1500", "loss_relock", "cal_fail_range")


def logic_output(verdicts, failures=None, scenarios=None):
    # testbench output with info lines, and two failed checks in a failed scenario
    lines = ["clockgen_model: parameters from typical.txt"]
    for name, verdict in verdicts:
        lines += [f"---- {name}", "info: T = 384 locked at 21.40 us, coarse 105"]
        if verdict != "pass":
            lines.append(f"check failed: {name}: no lock within 25 us at T = 384")
            lines.append(f"check failed: {name}: loss count 0, want 1")
        lines.append(f"scenario {name}: {verdict}")
    failed = 2 * sum(verdict != "pass" for _, verdict in verdicts)
    lines.append(f"failures = {failed if failures is None else failures}")
    lines.append(f"scenarios = {len(verdicts) if scenarios is None else scenarios}")
    return "\n".join(lines) + "\n"


PASSED = [(name, "pass") for name in NAMES]
ONE_FAIL = [("cold_1500", "pass"),
            ("loss_relock", "FAIL (no relock within 25 us of the jump)"),
            ("cal_fail_range", "pass")]


# ----------------------------------------------------------------------------
# rtl.parse
# ----------------------------------------------------------------------------

def test_all_passed():
    assert rtl.parse(logic_output(PASSED), NAMES) == (0, 3, [])


def test_fail_line_counted():
    failures, scenarios, failed = rtl.parse(logic_output(ONE_FAIL), NAMES)
    assert (failures, scenarios, failed) == (2, 3, ["loss_relock"])


def test_fail_count_disagrees():
    with pytest.raises(SimError, match="failed checks listed"):
        rtl.parse(logic_output(ONE_FAIL, failures=0), NAMES)
    with pytest.raises(SimError, match="failed checks listed"):
        rtl.parse(logic_output(PASSED, failures=2), NAMES)


def test_fail_verdict_without_failed_check():
    text = logic_output(ONE_FAIL)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("check failed"))
    with pytest.raises(SimError, match="FAIL lines"):
        rtl.parse(text.replace("failures = 2", "failures = 0"), NAMES)


def test_failed_check_in_passed_scenario():
    text = logic_output(PASSED).replace("scenario loss_relock: pass",
                                        "check failed: loss_relock: lock lost\n"
                                        "scenario loss_relock: pass")
    with pytest.raises(SimError, match="FAIL lines"):
        rtl.parse(text.replace("failures = 0", "failures = 1"), NAMES)


def test_scenario_count_disagrees():
    with pytest.raises(SimError, match="scenario lines"):
        rtl.parse(logic_output(PASSED, scenarios=4), NAMES)


def test_stopped_early():
    text = logic_output(PASSED)
    cut = text[:text.index("failures =")]
    with pytest.raises(SimError, match="stopped early"):
        rtl.parse(cut, NAMES)
    with pytest.raises(SimError, match="stopped early"):
        rtl.parse("", NAMES)


def test_scenario_missing():
    with pytest.raises(SimError, match="missing"):
        rtl.parse(logic_output(PASSED[:2]), NAMES)


def test_unknown_and_repeated_scenario():
    with pytest.raises(SimError, match="unknown"):
        rtl.parse(logic_output(PASSED + [("cold_9000", "pass")]), NAMES)
    with pytest.raises(SimError, match="twice"):
        rtl.parse(logic_output(PASSED + [("cold_1500", "pass")]), NAMES)


@pytest.mark.parametrize("bad", ["failures = two", "failures = -1", "failures = 1.5",
                                 "failures = "])
def test_garbled_count(bad):
    text = logic_output(PASSED).replace("failures = 0", bad)
    with pytest.raises(SimError, match="garbled"):
        rtl.parse(text, NAMES)


@pytest.mark.parametrize("bad", ["scenario cold_1500: passed", "scenario cold_1500: FAIL",
                                 "scenario cold_1500 pass"])
def test_garbled_verdict(bad):
    text = logic_output(PASSED).replace("scenario cold_1500: pass", bad)
    with pytest.raises(SimError, match="garbled"):
        rtl.parse(text, NAMES)


# ----------------------------------------------------------------------------
# rtl.droop_trim_lock
# ----------------------------------------------------------------------------

def test_droop_trim_lock_known():
    text = logic_output(PASSED).replace("scenarios = 3", "droop_trim_lock_us = 8.070\nscenarios = 3")
    assert rtl.droop_trim_lock(text) == pytest.approx(8.07)


@pytest.mark.parametrize("extra", ["", "droop_trim_lock_us = none\n",
                                   "droop_trim_lock_us = 8.07 us\n",
                                   "droop_trim_lock_us = -3\n",
                                   "droop_trim_lock_us = 8.0\ndroop_trim_lock_us = 9.0\n"])
def test_droop_trim_lock_fails(extra):
    text = logic_output(PASSED) + extra
    with pytest.raises(SimError):
        rtl.droop_trim_lock(text)


def test_bench_list_matches_testbench():
    source = (rtl.ROOT / "tb/logic_tb.sv").read_text()
    assert all(f'"{name}"' in source for name in rtl.SCENARIOS)


# ----------------------------------------------------------------------------
# reset.parse
# ----------------------------------------------------------------------------

CLEAN = "checked_bits = 594\nunknown_outputs = 0\n"
ONE_X = ("unknown: after release reg_rdata@0[3] = x\n"
         "checked_bits = 594\nunknown_outputs = 1\n")


def test_reset_clean():
    assert reset.parse(CLEAN) == (0, 594)


def test_reset_catches_unknown():
    assert reset.parse(ONE_X) == (1, 594)


def test_reset_listing_disagrees():
    with pytest.raises(SimError, match="listed"):
        reset.parse(ONE_X.replace("unknown_outputs = 1", "unknown_outputs = 0"))
    with pytest.raises(SimError, match="listed"):
        reset.parse(CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 2"))


def test_reset_missing_and_garbled():
    with pytest.raises(SimError, match="stopped early"):
        reset.parse("checked_bits = 594\n")
    with pytest.raises(SimError, match="stopped early"):
        reset.parse("")
    with pytest.raises(SimError, match="garbled"):
        reset.parse(CLEAN.replace("= 0", "= none"))
    with pytest.raises(SimError, match="no output bit"):
        reset.parse("checked_bits = 0\nunknown_outputs = 0\n")


# ----------------------------------------------------------------------------
# Runs that cannot start
# ----------------------------------------------------------------------------

def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "IVERILOG", str(tmp_path / "iverilog"))
    with pytest.raises(SimError, match="cannot run"):
        rtl.build(tmp_path, "reset_tb", rtl.sources("tb/reset_tb.sv"))


def test_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(SimError, match="exited with"):
        rtl.build(tmp_path, "broken", [broken])


def test_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimError, match="SIGNOFF_DIR"):
        rtl.run_folder()


def test_missing_source_pattern():
    with pytest.raises(SimError, match="no source"):
        rtl.sources("tb/nothing_*.sv")


def test_missing_parameter_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(rtl.PARAMS, "typical", tmp_path / "params_typical.txt")
    with pytest.raises(SimError, match="params_typical.txt is missing"):
        rtl.main()
