# ----------------------------------------------------------------------------
# flow.py  Loop logic through the stock flow, figures from its reports
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import time
from pathlib import Path

import sim
from sim import SimError

ROOT   = sim.ROOT
SCRIPT = ROOT / "flow/flow.sh"
DESIGN = "asap7/clockgen_ctrl/base"

# the two slack reports may round differently
AGREE_PS = 1.0

# five node codes of 8 bits
COARSE_PORTS = 40

NUMBER       = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST        = re.compile(rf"^worst slack (max|min) {NUMBER}\s*$", re.MULTILINE)
SLACK        = re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
VIOLATIONS   = re.compile(r"^(setup|hold) violation count (\d+)\s*$", re.MULTILINE)
CORNER_SLACK = re.compile(rf"^corner (\S+) (setup|hold) slack {NUMBER}\s*$")
DERATE       = re.compile(rf"^derate (late|early) {NUMBER} from (\S+) to (\S+)\s*$")
SKEW         = re.compile(rf"^skew coarse (\S+) {NUMBER} ports (\d+) late (\S+) early (\S+)\s*$")
DRC_ENTRY    = re.compile(r"^\s*violation type:", re.MULTILINE)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def section(text, title):
    """Body of the report section headed 'finish TITLE'."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == f"finish {title}"]
    if len(heads) != 1:
        raise SimError(f"6_finish.rpt: section '{title}' found {len(heads)} times")
    body = []
    for line in lines[heads[0] + 2:]:
        if line.startswith("====="):
            break
        body.append(line)
    return "\n".join(body)


def read_finish(text):
    """Worst setup and hold slack (ps) and violation counts of 6_finish.rpt.

    Setup comes from report_worst_slack, hold from the worst of the paths
    that report_checks -path_delay min prints, one a path group.
    """
    worst = WORST.findall(section(text, "report_worst_slack"))
    if len(worst) != 1 or worst[0][0] != "max":
        raise SimError("6_finish.rpt: no single 'worst slack max' line")
    hold = [float(value) for value in SLACK.findall(section(text, "report_checks -path_delay min"))]
    if not hold:
        raise SimError("6_finish.rpt: no slack in report_checks -path_delay min")
    counts = {}
    for kind, value in VIOLATIONS.findall(text):
        if kind in counts:
            raise SimError(f"6_finish.rpt: {kind} violation count printed twice")
        counts[kind] = int(value)
    for key in ("setup", "hold"):
        if key not in counts:
            raise SimError(f"6_finish.rpt: no '{key} violation count' line")
    return {"setup_ps": float(worst[0][1]), "hold_ps": min(hold),
            "setup_violations": counts["setup"], "hold_violations": counts["hold"]}


def read_route_drc(text):
    """Router violations of 5_route_drc.rpt, which is empty when clean."""
    if not text.strip():
        return 0
    count = len(DRC_ENTRY.findall(text))
    if count == 0:
        raise SimError("5_route_drc.rpt holds text but no 'violation type' entry")
    return count


def read_corners(text, corners=("slow", "fast")):
    """Slack and coarse code skew per corner (ps) and the derates measured,
    from 6_corners.rpt. The skew must span all COARSE_PORTS code outputs."""
    slack, derate, skew = {}, {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = CORNER_SLACK.match(line)
        if found:
            corner, kind, value = found.groups()
            if (corner, kind) in slack:
                raise SimError(f"6_corners.rpt: {kind} slack at {corner} printed twice")
            slack[(corner, kind)] = float(value)
            continue
        found = SKEW.match(line)
        if found:
            corner, value, ports = found.group(1), found.group(2), int(found.group(3))
            if corner in skew:
                raise SimError(f"6_corners.rpt: coarse skew at {corner} printed twice")
            if ports != COARSE_PORTS:
                raise SimError(f"6_corners.rpt: coarse skew at {corner} over {ports} outputs, "
                               f"expected {COARSE_PORTS}")
            skew[corner] = float(value)
            continue
        if not read_derate_line(line, derate, "6_corners.rpt"):
            raise SimError(f"6_corners.rpt: unread line: {line}")
    for corner in corners:
        for kind in ("setup", "hold"):
            if (corner, kind) not in slack:
                raise SimError(f"6_corners.rpt: no {kind} slack at {corner}")
        if corner not in skew:
            raise SimError(f"6_corners.rpt: no coarse skew at {corner}")
    check_derates(derate, "6_corners.rpt")
    return slack, derate, skew


def read_derate_line(line, derate, report):
    """Add a 'derate late|early' line's factor to derate; False for another line."""
    found = DERATE.match(line)
    if not found:
        return False
    kind, value = found.group(1), found.group(2)
    if kind in derate:
        raise SimError(f"{report}: {kind} derate printed twice")
    derate[kind] = float(value)
    return True


def check_derates(derate, report):
    for kind in ("late", "early"):
        if kind not in derate:
            raise SimError(f"{report}: no {kind} derate")


def derate_pct(derate):
    """The smaller of the late and early derates, in percent.

    A late factor of 1.05 and an early one of 0.95 give 5. A factor on the
    wrong side of 1 counts as negative.
    """
    late = (derate["late"] - 1) * 100
    early = (1 - derate["early"]) * 100
    return round(min(late, early), 2)


def figures(finish, drc, corners):
    """Sign-off figures from the three report texts, slack in ns."""
    worst = read_finish(finish)
    slack, derate, skew = read_corners(corners)
    values = {"route_violations": read_route_drc(drc)}

    for kind, key in (("setup", "setup_ps"), ("hold", "hold_ps")):
        per_corner = [value for (corner, which), value in slack.items() if which == kind]
        if abs(min(per_corner) - worst[key]) > AGREE_PS:
            raise SimError(f"worst {kind} slack {worst[key]} ps in 6_finish.rpt, "
                           f"{min(per_corner)} ps in 6_corners.rpt")
        values[f"{kind}_slack_ns"] = worst[key] / 1000
        for (corner, which), value in sorted(slack.items()):
            if which == kind:
                values[f"{kind}_slack_{corner}_ns"] = value / 1000

    values["setup_violations"] = worst["setup_violations"]
    values["hold_violations"] = worst["hold_violations"]
    values["coarse_skew_ps"] = max(skew.values())
    values["derate_pct"] = derate_pct(derate)
    return values


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_flow(folder, *target):
    log = folder / "flow.log"
    with open(log, "a") as out:
        try:
            done = subprocess.run([str(SCRIPT), str(folder), *target], cwd=ROOT,
                                  stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise SimError(f"{SCRIPT} cannot run: {error}") from None
    if done.returncode != 0:
        raise SimError(f"flow.sh {' '.join(target)} exited with {done.returncode}; see {log}")


def read_floorplan_derate(folder):
    """Derate in force on the floorplan, from 2_derate.rpt, in percent."""
    path = folder / "reports" / DESIGN / "2_derate.rpt"
    if not path.is_file():
        raise SimError(f"{path} is missing")
    derate = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.strip() and not read_derate_line(line, derate, "2_derate.rpt"):
            raise SimError(f"2_derate.rpt: unread line: {line}")
    check_derates(derate, "2_derate.rpt")
    return derate_pct(derate)


def read_reports(folder):
    reports = folder / "reports" / DESIGN
    texts = []
    for name in ("6_finish.rpt", "5_route_drc.rpt", "6_corners.rpt"):
        path = reports / name
        if not path.is_file():
            raise SimError(f"{path} is missing")
        texts.append(path.read_text(errors="replace"))
    return texts


def main():
    began = time.process_time()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    except KeyError:
        raise SimError("not run by signoff: SIGNOFF_DIR is not set") from None
    if "FLOW_HOME" not in os.environ:
        raise SimError("FLOW_HOME is not set")
    folder.mkdir(parents=True, exist_ok=True)

    # A flow timed without any derate is no sign-off, so the derate is
    # measured on the floorplan first and the block is placed and routed
    # only when one is in force.
    run_flow(folder, "floorplan")
    run_flow(folder, "run", f"RUN_SCRIPT={ROOT / 'flow/floorplan_derate.tcl'}")
    early = read_floorplan_derate(folder)
    if early <= 0:
        print(f"flow: no derate in force on the floorplan ({early}%), not placed or routed",
              flush=True)
        sim.figure("derate_pct", early)
    else:
        run_flow(folder, "finish")
        for name, value in figures(*read_reports(folder)).items():
            sim.figure(name, value)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("flow", main)
