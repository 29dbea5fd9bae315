# ----------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from the logic's per-cycle log
# ----------------------------------------------------------------------------

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from loop import read_log


def main(log_path, png_path, title):
    log = read_log(log_path)
    time_us = log["time_ps"] * 1e-6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))

    axes[0].plot(time_us, log["p"] / 256, label="p")
    axes[0].plot(time_us, log["pf"] / 256, label="filtered p")
    axes[0].axhline(2, color="grey", linestyle=":")
    axes[0].axhline(-2, color="grey", linestyle=":")
    axes[0].set_ylabel("phase error\n(prescaled cycles)")
    axes[0].legend(loc="upper right")

    axes[1].step(time_us, log["fine"], where="post", label="fine code")
    axes[1].plot(time_us, log["u"] / 32, label="filter output")
    axes[1].set_ylabel("fine code")
    axes[1].legend(loc="upper right")

    axes[2].step(time_us, log["locked"], where="post")
    axes[2].set_ylabel("locked")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
