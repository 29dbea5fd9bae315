#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py  Ring model parameters from the block measurements
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

COARSE_BITS = 8
NODES       = 5
C_TOP       = NODES * 255
RING_NAMES  = ["t0_ps"] + [f"w{k}_ps" for k in range(COARSE_BITS)] + ["kf_ps"]
DELAY_NAMES = ["t_rx_ps", "t_pre_ps", "t_j_ps", "t_cnt_ps", "t_shd_ps", "t_sync_ps", "t_setup_ps",
               "t_leaf_ps"]
ROLES       = ("fit", "held_out")

# A flop can sample after its clock edge, so only the setup time may be zero
# or negative.
ANY_SIGN = {"t_setup_ps"}

VDD_TOL = 1e-6


class FitError(RuntimeError):
    """A table that cannot be fitted, or a fit that gives no usable model."""


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{what} is not a finite number: {value!r}")
    return float(value)


def code(value, top, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise FitError(f"{what} is not an integer from 0 to {top}: {value!r}")
    return value


def load_table(path):
    """The block measurement table, checked field by field."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise FitError(f"{path} holds no JSON object")

    for key in ("corner", "vdd", "ring", "delays_ps"):
        if key not in table:
            raise FitError(f"{path} has no {key}")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise FitError(f"corner is not a name: {table['corner']!r}")
    if number(table["vdd"], "vdd") <= 0:
        raise FitError(f"vdd is not positive: {table['vdd']}")

    rows = table["ring"]
    if not isinstance(rows, list):
        raise FitError("ring is not a list of rows")
    checked = []
    for index, row in enumerate(rows):
        what = f"ring row {index}"
        if not isinstance(row, dict):
            raise FitError(f"{what} is not an object")
        for key in ("coarse", "fine", "vdd", "period_ps", "role"):
            if key not in row:
                raise FitError(f"{what} has no {key}")
        if row["role"] not in ROLES:
            raise FitError(f"{what} role is {row['role']!r}, not fit or held_out")
        checked.append({
            "coarse":    code(row["coarse"], C_TOP, f"{what} coarse"),
            "fine":      code(row["fine"], 31, f"{what} fine"),
            "vdd":       number(row["vdd"], f"{what} vdd"),
            "period_ps": number(row["period_ps"], f"{what} period_ps"),
            "role":      row["role"],
        })
        if checked[-1]["vdd"] <= 0 or checked[-1]["period_ps"] <= 0:
            raise FitError(f"{what} has a supply or period that is not positive")

    delays = table["delays_ps"]
    if not isinstance(delays, dict):
        raise FitError("delays_ps is not an object")
    for name in DELAY_NAMES:
        if name not in delays:
            raise FitError(f"delays_ps has no {name}")
        number(delays[name], f"delays_ps {name}")

    table = dict(table)
    table["ring"] = checked
    return table


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def node_codes(coarse):
    """Code of each ring node for the staggered code C: k_i = floor((C + i)/5)."""
    return [(coarse + node) // NODES for node in range(NODES)]


def design_row(coarse, fine):
    """Columns t0, w0 .. w7, kf of one setting. w_k is the weight of bit k
    on all five nodes, so column k is the share of nodes with bit k set."""
    codes = node_codes(coarse)
    shares = [sum((code >> k) & 1 for code in codes) / NODES for k in range(COARSE_BITS)]
    return [1.0] + shares + [float(fine)]


def period_ps(params, coarse, fine, vdd):
    """T = (t0 + sum_i sum_k w_k*bit(i,k)/5 + kf*nfine) * (1 + ks*(vnom - vdd)/vnom)"""
    weights = np.array([params[name] for name in RING_NAMES])
    bank = float(np.dot(design_row(coarse, fine), weights))
    return bank * (1.0 + params["ks"] * (params["vnom"] - vdd) / params["vnom"])


def relative_errors(params, rows):
    """model/measured - 1 of every row"""
    return np.array([period_ps(params, row["coarse"], row["fine"], row["vdd"]) / row["period_ps"] - 1.0
                     for row in rows])


def worst_pct(errors):
    return 100.0 * float(np.max(np.abs(errors)))


def rms_pct(errors):
    return 100.0 * float(np.sqrt(np.mean(np.square(errors))))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def check_roles(rows):
    roles = {}
    for row in rows:
        key = (row["coarse"], row["fine"], round(row["vdd"], 6))
        roles.setdefault(key, set()).add(row["role"])
    both = sorted(key for key, seen in roles.items() if len(seen) > 1)
    if both:
        coarse, fine, vdd = both[0]
        raise FitError(f"{len(both)} settings are both fit and held_out rows, "
                       f"first coarse {coarse} fine {fine} at {vdd} V")


def fit(table):
    """Parameters and figures from a checked table."""
    vnom = float(table["vdd"])
    rows = table["ring"]
    check_roles(rows)

    nominal = [row for row in rows if row["role"] == "fit" and abs(row["vdd"] - vnom) <= VDD_TOL]
    supply  = [row for row in rows if row["role"] == "fit" and abs(row["vdd"] - vnom) > VDD_TOL]
    held    = [row for row in rows if row["role"] == "held_out"]
    columns = len(RING_NAMES)
    if len(nominal) < columns:
        raise FitError(f"{len(nominal)} fit rows at {vnom} V, the fit needs at least {columns}")
    if not supply:
        raise FitError(f"no fit row at a supply other than {vnom} V, so ks cannot be fitted")
    if not held:
        raise FitError("no held_out row, so the fit error cannot be measured")

    # bank weights, least squares in relative error
    measured = np.array([row["period_ps"] for row in nominal])
    design   = np.array([design_row(row["coarse"], row["fine"]) for row in nominal])
    scaled   = design / measured[:, None]
    rank = np.linalg.matrix_rank(scaled)
    if rank < columns:
        raise FitError(f"the fit rows at {vnom} V fix only {rank} of the {columns} ring "
                       "parameters, so some bank bit or the fine unit never varies alone")
    weights, *_ = np.linalg.lstsq(scaled, np.ones(len(nominal)), rcond=None)
    params = {"vnom": vnom}
    params.update(zip(RING_NAMES, (float(value) for value in weights)))

    # supply sensitivity, least squares in relative error
    # residual = ks*a - b with a = Tn*x/T, b = 1 - Tn/T, x = (vnom - vdd)/vnom
    params["ks"] = 0.0
    bank = np.array([period_ps(params, row["coarse"], row["fine"], vnom) for row in supply])
    measured = np.array([row["period_ps"] for row in supply])
    drop = np.array([(vnom - row["vdd"]) / vnom for row in supply])
    a = bank * drop / measured
    b = 1.0 - bank / measured
    params["ks"] = float(np.dot(a, b) / np.dot(a, a))

    for name in DELAY_NAMES:
        params[name] = float(table["delays_ps"][name])

    for name, value in params.items():
        if name not in ANY_SIGN and not value > 0:
            raise FitError(f"{name} = {value:.6g} is not positive")

    # held-out rows whose node codes are staggered test the sum law itself
    staggered = [row for row in held if row["coarse"] % NODES]
    figures = {
        "fit_error_pct":     worst_pct(relative_errors(params, held)),
        "fit_rms_pct":       rms_pct(relative_errors(params, nominal + supply)),
        "fit_rows":          len(nominal) + len(supply),
        "held_out_rows":     len(held),
        "staggered_rows":    len(staggered),
        "staggered_err_pct": worst_pct(relative_errors(params, staggered)) if staggered else None,
    }
    return params, figures


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params(path, params, header):
    lines = [f"# {line}" for line in header]
    width = max(len(name) for name in params)
    lines += [f"{name:<{width}}  {value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def header_lines(table_path, table, figures, note):
    corner = table["corner"]
    lines = [f"Clock generator model parameters at {corner}, generated by model/fit.py from",
             f"{table_path}"]
    if note:
        lines.append(note)
    setting = [f"vdd {table['vdd']} V"]
    for key, unit in (("temp", " C"), ("cap_scale", ""), ("wire_ff", " fF")):
        if key in table:
            setting.append(f"{key} {table[key]}{unit}")
    lines.append(", ".join(setting))
    lines.append(f"{figures['fit_rows']} fit rows, rms error {figures['fit_rms_pct']:.4f}%, "
                 f"{figures['held_out_rows']} held-out rows, largest error "
                 f"{figures['fit_error_pct']:.4f}%")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the ring model to the block measurements.")
    parser.add_argument("table", help="block measurement table (JSON)")
    parser.add_argument("params", help="parameter file to write")
    parser.add_argument("--corner-note", default="", help="extra header line")
    args = parser.parse_args(argv)

    try:
        table = load_table(args.table)
        params, figures = fit(table)
        write_params(args.params, params,
                     header_lines(args.table, table, figures, args.corner_note))
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    print(f"fit: {args.params} from {figures['fit_rows']} fit rows and "
          f"{figures['held_out_rows']} held-out rows")
    if figures["staggered_rows"]:
        print(f"fit: {figures['staggered_rows']} held-out rows on staggered codes, largest "
              f"error {figures['staggered_err_pct']:.4f}%")
    print(f"fit_error_pct = {figures['fit_error_pct']:.4f}")
    print(f"fit_rms_pct = {figures['fit_rms_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
