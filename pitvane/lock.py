# ------------------------------------------------------------------------------
# lock.py    whole transistor lock at N = 20 from the preset
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

import numpy as np

from pitvane import measure, runs

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

RELEASE   = 150e-9      # PRESET falls; HOLD falls just after the next FB edge
START_ERR = 2e-9        # FB lags REF by this much at the first edge after HOLD falls
SETTLE    = 5e-6        # after HOLD falls: pull-in from the preset band, then the slow zero
MEASURED  = 20          # reference cycles measured after settling


def lock_deck(environ, vdd, band, hold_release, ref_delay, stop, waves):
    period = 1 / runs.REF_HZ
    first = ref_delay + period / 2
    count = int((stop - first) * runs.REF_HZ) + 2
    edges = first + period * np.arange(count)
    return runs.pll_deck(environ, vdd, band, runs.DIVIDE, stop, waves,
                         ref_edges=edges, hold_fall=hold_release, preset_fall=RELEASE)


def start_times(environ, folder, vdd, band):
    """HOLD's release just after an FB edge, and REF's first edge so that it leads the next FB edge by START_ERR.

    The run is deterministic, so FB keeps these edges in the locking run up to HOLD's release.
    """
    waves = folder / "preset.txt"
    deck = runs.pll_deck(environ, vdd, band, runs.DIVIDE, RELEASE + 100e-9, waves.name, preset_fall=RELEASE)
    runs.simulate(deck, folder, "preset", environ)
    t, fb = measure.read_wrdata(waves, runs.WAVES)["fb"]
    after = measure.edges_between(measure.crossings(t, fb, vdd / 2), RELEASE + 1e-9, np.inf)
    if after.size < 2:
        raise runs.LoopError("FB has fewer than two edges after the preset")
    return after[0] + 1e-9, after[1] - START_ERR - runs.DRIVER_DELAY - 0.5 / runs.REF_HZ


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    began = time.monotonic()

    band, bands = runs.pick_band(environ, folder, vdd)
    hold_release, ref_delay = start_times(environ, folder, vdd, band)
    stop = RELEASE + SETTLE + (MEASURED + 1) / runs.REF_HZ
    waves = folder / "loop.txt"
    runs.simulate(lock_deck(environ, vdd, band, hold_release, ref_delay, stop, waves.name), folder, "loop", environ)
    data = measure.read_wrdata(waves, runs.WAVES)

    t, ref = data["ref"]
    ref_edges = measure.edges_between(measure.crossings(t, ref, vdd / 2), hold_release, np.inf)
    window = ref_edges[ref_edges > stop - (MEASURED + 0.5) / runs.REF_HZ][:MEASURED]
    found = runs.window_figures(data, vdd, window)

    notes = [f"band {k}: {f / 1e6:.1f} MHz at mid-window" for k, f in bands.items()]
    notes += [f"preset band {band}", f"run time {(time.monotonic() - began) / 60:.1f} minutes"]
    (folder / "lock_notes.txt").write_text("\n".join(notes) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (runs.LoopError, measure.MeasureError, KeyError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
