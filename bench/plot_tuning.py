# ----------------------------------------------------------------------------
# plot_tuning.py  Writes doc/tuning.png from the ring bench tuning tables
# ----------------------------------------------------------------------------

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(png_path, tables):
    figure, axis = plt.subplots(figsize=(7, 4))
    for table in tables:
        label, path = table.split("=", 1)
        data = np.loadtxt(path, skiprows=1)
        line, = axis.plot(data[:, 0], data[:, 1], label=f"{label}, fine 0")
        axis.plot(data[:, 0], data[:, 2], color=line.get_color(), linestyle=":",
                  label=f"{label}, fine 31")
    axis.axhspan(1.5, 3.0, color="grey", alpha=0.15, label="1.5 to 3.0 GHz")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_yscale("log")
    axis.legend(fontsize=8)
    axis.set_title("Ring tuning, schematic, ring bench")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
