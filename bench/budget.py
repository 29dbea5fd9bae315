#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# budget.py  Random jitter and phase noise from sensitivity and noise
# ----------------------------------------------------------------------------
# Every figure here is an estimate from linear kick sensitivities and small-
# signal device noise at bias points along the cycle, not a noisy transient.

import math
import sys
from pathlib import Path

import numpy as np

SOURCES = ("ring", "tap", "spine", "leaves")
COLUMNS = ("group", "source", "count", "weight_s", "settled_s_c", "edge_s_c",
           "thermal_a2_hz", "flicker_a2")
KEYS = ("f0_hz", "f_low_hz")
PN_START, PN_STOP, PN_PER_DEC = 1e4, 1e9, 10
INTEGRAL_POINTS = 4000


class BudgetError(ValueError):
    """A budget input that is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def fit_noise(f, s, f_stop):
    """Thermal level A and flicker coefficient B of s = A + B/f, in A^2/Hz.

    The fit weighs every point by its own level up to f_stop, so the flat
    and the 1/f parts are both matched in relative terms. Also returns the
    largest relative error of the fit over that band.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or s.shape != f.shape:
        raise BudgetError("frequency and density must be 1-D of equal length")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise BudgetError("noise spectrum holds a non-finite or non-positive value")
    band = f <= f_stop
    if np.count_nonzero(band) < 4:
        raise BudgetError(f"fewer than four points up to {f_stop:.3g} Hz")
    if np.any(s[band] <= 0):
        raise BudgetError("noise density is not positive")
    f, s = f[band], s[band]
    design = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    error = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return float(white), float(flicker), error


# ----------------------------------------------------------------------------
# Input table
# ----------------------------------------------------------------------------

def read_input(path):
    """Keys and sample rows of a budget input file."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    keys, rows, header = {}, [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in KEYS:
            if len(fields) != 2:
                raise BudgetError(f"{path}:{number}: garbled key line {line!r}")
            keys[fields[0]] = _number(fields[1], path, number)
            continue
        if header is None:
            if tuple(fields) != COLUMNS:
                raise BudgetError(f"{path}:{number}: unexpected header {line!r}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise BudgetError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        if fields[1] not in SOURCES:
            raise BudgetError(f"{path}:{number}: unknown source {fields[1]!r}")
        values = [_number(field, path, number) for field in fields[2:]]
        if values[0] < 1 or values[0] != int(values[0]) or values[1] < 0 or min(values[4:]) < 0:
            raise BudgetError(f"{path}:{number}: count, weight or noise out of range")
        rows.append((fields[0], fields[1], *values))
    missing = [key for key in KEYS if key not in keys]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)} line")
    if not rows:
        raise BudgetError(f"{path}: no sample rows")
    if not keys["f0_hz"] > 2 * keys["f_low_hz"] > 0:
        raise BudgetError(f"{path}: f0_hz must exceed twice f_low_hz > 0")
    return keys, rows


def _number(field, path, number):
    try:
        value = float(field)
    except ValueError:
        raise BudgetError(f"{path}:{number}: garbled number {field!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{path}:{number}: non-finite number")
    return value


def write_input(path, f0, f_low, rows):
    lines = ["# samples along one period of every device group on the path to the leaf",
             f"f0_hz {f0:.9e}", f"f_low_hz {f_low:.6e}", " ".join(COLUMNS)]
    lines += [f"{group} {source} {count:d} " + " ".join(f"{value:.6e}" for value in values)
              for group, source, count, *values in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Source terms
# ----------------------------------------------------------------------------

class Terms:
    """White and flicker terms of one source.

    A charge q at time t shifts every later leaf edge by settled(t)*q and the
    first edge after it by a further edge(t)*q. The white terms are integrals
    over one period of the products of these with S/2 (S one-sided). The
    flicker terms are the squared cycle averages of each sensitivity times
    the flicker amplitude, summed over independent devices.
    """

    def __init__(self):
        self.pp = self.px = self.xx = 0.0
        self.flicker_settled = self.flicker_edge = 0.0

    def add(self, period, count, weight, settled, edge, thermal, flicker):
        weight, settled, edge = map(np.asarray, (weight, settled, edge))
        thermal, flicker = np.asarray(thermal), np.asarray(flicker)
        half = weight * thermal / 2
        self.pp += count * float(np.sum(half * settled * settled))
        self.px += count * float(np.sum(half * settled * edge))
        self.xx += count * float(np.sum(half * edge * edge))
        amplitude = np.sqrt(flicker)
        self.flicker_settled += count * float(np.sum(weight * settled * amplitude) / period) ** 2
        self.flicker_edge += count * float(np.sum(weight * edge * amplitude) / period) ** 2


def white_variance(terms, cycles):
    """Variance of the time across `cycles` periods from white noise, s^2."""
    if cycles < 1:
        raise BudgetError("cycles must be at least 1")
    return cycles * terms.pp + 2 * terms.px + 2 * terms.xx


def flicker_density(terms, f, f0):
    """One-sided density of the edge time error from flicker noise, s^2/Hz.

    The settled part integrates into a wander of 1/f^3 and the edge part
    stays 1/f. They are in quadrature, so the cross term vanishes.
    """
    f = np.asarray(f, dtype=float)
    return (terms.flicker_settled / (2 * math.pi * f) ** 2 + terms.flicker_edge / f0 ** 2) / f


def flicker_variance(terms, cycles, f0, f_low, f_high=None):
    """Variance across `cycles` periods from flicker noise between f_low and
    f_high (half the clock frequency unless given), s^2."""
    f_high = f0 / 2 if f_high is None else f_high
    if not f_high > f_low > 0:
        raise BudgetError("the flicker band must have 0 < f_low < f_high")
    f = np.geomspace(f_low, f_high, INTEGRAL_POINTS)
    window = 4 * np.sin(math.pi * f * cycles / f0) ** 2
    return float(np.trapezoid(flicker_density(terms, f, f0) * window * f, np.log(f)))


def white_density(terms, f, f0):
    """One-sided density of the edge time error from white noise, s^2/Hz."""
    f = np.asarray(f, dtype=float)
    walk = terms.pp / (4 * np.sin(math.pi * f / f0) ** 2)
    return 2 / f0 * (walk + terms.xx + terms.px)


def phase_noise_dbc(density, f0):
    """Single-sideband phase noise from a one-sided time error density."""
    return 10 * np.log10((2 * math.pi * f0) ** 2 * np.asarray(density) / 2)


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def source_terms(keys, rows):
    period = 1 / keys["f0_hz"]
    by_group = {}
    for group, source, count, weight, settled, edge, thermal, flicker in rows:
        entry = by_group.setdefault((source, group), {"count": count, "samples": []})
        if entry["count"] != count:
            raise BudgetError(f"group {group} has two device counts")
        entry["samples"].append((weight, settled, edge, thermal, flicker))
    terms = {source: Terms() for source in SOURCES}
    for (source, _), entry in by_group.items():
        terms[source].add(period, int(entry["count"]), *zip(*entry["samples"]))
    return terms


def jitter_table(keys, terms, cycles=(1, 8)):
    """rms jitter in seconds by source, part and cycle count."""
    table = {}
    for source, each in terms.items():
        for n in cycles:
            table[(source, "thermal", n)] = math.sqrt(max(white_variance(each, n), 0.0))
            table[(source, "flicker", n)] = math.sqrt(
                flicker_variance(each, n, keys["f0_hz"], keys["f_low_hz"]))
    for n in cycles:
        for part in ("thermal", "flicker"):
            table[("total", part, n)] = math.hypot(*(table[(source, part, n)]
                                                     for source in terms))
        for source in list(terms) + ["total"]:
            table[(source, "random", n)] = math.hypot(table[(source, "thermal", n)],
                                                      table[(source, "flicker", n)])
    return table


def phase_noise(keys, terms):
    """Offsets and L(f) in dBc/Hz by source and in total."""
    f0 = keys["f0_hz"]
    decades = math.log10(PN_STOP / PN_START)
    f = np.geomspace(PN_START, PN_STOP, int(round(decades * PN_PER_DEC)) + 1)
    density = {source: white_density(each, f, f0) + flicker_density(each, f, f0)
               for source, each in terms.items()}
    density["total"] = sum(density.values())

    # a source with no devices in the input has no line
    density = {source: values for source, values in density.items() if np.all(values > 0)}
    if "total" not in density:
        raise BudgetError("no source carries any noise")
    return f, {source: phase_noise_dbc(values, f0) for source, values in density.items()}


def write_phase_noise(path, f, levels):
    names = list(levels)
    lines = ["# free-running L(f) at the leaf, dBc/Hz, estimate from kicks and .noise",
             "f_hz " + " ".join(names)]
    lines += [f"{f[row]:.6e} " + " ".join(f"{levels[name][row]:.3f}" for name in names)
              for row in range(len(f))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_phase_noise(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split()[0] != "f_hz" or len(lines[0].split()) < 2:
        raise BudgetError(f"{path}: no f_hz header")
    names = lines[0].split()[1:]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise BudgetError(f"{path}: line {number} has {len(fields)} fields")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise BudgetError(f"{path}: fewer than two offsets")
    table = np.array(rows)
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Loop motion
# ----------------------------------------------------------------------------

def loop_motion(periods, reference_period, cycles=8):
    """rms period deviation and rms deviation across `cycles` periods, in s.

    periods holds the ring period in each reference cycle. Edges follow from
    the phase, which grows by reference_period/period in each reference cycle.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or len(periods) < 2 or not np.all(np.isfinite(periods)):
        raise BudgetError("need a 1-D sequence of at least two finite periods")
    if np.any(periods <= 0) or not reference_period > 0:
        raise BudgetError("periods must be positive")
    phase = np.concatenate(([0.0], np.cumsum(reference_period / periods)))
    whole = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    cycle = np.searchsorted(phase, whole, side="right") - 1
    cycle = np.minimum(cycle, len(periods) - 1)
    edges = cycle * reference_period + (whole - phase[cycle]) * periods[cycle]
    return edge_motion(edges, cycles)


def edge_motion(edges, cycles=8):
    """rms period deviation and rms deviation across `cycles` periods of an
    edge list, in s, both against its mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BudgetError("edges must be finite and increasing")
    if len(edges) < cycles + 2:
        raise BudgetError(f"{len(edges)} edges, need more than {cycles + 1}")
    each = np.diff(edges)
    mean = (edges[-1] - edges[0]) / (len(edges) - 1)
    span = edges[cycles:] - edges[:-cycles] - cycles * mean
    return float(np.sqrt(np.mean((each - mean) ** 2))), float(np.sqrt(np.mean(span ** 2)))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        raise BudgetError("usage: budget.py BUDGET_INPUT")
    keys, rows = read_input(argv[1])
    table = jitter_table(keys, source_terms(keys, rows))
    print("estimate from kicks and .noise, "
          f"flicker from {keys['f_low_hz'] / 1e6:.2f} MHz to f0/2")
    print(f"{'source':8s} {'period_thermal_ps':>18s} {'period_flicker_ps':>18s} "
          f"{'acc8_thermal_ps':>16s} {'acc8_flicker_ps':>16s}")
    for source in list(SOURCES) + ["total"]:
        print(f"{source:8s} {1e12 * table[(source, 'thermal', 1)]:18.4f} "
              f"{1e12 * table[(source, 'flicker', 1)]:18.4f} "
              f"{1e12 * table[(source, 'thermal', 8)]:16.4f} "
              f"{1e12 * table[(source, 'flicker', 8)]:16.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
