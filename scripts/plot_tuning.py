# ------------------------------------------------------------------------------
# plot_tuning.py    tuning curves from a tuning bench run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run, out):
    found = sorted(Path(run).rglob("tuning.csv"))
    if not found:
        sys.exit(f"plot_tuning: no tuning.csv under {run}")
    table = np.genfromtxt(found[0], delimiter=",", names=True)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for band in range(4):
        rows = table[table["band"] == band]
        axis.plot(rows["vctrl_v"], rows["frequency_mhz"], "-", lw=1.5, label=f"band {band}")
    axis.axvspan(0.35, 0.70, color="0.9", zorder=0, label="control window")
    axis.axvline(0.525, color="0.5", lw=0.6, ls=":")
    for target in (500, 1000):
        axis.axhline(target, color="0.5", lw=0.6, ls="--")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("CLK frequency (MHz)")
    axis.set_title("Tuning curves, typical corner (extracted oscillator)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
