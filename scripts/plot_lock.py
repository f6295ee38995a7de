# ------------------------------------------------------------------------------
# plot_lock.py    lock transient of a loop bench run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pitvane import measure, runs


def main(run, out):
    found = sorted(Path(run).rglob("loop.txt"))
    if not found:
        sys.exit(f"plot_lock: no loop.txt under {run}")
    data = measure.read_wrdata(found[0], runs.WAVES)
    vdd = max(data["ref"][1])
    ref = measure.crossings(*data["ref"], vdd / 2)
    ref = ref[ref > 1e-9]
    fb = measure.crossings(*data["fb"], vdd / 2)

    # Nearest FB edge to each REF edge; while cycles slip it wraps at half a period
    errors = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    t, vctrl = data["vctrl"]
    top.plot(t * 1e6, vctrl, lw=0.8)
    top.set_ylabel("VCTRL (V)")
    bottom.plot(ref * 1e6, errors * 1e9, ".", ms=3)
    bottom.set_ylabel("FB - REF (ns)")
    bottom.set_xlabel("time (us)")
    top.set_title("Transistor loop at N = 20, typical corner (extracted oscillator)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
