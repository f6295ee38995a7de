# ------------------------------------------------------------------------------
# tuning.py    tuning curves of the four bands
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from pitvane import loop, measure

CONTROLS = (0.30, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80)
STEP     = 20e-12       # 50 steps a cycle at 1 GHz


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    rows = ["band,vctrl_v,frequency_mhz"]
    for band in range(4):
        for control in CONTROLS:
            try:
                found = loop.band_frequency(environ, folder, vdd, band, control, f"tune{band}", STEP)
            except measure.MeasureError:
                found = float("nan")    # no oscillation at this end of the band
            rows.append(f"{band},{control:g},{found / 1e6:.2f}")
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")
    print(f"points = {len(rows) - 1}")


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopError, KeyError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
