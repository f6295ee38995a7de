# ------------------------------------------------------------------------------
# loop.py    transistor loop at N = 20, locked from the preset
# ------------------------------------------------------------------------------

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from pitvane import measure, model, model_fit, settle
from pitvane.runs import DIVIDE, REF_HZ, TARGET_HZ, WAVES, LoopError, pll_deck, simulate, window_figures

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

SETTLE      = 20e-9     # ring and divider start with HOLD high
TRIM_SPAN   = 50e-9     # whole FB periods counted over this span after SETTLE
TRIM_LIMIT  = 5e-4      # FB within 0.05 % of the reference
TRIM_RUNS   = 6
LOCKED      = 10        # reference cycles in lock before the step
STEP        = 1e-9      # reference phase step, REF later
AFTER       = 26        # reference cycles after the step
TAIL        = 2e-9      # run past the last REF edge, for the FB edge beside it
START_LIMIT = 1e-3      # VCTRL at the first time point against its set value


# ------------------------------------------------------------------------------
# Transistor run, started in lock
# ------------------------------------------------------------------------------

def driver_delay(waves, vdd):
    """Mean delay from REF's source to REF at the PFD, at half swing, over every source edge."""
    t, source = measure.read_wrdata(Path(str(waves) + ".src"), ["source"])["source"]
    sent = measure.crossings(t, source, vdd / 2)
    arrived = measure.crossings(*measure.read_wrdata(waves, WAVES)["ref"], vdd / 2)
    if sent.size == 0 or arrived.size == 0:
        raise LoopError("REF did not reach the detector")

    # The first arrival after each source edge; the drivers start from uic
    # and may cross once before any source edge.
    index = np.searchsorted(arrived, sent)
    if np.any(index >= arrived.size):
        raise LoopError("a REF edge did not reach the detector")
    delays = arrived[index] - sent
    if np.any(delays > 1e-9):
        raise LoopError(f"REF reached the detector {delays.max() * 1e9:.2f} ns after its source")
    return float(np.mean(delays))


def ring_frequency(fb, clk, start, stop):
    """Mean CLK frequency over the whole FB periods between start and stop.

    The span runs from the CLK edge before the first FB edge to the one before the last. FB's own
    edges wander some 10 ps against CLK at a 40 ps step, which is 500 ppm on one FB period, so they
    only mark the periods.
    """
    fb, clk = measure.edges_between(fb, start, stop), np.asarray(clk, float)
    if fb.size < 2:
        raise LoopError(f"only {fb.size} FB edges between {start * 1e9:g} and {stop * 1e9:g} ns")
    ends = np.searchsorted(clk, fb[[0, -1]]) - 1
    if ends[0] < 0:
        raise LoopError("no CLK edge before the first FB edge")
    cycles = ends[1] - ends[0]
    if abs(cycles - DIVIDE * (fb.size - 1)) > 1:
        raise LoopError(f"{cycles} CLK cycles in {fb.size - 1} FB periods")
    return cycles / (clk[ends[1]] - clk[ends[0]])


def solve(make_deck, folder, name, environ, solvers, control):
    """Run a loop deck on the first of solvers and return its waves; drop that solver for good if it fails.

    A run also fails when VCTRL starts more than START_LIMIT from control, which KLU's transient
    ramp did at fast. Every run after a failure keeps to the next solver, so the transistor run
    always solves the operating point of its last trim run on the same solver. The failed run's
    log is kept.
    """
    while True:
        try:
            simulate(make_deck(solvers[0]), folder, name, environ)
            data = measure.read_wrdata(folder / f"{name}.txt", WAVES)
            start = data["vctrl"][1][0]
            if abs(start - control) > START_LIMIT:
                raise LoopError(f"{name} started with VCTRL at {start:.4f} V, not {control:.4f} V")
            return data
        except LoopError:
            if len(solvers) == 1:
                raise
            log = folder / f"{name}.log"
            if log.exists():
                log.rename(folder / f"{name}_{solvers[0]}.log")
            solvers.pop(0)


def trim_run(environ, folder, vdd, band, control, index, solvers):
    """FB and CLK with HOLD high and VCTRL held by C1, REF idling so its driver delay is known."""
    name = f"trim{index}"
    waves = folder / f"{name}.txt"
    stop = SETTLE + TRIM_SPAN
    idle = 20e-9 + np.arange(int((stop - 20e-9) * REF_HZ)) / REF_HZ
    data = solve(lambda solver: pll_deck(environ, vdd, band, DIVIDE, stop, waves.name, control=control,
                                         ref_edges=idle, solver=solver),
                 folder, name, environ, solvers, control)
    # Whole FB periods, because the divider's load pulls the ring within each one
    fb = measure.crossings(*data["fb"], vdd / 2)
    found = ring_frequency(fb, measure.crossings(*data["clk"], vdd / 2), SETTLE, stop)
    return found, fb, driver_delay(waves, vdd)


def trim(environ, folder, vdd, band, guess, slope, solvers):
    """VCTRL for FB within TRIM_LIMIT of the reference, by Newton's step on log frequency, then secants.

    slope is the fit's d ln(f) / dVCTRL at guess (negative, as frequency falls while VCTRL rises).
    Returns the control voltage, the FB edges and driver delay of its run, the last error and the
    number of runs.
    """
    if not slope < 0:
        raise LoopError(f"a tuning slope of {slope:g} /V cannot guide the trim")
    tried = []
    control = guess
    for index in range(TRIM_RUNS):
        found, fb, delay = trim_run(environ, folder, vdd, band, control, index, solvers)
        error = found / TARGET_HZ - 1
        tried.append((control, math.log(found)))
        if abs(error) < TRIM_LIMIT:
            return control, fb, delay, error, index + 1
        if len(tried) == 1:
            control += (math.log(TARGET_HZ) - math.log(found)) / slope
        else:
            (v0, f0), (v1, f1) = tried[-2], tried[-1]
            if f1 == f0:
                raise LoopError(f"the trim saw one frequency at {v0:g} and {v1:g} V")
            control = v1 + (math.log(TARGET_HZ) - f1) * (v1 - v0) / (f1 - f0)
        control = min(max(control, 0.2), vdd - 0.3)
    raise LoopError(f"the trim left FB {error * 100:.3f} % off after {TRIM_RUNS} runs")


def reference_edges(first):
    """REF's rising edges at the PFD: LOCKED + 1 in lock, then the step, then AFTER more."""
    count = np.arange(LOCKED + 1 + AFTER)
    return first + count / REF_HZ + STEP * (count > LOCKED)


def transistor_run(environ, folder, vdd, band, control, fb, delay, solvers):
    """REF starts on an FB edge after SETTLE, HOLD falls 5 ns before it."""
    first = fb[fb > SETTLE][0]
    edges = reference_edges(first)
    stop = edges[-1] + TAIL
    data = solve(lambda solver: pll_deck(environ, vdd, band, DIVIDE, stop, "transistor.txt", control=control,
                                         ref_edges=edges - delay, hold_fall=first - 5e-9, solver=solver),
                 folder, "transistor", environ, solvers, control)
    return data, first


def step_errors(data, vdd, first):
    """REF edges of the run and FB less REF at each, positive when FB lags."""
    ref = measure.edges_between(measure.crossings(*data["ref"], vdd / 2), first - 1e-9, np.inf)
    if ref.size < LOCKED + 1 + AFTER:
        raise LoopError(f"only {ref.size} reference edges in the transistor run")
    ref = ref[:LOCKED + 1 + AFTER]
    return ref, measure.phase_errors(ref, measure.crossings(*data["fb"], vdd / 2))


def correction_sign(data, ref):
    """1 when VCTRL rises over the first reference cycle after the step, as a late REF demands."""
    t, vctrl = data["vctrl"]
    before = np.interp(ref[LOCKED + 1] - 1e-9, t, vctrl)
    after = np.interp(ref[LOCKED + 2] - 1e-9, t, vctrl)
    return 1 if after > before else 0


def step_disagreement(transistor, fitted):
    """Largest difference of two step responses, as % of the step.

    Each holds the phase error at the stepped reference edge and after it, already taken from its
    own error before the step. The shorter run sets how many edges are compared.
    """
    transistor, fitted = np.asarray(transistor, float), np.asarray(fitted, float)
    count = min(transistor.size, fitted.size)
    if count < AFTER - 5:
        raise LoopError(f"only {count} reference edges after the step to compare")
    if not (np.all(np.isfinite(transistor[:count])) and np.all(np.isfinite(fitted[:count]))):
        raise LoopError("a step response holds a value that is not a number")
    return float(np.max(np.abs(transistor[:count] - fitted[:count])) / STEP * 100)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    began = time.monotonic()
    notes = []

    # Fit at this corner; the band is the one the table gives N = 20, and the supply is held
    found = model.fit(environ, folder, only=DIVIDE, supply=False)
    band = int(model_fit.nearest_band(found, DIVIDE)[0])
    notes.append(f"fit {(time.monotonic() - began) / 60:.1f} minutes, band {band}")

    # Settling run from the preset
    figures = settle.settling_run(environ, folder, found)
    notes.append(f"settling run done at {(time.monotonic() - began) / 60:.1f} minutes")

    # Transistor run, started in lock, and the model's run of the same step
    guess = model_fit.lock_point(found, band, TARGET_HZ)
    slope = model_fit.gain(found, band, guess) / TARGET_HZ
    # KLU steps these decks about 7 % sooner than Sparse 1.3, but found no
    # operating point for a trim run at fast, where Sparse 1.3 did
    solvers = ["klu", "sparse"]
    control, fb, delay, error, runs = trim(environ, folder, vdd, band, guess, slope, solvers)
    data, first = transistor_run(environ, folder, vdd, band, control, fb, delay, solvers)
    ref, errors = step_errors(data, vdd, first)
    figures.update(window_figures(data, vdd, ref[:LOCKED + 1]))
    figures["trim_error_ppm"] = error * 1e6
    figures["correction_sign"] = correction_sign(data, ref)

    _, fitted = model.step_response(found, folder, band, DIVIDE, STEP)
    figures["model_error_pct"] = step_disagreement(errors[LOCKED + 1:] - errors[LOCKED], fitted)

    notes += [f"VCTRL {control:.4f} V after {runs} trim runs, REF driver {delay * 1e12:.1f} ps",
              f"transistor run on {solvers[0]}",
              "transistor FB less REF (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors),
              "model FB less REF after the step (ps): " + " ".join(f"{e * 1e12:.1f}" for e in fitted),
              f"run time {(time.monotonic() - began) / 60:.1f} minutes"]
    (folder / "loop_notes.txt").write_text("\n".join(notes) + "\n")
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    # The bench's modules raise their own errors, all of these kinds
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
