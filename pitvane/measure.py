# ------------------------------------------------------------------------------
# measure.py    edge times, phase error, ratio, spur and settling
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair a vector, as {name: (t, v)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, interpolated linearly between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs at least two samples of time and value")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in a waveform")
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def edges_between(edges, start, stop):
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges <= stop)]


def frequency(edges):
    """Mean frequency of an edge train from its first to its last edge."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two edges or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Phase error and ratio
# ------------------------------------------------------------------------------

def phase_errors(ref, fb):
    """FB edge less the REF edge nearest to it, for each REF edge that has an FB edge within half a period.

    Positive when FB lags REF.
    """
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("phase error needs two reference edges and one divided edge or more")
    half = np.median(np.diff(ref)) / 2
    found = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) < half:
            found.append(nearest - edge)
    if len(found) < ref.size:
        raise MeasureError(f"{ref.size - len(found)} of {ref.size} reference edges have no divided edge within half a period")
    return np.array(found)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def cycle_ratio(clk, ref):
    """Output cycles per reference cycle between the first and last reference edge, by interpolated edge count."""
    clk, ref = np.asarray(clk, float), np.asarray(ref, float)
    if ref.size < 2:
        raise MeasureError("a ratio needs two reference edges or more")
    inside = edges_between(clk, ref[0], ref[-1])
    if inside.size < 2:
        raise MeasureError("no output edges between the reference edges")
    period = np.median(np.diff(inside))
    # Whole cycles between the first and last output edge, plus the fractions at each end.
    count = inside.size - 1 + (inside[0] - ref[0]) / period + (ref[-1] - inside[-1]) / period
    return count / (ref.size - 1)


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def spur_dbc(clk, tone):
    """Sideband of the output at +-tone, in dBc, from the timing error of its rising edges.

    The time error x(t) of each edge against a straight-line fit carries the phase modulation. A tone of
    amplitude A seconds gives beta = 2*pi*f0*A radians and sidebands of 20*log10(beta/2).
    """
    clk = np.asarray(clk, float)
    if clk.size < 8:
        raise MeasureError("a spur needs eight output edges or more")
    span = clk[-1] - clk[0]
    if span * tone < 2:
        raise MeasureError("a spur needs two tone periods or more of output edges")
    index = np.arange(clk.size)
    slope, offset = np.polyfit(index, clk, 1)
    error = clk - (slope * index + offset)

    # Whole tone periods only, so the single bin sees no leakage
    keep = clk <= clk[0] + math.floor(span * tone) / tone
    times, error = clk[keep], error[keep]
    weights = np.exp(-2j * np.pi * tone * times)
    amplitude = 2 * abs(np.sum(error * weights)) / times.size
    beta = 2 * np.pi * amplitude / slope
    return 20 * math.log10(max(beta / 2, 1e-15))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def mean_power(t, current, volts, start, stop):
    """Mean power drawn from a supply over a window; current is the ngspice source current (negative when it delivers)."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2 or not np.all(np.isfinite(current[keep])):
        raise MeasureError("no supply current in the window")
    energy = np.trapezoid(-current[keep], t[keep]) * volts
    return energy / (t[keep][-1] - t[keep][0])


# ------------------------------------------------------------------------------
# Supply sweeps
# ------------------------------------------------------------------------------

def sweep_split(up, down, low, high, agree):
    """Two DC sweeps of one node against the supply, (supply, value) each, one run up and one down.

    Returns the largest difference between them over low to high, and the lowest supply of the up
    sweep above which they stay within agree of each other.
    """
    (s_up, v_up), (s_down, v_down) = [(np.asarray(s, float), np.asarray(v, float)) for s, v in (up, down)]
    for supply, value in ((s_up, v_up), (s_down, v_down)):
        if supply.shape != value.shape or supply.size < 3:
            raise MeasureError("a sweep needs three points or more, one value a supply")
        if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(value))):
            raise MeasureError("a sweep holds a value that is not a number")
    if np.any(np.diff(s_up) <= 0) or np.any(np.diff(s_down) >= 0):
        raise MeasureError("the first sweep must run up and the second down")
    if max(s_up[0], s_down[-1]) > low or min(s_up[-1], s_down[0]) < high or not low < high:
        raise MeasureError(f"the sweeps do not cover {low:g} to {high:g} V")

    inside = (s_up >= s_down[-1]) & (s_up <= s_down[0])
    supply, difference = s_up[inside], np.abs(v_up[inside] - np.interp(s_up[inside], s_down[::-1], v_down[::-1]))
    window = (supply >= low - 1e-9) & (supply <= high + 1e-9)
    apart = np.nonzero(difference > agree)[0]
    lowest = supply[0] if apart.size == 0 else (supply[apart[-1] + 1] if apart[-1] + 1 < supply.size else np.inf)
    return float(difference[window].max()), float(lowest)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def _floats(*records):
    try:
        return [np.atleast_1d(np.asarray(record, float)) for record in records]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a record is not a list of numbers: {error}") from None


def nearest_errors(ref, fb):
    """FB edge nearest each REF edge, less the REF edge; positive when FB lags.

    Unlike phase_errors, a REF edge with no FB edge within half a period keeps
    its nearest one, as during a cycle slip, so a run from its start can be read.
    """
    ref, fb = _floats(ref, fb)
    if ref.size < 1 or fb.size < 1:
        raise MeasureError("nearest edges need a reference edge and a divided edge or more")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasureError("an edge time is not a number")
    fb = np.sort(fb)
    index = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before, after = fb[index - 1], fb[np.minimum(index, fb.size - 1)]
    return np.where(np.abs(before - ref) <= np.abs(after - ref), before, after) - ref


def last_outside(times, errors, limit):
    """Time of the last error of magnitude above limit; nan when none lies above it."""
    times, errors = _floats(times, errors)
    if times.size == 0 or times.shape != errors.shape:
        raise MeasureError("last_outside needs one error a time, and one or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a time or error is not a number")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return float(times[outside[-1]]) if outside.size else math.nan


def _decay_residual(t, values, tau):
    basis = np.column_stack([np.ones(t.size), np.exp(-t / tau)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.sum((basis @ solution - values) ** 2))


def decay_time(times, errors, start=1e-9, least=5):
    """Time constant of the errors' decay, fitted over their tail, which stays below start in magnitude.

    The tail begins after the last error at or above start, so a swing through zero during the
    slips does not start it. The errors settle to a static value, not to zero, so the fit is
    C + A exp(-t / tau). At a given tau that is linear in C and A, so only tau is searched, on a
    log grid and then by golden section. A record whose magnitude does not fall over the tail, or
    that a time constant longer than the tail would fit, has no decay to measure and fails.
    """
    times, errors = _floats(times, errors)
    if times.size == 0 or times.shape != errors.shape:
        raise MeasureError("a decay needs one error a time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a time or error of the decay is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the times of a decay must rise")
    above = np.nonzero(np.abs(errors) >= start)[0]
    first = above[-1] + 1 if above.size else 0
    if first >= errors.size:
        raise MeasureError(f"the last error is not below {start:g}")
    t, values = times[first:] - times[first], errors[first:]
    if t.size < least:
        raise MeasureError(f"only {t.size} points in the tail, {least} needed")
    quarter = max(t.size // 4, 1)
    if not np.mean(np.abs(values[-quarter:])) < 0.5 * np.mean(np.abs(values[:quarter])):
        raise MeasureError("the errors do not fall over the tail")

    span = t[-1]
    grid = np.geomspace(np.min(np.diff(t)) / 4, 10 * span, 200)
    costs = [_decay_residual(t, values, tau) for tau in grid]
    best = int(np.argmin(costs))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _decay_residual(t, values, math.exp(left)) < _decay_residual(t, values, math.exp(right)):
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    if tau > span:
        raise MeasureError(f"a time constant of {tau:.3g} s, longer than the tail of {span:.3g} s, fits the errors")
    return tau
