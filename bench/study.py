# ----------------------------------------------------------------------------
# study.py  Wire-doubling and corner-crossing runs and their tables
# ----------------------------------------------------------------------------
# Runs benches through `signoff sim` outside CI, each in its own output
# folder, and writes the tables of doc/margins.rst from the values.csv files
# that signoff leaves.

import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/clockgen.toml"
STUDY  = ROOT / "build" / "study"

TYPICAL = "tt_0p70v_25c"
SLOW    = "ss_0p665v_105c"
FAST    = "ff_0p735v_0c"
CORNERS = [TYPICAL, SLOW, FAST]

# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

# every bench with a row that wires can move, at the corners of its rows
WIRE_BENCHES = {"ring": CORNERS, "counter": CORNERS, "droop": CORNERS,
                "carry": CORNERS, "spine": CORNERS, "model": CORNERS,
                "loop": CORNERS, "jitter": [TYPICAL], "power": [TYPICAL]}
WIRE_AT = {"wire_ff": "0.30"}

# the range's crossings, each on the shortest bench of every block
CROSSINGS = {
    "slow_cold":     (SLOW, {"temp": "0"}),
    "fast_hot_low":  (FAST, {"temp": "105", "vdd": "0.665"}),
    "slow_cap_low":  (SLOW, {"cap_scale": "0.9"}),
    "fast_cap_high": (FAST, {"cap_scale": "1.1"}),
}
# The counter bench runs the ring at code 0, so it gives the ring's top
# frequency too, and the droop bench shows that 3.0 GHz is still reached.
CROSSING_BENCHES = ["counter", "carry", "droop", "spine", "model"]

# droop runs of the model bench at every target and over the phase sweep:
# 16 starts a sixteenth of the sweep (model.TONE_WINDOW) and 3 cycles
# apart, 131 cycles at 2048, cover the sweep and every phase of its
# 16-cycle nudge
DROOP_PHASES = 16
DROOP_SKEW   = 3


def jobs(plan):
    """(folder name, bench, corner, at) for a plan name."""
    if plan == "wires":
        return [(f"{corner}.{bench}", bench, corner, WIRE_AT)
                for bench, corners in WIRE_BENCHES.items() for corner in corners]
    if plan == "crossings":
        return [(f"{name}.{bench}", bench, corner, at)
                for name, (corner, at) in CROSSINGS.items() for bench in CROSSING_BENCHES]
    raise ValueError(f"unknown plan {plan!r}")


def command(bench, corner, at, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in at.items():
        words += ["--at", f"{name}={value}"]
    return words


def run_one(folder, job):
    name, bench, corner, at = job
    out = folder / name
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        code = subprocess.call(command(bench, corner, at, out), cwd=ROOT,
                               stdout=handle, stderr=subprocess.STDOUT)
    return name, code


def run(plan, parallel, benches=None):
    folder = STUDY / plan
    folder.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    (folder / "commit.txt").write_text(commit + (" with local changes" if dirty else "") + "\n")
    # longest benches first, so the pool ends together
    chosen = [job for job in jobs(plan) if benches is None or job[1] in benches]
    order = sorted(chosen, key=lambda job: ["ring", "loop", "model"].index(job[1])
                   if job[1] in ("ring", "loop", "model") else 3)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        for name, code in pool.map(lambda job: run_one(folder, job), order):
            print(f"{name}: signoff sim exit {code}", flush=True)


# ----------------------------------------------------------------------------
# Rows and values
# ----------------------------------------------------------------------------

class StudyError(RuntimeError):
    """A missing or unreadable input of a table."""


def rows(config=ROOT / CONFIG):
    """Every [[spec]] row of the configuration and its include, by name."""
    def load(path):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        found = list(data.get("spec", []))
        if "include" in data:
            found += load(ROOT / data["include"])
        return found
    return {row["name"]: row for row in load(config)}


def read_values(path):
    """{(row, corner): value} from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
            corner = line["where"].split()[0]
            values[(line["row"], corner)] = value
    return values


def margin(row, value):
    """Distance from the limit, positive when met; the nearer bar for two."""
    bars = []
    if "min" in row:
        bars.append(value - row["min"])
    if "max" in row:
        bars.append(row["max"] - value)
    if not bars:
        raise StudyError(f"row {row['name']} has no limit")
    return min(bars)


def worst(row, values):
    """(corner, value, margin) of the corner with the least margin."""
    found = [(corner, value, margin(row, value))
             for (name, corner), value in values.items() if name == row["name"]]
    if not found:
        return None
    return min(found, key=lambda item: item[2])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def short(corner):
    return corner.split("_")[0]


def wire_table(spec, base, doubled):
    """Lines of the wire-doubling table, one per row with a figure in either,
    ending with the row's state at the doubled wires."""
    lines = []
    for name, row in spec.items():
        if "min" not in row and "max" not in row:
            continue
        at_base, at_doubled = worst(row, base), worst(row, doubled)
        if at_base is None and at_doubled is None:
            continue
        cells = [name, limit_text(row)]
        for found in (at_base, at_doubled):
            cells.append("not run" if found is None else f"{found[1]:.4g} ({short(found[0])})")
        if at_base is None or at_doubled is None:
            cells.append("")
        else:
            cells.append(f"{at_doubled[2] - at_base[2]:+.3g}")
        if at_doubled is None:
            cells.append("")
        else:
            cells.append(("met" if at_doubled[2] >= 0 else "missed")
                         + " (stretch)" * bool(row.get("stretch")))
        lines.append(cells)
    return lines


def crossing_table(spec, folder):
    """Lines of the crossings record: crossing, bench, row, figure, status."""
    lines = []
    for name, (corner, at) in CROSSINGS.items():
        for bench in CROSSING_BENCHES:
            values_path = folder / f"{name}.{bench}" / "spec" / "values.csv"
            log = folder / f"{name}.{bench}.log"
            try:
                values = read_values(values_path)
            except StudyError:
                values = {}
            if not values:
                reason = last_words(log)
                lines.append([name, bench, "", "", f"no figure: {reason}"])
                continue
            for (row_name, _), value in sorted(values.items()):
                row = spec.get(row_name)
                if row is None or ("min" not in row and "max" not in row):
                    continue
                met = margin(row, value) >= 0
                lines.append([name, bench, row_name, f"{value:.4g}",
                              ("met" if met else "missed") + " (stretch)" * bool(row.get("stretch"))])
    return lines


def results_table(spec, values):
    """Lines of the results table: row, limit, a figure for each corner
    (marked where it misses), and the worst corner's state."""
    lines = []
    for name, row in spec.items():
        if "min" not in row and "max" not in row:
            continue
        found = worst(row, values)
        if found is None:
            continue
        cells = [name, limit_text(row)]
        for corner in CORNERS:
            value = values.get((name, corner))
            if value is None:
                cells.append("")
            else:
                cells.append(f"{value:.4g}" + (", missed" if margin(row, value) < 0 else ""))
        cells.append(("met" if found[2] >= 0 else "missed") + " (stretch)" * bool(row.get("stretch")))
        lines.append(cells)
    return lines


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def last_words(log):
    if not Path(log).is_file():
        return "not run"
    text = [line for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    return text[-1][:120] if text else "empty log"


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def droop_target(params, folder, target, phases):
    """Cold start at one target in its own folder, then the model bench's
    droops from the settled code and both ends of the fine bank, started at
    each of phases places. Returns lines of (target, start, at, pct, hold,
    losses or the error)."""
    sys.path.insert(0, str(ROOT / "bench"))
    import model
    import modelrun
    import sim
    folder.mkdir(parents=True, exist_ok=True)
    modelrun.build(folder)
    cold = model.cold_start(folder, params, target)
    lines = []
    for fine_end in (None,) + model.DROOP_ENDS:
        start = "settled" if fine_end is None else f"f{fine_end}"
        for index in range(phases):
            at = model.DROOP_AT + (model.TONE_WINDOW // DROOP_PHASES + DROOP_SKEW) * index
            try:
                _, results = model.droop_runs(folder, params, target, cold, fine_end, at)
            except (modelrun.RunError, sim.SimError) as error:
                lines.append((target, start, at, "", "", f"error: {error}"))
                continue
            for (pct, hold), result in results.items():
                value = f"error: {result}" if isinstance(result, Exception) else result[2]
                lines.append((target, start, at, pct, hold, value))
    return lines


def droop_study(params, out, targets, phases, parallel):
    """droop_target at every target, side by side; writes droops.csv in out
    and returns its lines."""
    params = Path(params).resolve()
    if not params.is_file():
        raise StudyError(f"parameter file {params} is missing")
    out = Path(out)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        parts = list(pool.map(lambda target: droop_target(params, out / f"T{target}", target,
                                                          phases), targets))
    lines = [line for part in parts for line in part]
    with open(out / "droops.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target", "start", "at", "pct", "hold", "losses"])
        writer.writerows(lines)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    start = sub.add_parser("run")
    start.add_argument("plan", choices=["wires", "crossings"])
    start.add_argument("--parallel", type=int, default=4)
    start.add_argument("--benches", help="only these benches, with commas between them")
    table = sub.add_parser("wires")
    table.add_argument("base", help="values.csv of the run at the corners' own wire estimate")
    sub.add_parser("crossings")
    result = sub.add_parser("results")
    result.add_argument("values", help="values.csv of a whole sign-off run")
    droops = sub.add_parser("droops")
    droops.add_argument("params", help="params.txt of a model bench run")
    droops.add_argument("out", help="folder for the runs, one folder a target")
    droops.add_argument("--targets", default="384,385,403,512,577,704,767,768")
    droops.add_argument("--phases", type=int, default=DROOP_PHASES)
    droops.add_argument("--parallel", type=int, default=4)
    args = parser.parse_args(argv)

    if args.action == "droops":
        targets = [int(word) for word in args.targets.split(",")]
        lines = droop_study(args.params, args.out, targets, args.phases, args.parallel)
        bad = [line for line in lines if line[5] != 0]
        for line in bad:
            print(" ".join(str(part) for part in line))
        print(f"{len(lines)} droops, {len(bad)} with a loss, a carry or an error")
        return 0

    if args.action == "run":
        run(args.plan, args.parallel, args.benches.split(",") if args.benches else None)
        return 0
    spec = rows()
    if args.action == "results":
        header = ["Row", "Limit", "tt", "ss", "ff", "Worst"]
        print("\n".join(markdown_table(header, results_table(spec, read_values(args.values)))))
        return 0
    if args.action == "wires":
        folder = STUDY / "wires"
        doubled = {}
        for name, _, _, _ in jobs("wires"):
            path = folder / name / "spec" / "values.csv"
            try:
                doubled.update(read_values(path))
            except StudyError as error:
                print(f"note: {error}", file=sys.stderr)
        lines = wire_table(spec, read_values(args.base), doubled)
        header = ["Row", "Limit", "Wire 0.15 fF", "Wire 0.30 fF", "Margin change",
                  "At 0.30 fF"]
    else:
        lines = crossing_table(spec, STUDY / "crossings")
        header = ["Crossing", "Bench", "Row", "Figure", "Status"]
    print("\n".join(rst_table(header, lines)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
