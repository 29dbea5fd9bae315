# ----------------------------------------------------------------------------
# plot_lock.py  Writes doc/lock_transient.png and doc/cold_start.png from loop logs
# ----------------------------------------------------------------------------
# Takes either a model run log (bench/modelrun.py) or the d_cosim log of a
# transistor run (bench/loop.py), told apart by their header lines.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import modelrun
from loop import read_log


def load(path):
    header = Path(path).read_text().splitlines()[0].split()
    if header == modelrun.COLUMNS:
        log = modelrun.read_log(path)
        return log, log["u_int"] / 32
    log = read_log(path)
    return log, log["u"] / 32


def main(log_path, png_path, title):
    log, output = load(log_path)
    time_us = log["time_ps"] * 1e-6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7))

    # phase error
    axes[0].plot(time_us, log["p"] / 256, label="p")
    axes[0].plot(time_us, log["pf"] / 256, label="filtered p")
    axes[0].axhline(2, color="grey", linestyle=":")
    axes[0].axhline(-2, color="grey", linestyle=":")
    axes[0].set_ylabel("phase error\n(prescaled cycles)")
    axes[0].legend(loc="upper right")

    # codes
    axes[1].step(time_us, log["fine"], where="post", label="fine code")
    axes[1].plot(time_us, output, label="filter output")
    axes[1].set_ylabel("fine code")
    axes[1].legend(loc="upper right")
    axes[2].step(time_us, log["coarse"], where="post")
    axes[2].set_ylabel("coarse code C")

    # lock flag
    axes[3].step(time_us, log["locked"], where="post")
    axes[3].set_ylabel("locked")
    axes[3].set_xlabel("time (us)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
