#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py  Writes doc/phase_noise.png from the jitter bench
# ----------------------------------------------------------------------------
# Usage: plot_noise.py PHASE_NOISE_TXT PNG [TITLE]

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import budget  # noqa: E402

LABELS = {"ring": "ring stages", "tap": "tap buffer", "spine": "spine",
          "leaves": "leaf driver", "total": "total"}


def main(argv):
    if len(argv) not in (3, 4):
        raise budget.BudgetError("usage: plot_noise.py PHASE_NOISE_TXT PNG [TITLE]")
    f, levels = budget.read_phase_noise(argv[1])
    if "total" not in levels:
        raise budget.BudgetError(f"{argv[1]}: no total column")

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for name, values in levels.items():
        style = ({"color": "black", "linewidth": 1.6, "linestyle": "--"} if name == "total"
                 else {"linewidth": 1.2})
        axes.semilogx(f, values, label=LABELS.get(name, name), **style)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(argv[3] if len(argv) == 4 else "Free-running phase noise at the leaf",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except budget.BudgetError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
