# ------------------------------------------------------------------------------
# restart_measure.py    divider restart, counts and release from the bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from pitvane import measure
from pitvane.measure import MeasureError

NAMES   = ["ref", "drst", "clk", "fb", "p0", "p1", "p2", "ext"]
CLOCKS  = {"500": 500e6, "750": 750e6, "1000": 1000e6, "1050": 1050e6}
RATIOS  = range(10, 21)

# A restart with no FB rise before the next one reads this many periods late
MISSING = 99

# The REF edges of a run must fall in every eighth of a CLK period
PHASE_BINS = 8

# The bounded count ends a restart about 32 CLK cycles after DRST rises,
# and the synchroniser and latches add about two
BOUNDED = (28, 38)

# FB may rise as DRST sets the cells, within this time of DRST's rise
SETTING = 3e-9

# FB follows the CLK edge that raises it by well under this time
LATEST = 3e-9


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def ratio(bits, ext):
    """N from the program bits P0..P2 (P3 tied low), as the divider's table gives it."""
    value = bits[0] + 2 * bits[1] + 4 * bits[2]
    return 8 + value if ext else 16 + value


def level_at(wave, time, vdd):
    t, v = wave
    return bool(np.interp(time, t, v) > vdd / 2)


def ratio_at(data, time, vdd):
    bits = [level_at(data[name], time, vdd) for name in ("p0", "p1", "p2")]
    return ratio(bits, level_at(data["ext"], time, vdd))


def releases(data, vdd):
    """REF rises that end a restart: those with the DRST pin high."""
    rises = measure.crossings(*data["ref"], vdd / 2)
    return np.array([edge for edge in rises if level_at(data["drst"], edge, vdd)])


def burst_period(clk, start, stop):
    """Median CLK period of the edges between start and stop."""
    inside = measure.edges_between(clk, start, stop)
    if inside.size < 3:
        raise MeasureError(f"fewer than three CLK edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.median(np.diff(inside)))


# ------------------------------------------------------------------------------
# Restarts
# ------------------------------------------------------------------------------

def restarts(data, vdd, hold=10e-9):
    """One record a restart: N, REF edge, CLK period, phase of the edge, deviation of the first FB rise
    from N periods after it (periods, positive late) and every later FB period in CLK periods.

    CLK runs in one burst a restart, which starts within the hold before the REF edge.
    """
    edges = releases(data, vdd)
    if edges.size == 0:
        raise MeasureError("no REF edge with DRST high")
    clk = measure.crossings(*data["clk"], vdd / 2)
    fb = measure.crossings(*data["fb"], vdd / 2)
    stops = np.append(edges[1:] - hold, np.inf)
    found = []
    for edge, stop in zip(edges, stops):
        period = burst_period(clk, edge - hold, stop)
        burst = measure.edges_between(clk, edge - hold, stop)
        before = burst[burst < edge]
        if before.size == 0:
            raise MeasureError(f"no CLK edge before the REF edge at {edge * 1e9:.3f} ns")
        n = ratio_at(data, edge, vdd)
        rises = measure.edges_between(fb, edge, min(stop, burst[-1] + LATEST))
        deviation = (rises[0] - edge) / period - n if rises.size else MISSING
        found.append({"ratio": n, "edge": float(edge), "period": period,
                      "phase": float((edge - before[-1]) / period),
                      "deviation": float(deviation), "counts": list(np.diff(rises) / period)})
    return found


def phases_covered(records, bins=PHASE_BINS):
    """How many of the equal parts of one CLK period hold a REF edge."""
    return len({min(int(record["phase"] * bins), bins - 1) for record in records})


def restart_figures(records, frequency, tolerance=0.01):
    """Worst early and late deviation of a run at one clock, and whether it holds one period at
    every N from 10 to 20 and across the period."""
    if not records:
        raise MeasureError("no restart to judge")
    for record in records:
        if abs(record["period"] * frequency - 1) > tolerance:
            raise MeasureError(f"CLK ran at {1e-6 / record['period']:.1f} MHz, not {frequency / 1e6:.0f}")
    deviations = np.array([record["deviation"] for record in records])
    covered = {record["ratio"] for record in records} >= set(RATIOS) and phases_covered(records) == PHASE_BINS
    return {"min": float(deviations.min()), "max": float(deviations.max()),
            "ok": bool(covered and np.all(np.abs(deviations) <= 1))}


def counts_hold(records, after=1):
    """Every FB period after the first rise is N CLK periods, with at least after of them a restart,
    at every N from 10 to 20 and across the period."""
    if not records:
        raise MeasureError("no restart to judge")
    covered = {record["ratio"] for record in records} >= set(RATIOS) and phases_covered(records) == PHASE_BINS
    for record in records:
        counts = record["counts"]
        if record["deviation"] == MISSING or len(counts) < after:
            return False
        if any(abs(count - record["ratio"]) > 0.5 for count in counts):
            return False
    return covered


# ------------------------------------------------------------------------------
# Release from the held state
# ------------------------------------------------------------------------------

def bounded_release(data, vdd, after=1):
    """CLK periods from the DRST pin's rise to the first FB rise after the restart, less N, with REF
    stopped, and whether they fall within BOUNDED and after FB periods of N follow."""
    if measure.crossings(*data["ref"], vdd / 2).size:
        raise MeasureError("REF rose in the bounded case")
    rises = measure.crossings(*data["drst"], vdd / 2)
    if rises.size != 1:
        raise MeasureError(f"DRST rose {rises.size} times in the bounded case, expected once")
    clk = measure.crossings(*data["clk"], vdd / 2)
    period = burst_period(clk, rises[0], np.inf)
    n = ratio_at(data, rises[0], vdd)
    fb = measure.edges_between(measure.crossings(*data["fb"], vdd / 2), rises[0] + SETTING, np.inf)
    if fb.size == 0:
        return float(MISSING), False
    cycles = float((fb[0] - rises[0]) / period - n)
    counts = np.diff(fb) / period
    held = bool(BOUNDED[0] <= cycles <= BOUNDED[1] and counts.size >= after
                and np.all(np.abs(counts - n) <= 0.5))
    return cycles, held


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def by_clock(records, tolerance=0.01):
    """Restarts grouped by their clock: each of CLOCKS, and the rest as the clamped top, which must
    share one clock above all of them."""
    groups = {name: [] for name in CLOCKS}
    top = []
    for record in records:
        name = next((name for name, frequency in CLOCKS.items()
                     if abs(record["period"] * frequency - 1) <= tolerance), None)
        (groups[name] if name else top).append(record)
    if not top:
        raise MeasureError("no restart at the clamped top")
    periods = np.array([record["period"] for record in top])
    if np.ptp(periods) > tolerance * periods.min() or 1 / periods.max() < 1.2 * max(CLOCKS.values()):
        raise MeasureError("the restarts off the listed clocks do not share one clock above them")
    return groups, top


def figures(folder, vdd):
    """Every figure of the bench from its waveform files, as (name, value) pairs in print order."""
    records = restarts(measure.read_wrdata(folder / "restart", NAMES), vdd)
    groups, top = by_clock(records)
    found = []
    everyone = True
    worst = 0.0
    for name, frequency in CLOCKS.items():
        run = restart_figures(groups[name], frequency)
        found += [(f"restart_{name}_min", run["min"]), (f"restart_{name}_max", run["max"])]
        everyone &= run["ok"]
        worst = max(worst, abs(run["min"]), abs(run["max"]))
    found += [("restart_error_max", worst), ("restart_ok", int(everyone))]

    deviations = [record["deviation"] for record in top]
    found += [("restart_top_mhz", 1e-6 / np.median([record["period"] for record in top])),
              ("restart_top_min", min(deviations)), ("restart_top_max", max(deviations)),
              ("restart_count_ok", int(counts_hold(top)))]

    # The first restart is a single DRST pulse from the held state.
    first = records[0]
    pulse = first["deviation"] != MISSING and abs(first["deviation"]) <= 1
    cycles, bounded = bounded_release(measure.read_wrdata(folder / "bounded", NAMES), vdd)
    found += [("release_pulse_ok", int(pulse)), ("release_cycles", cycles), ("release_bounded_ok", int(bounded)),
              ("restart_release_ok", int(pulse and bounded))]
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder, vdd):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(1)
