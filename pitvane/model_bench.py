# ------------------------------------------------------------------------------
# model_bench.py    Model bench: fit, loop rows and noise budget
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

from pitvane import measure, model, model_fit, noise, noise_measure, runs
from pitvane.model_fit import FitError

# The random-jitter rows hold at the typical corner alone
NOISE_CORNER = "tt"

# signoff prints a bench's output only when it ends, so make behavioural
# follows this file instead
PROGRESS = "progress.log"


class Progress:
    """One line as each run starts and ends, with its time, appended to the run folder's PROGRESS."""

    def __init__(self, folder):
        self.path = Path(folder) / PROGRESS
        self.path.write_text("")

    def line(self, text):
        with open(self.path, "a") as out:
            out.write(f"{time.strftime('%H:%M:%S')}  {text}\n")

    def run(self, name, work):
        self.line(f"{name}: started")
        began = time.monotonic()
        try:
            result = work()
        except Exception as error:
            self.line(f"{name}: failed after {time.monotonic() - began:.0f} s ({type(error).__name__})")
            raise
        self.line(f"{name}: done in {time.monotonic() - began:.0f} s")
        return result


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    began = time.monotonic()
    notes, failed = [], []
    progress = Progress(folder)

    found = progress.run("fit", lambda: model.fit(environ, folder))
    notes.append(f"fit {time.monotonic() - began:.0f} s; bands at mid-window "
                 + ", ".join(f"{f / 1e6:.1f}" for f in model_fit.mid_frequencies(found)) + " MHz, at the preset "
                 + ", ".join(f"{f / 1e6:.1f}" for f in model_fit.mid_frequencies(found, model_fit.search_point(found)))
                 + f" MHz ({model_fit.search_point(found):.3f} V)")
    figures = {"x": found["x"], "y": found["y"]}
    band = model_fit.nearest_band(found, 20)[0]

    # Each group is run even when one before it fails, and the command then fails
    groups = [
        ("linear loop", lambda: model.linear_rows(found, folder)),
        ("supply", lambda: {"supply_jitter_ps": model.supply_jitter(found, folder, band) * 1e12}),
        ("hops", lambda: model.hops(found, folder, notes)),
        ("monitor", lambda: model.monitor_rows(found, folder, notes)),
    ]
    if environ.get("SIGNOFF_CORNER") == NOISE_CORNER:
        groups.append(("noise", lambda: noise.budget(environ, folder, found)))
    for name, group in groups:
        try:
            figures.update(progress.run(name, group))
        except (model.ModelError, FitError, measure.MeasureError, noise.NoiseBudgetError, noise_measure.NoiseError) as error:
            failed.append(f"{name}: {error}")
        notes.append(f"{name} done at {time.monotonic() - began:.0f} s")

    # A start that never locks is a result, not a failed run: start_locked reads
    # 0 and start_us is left unprinted
    try:
        found_start, missed = progress.run("start", lambda: model.start_rows(found, folder))
        figures.update(found_start)
        if missed:
            notes.append(f"start: {missed}")
            print(f"model: {missed}", file=sys.stderr)
    except (model.ModelError, measure.MeasureError) as error:
        failed.append(f"start: {error}")

    notes += failed
    (folder / "model_notes.txt").write_text("\n".join(notes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    if failed:
        raise model.ModelError("; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, FitError, measure.MeasureError, runs.LoopError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
