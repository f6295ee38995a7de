# ------------------------------------------------------------------------------
# model_measure.py    loop figures from the model's curves and phases
# ------------------------------------------------------------------------------

import numpy as np

from pitvane.measure import MeasureError


class NotSettled(MeasureError):
    pass


def _curve(frequency, closed):
    frequency = np.asarray(frequency, float)
    closed = np.asarray(closed, complex)
    if frequency.ndim != 1 or frequency.shape != closed.shape or frequency.size < 3:
        raise MeasureError("a transfer curve needs three points or more, one value a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(closed))):
        raise MeasureError("a transfer curve holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a transfer curve must rise")
    return frequency, closed


def _falls_through(frequency, level_db, target_db):
    """First frequency, interpolated on a log axis, at which level_db falls through target_db."""
    below = np.nonzero((level_db[:-1] >= target_db) & (level_db[1:] < target_db))[0]
    if below.size == 0:
        raise MeasureError(f"the curve never falls through {target_db:g} dB")
    k = below[0]
    share = (level_db[k] - target_db) / (level_db[k] - level_db[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def peaking_db(closed):
    """Largest gain of the closed loop above its low-frequency gain of one, in dB."""
    closed = np.asarray(closed, complex)
    if closed.size < 3 or not np.all(np.isfinite(closed)):
        raise MeasureError("peaking needs a finite transfer curve")
    return float(np.max(20 * np.log10(np.abs(closed))))


def bandwidth(frequency, closed):
    """The -3 dB frequency of the closed loop, past its peak."""
    frequency, closed = _curve(frequency, closed)
    level = 20 * np.log10(np.abs(closed))
    if abs(level[0]) > 0.1:
        raise MeasureError(f"the closed loop starts at {level[0]:.2f} dB, not at unity gain")
    return _falls_through(frequency, level, -10 * np.log10(2))


def crossover(frequency, closed):
    """Unity-gain frequency of the open loop L = H / (1 - H), from the closed loop H."""
    frequency, closed = _curve(frequency, closed)
    opened = closed / (1 - closed)
    return _falls_through(frequency, 20 * np.log10(np.abs(opened)), 0.0)


# ------------------------------------------------------------------------------
# Frequency over reference cycles
# ------------------------------------------------------------------------------

def cycle_frequencies(t, phase, fnom, edges):
    """Mean frequency over each reference cycle from the oscillator's excess phase (cycles less fnom*t).

    Returns the end of each cycle and its frequency.
    """
    t, phase, edges = np.asarray(t, float), np.asarray(phase, float), np.asarray(edges, float)
    if t.shape != phase.shape or t.size < 2 or edges.size < 2:
        raise MeasureError("cycle frequencies need a phase waveform and two reference edges or more")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(edges))):
        raise MeasureError("a phase or an edge is not a number")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("a reference edge lies outside the phase waveform")
    at = np.interp(edges, t, phase)
    return edges[1:], fnom + np.diff(at) / np.diff(edges)


def settling_time(ends, frequency, enabled, target, start, tolerance):
    """Time from start to the end of the last cycle outside target * (1 +- tolerance), or enabled false.

    A cycle whose clock is gated off counts as unsettled. The run must end settled for three cycles or more.
    """
    ends, frequency, enabled = np.asarray(ends, float), np.asarray(frequency, float), np.asarray(enabled, bool)
    if not ends.shape == frequency.shape == enabled.shape:
        raise MeasureError("settling needs one frequency and one enable for each cycle")
    after = ends > start
    if np.count_nonzero(after) < 4:
        raise MeasureError("fewer than four cycles after the start of a hop")
    if not np.all(np.isfinite(frequency[after])):
        raise MeasureError("a cycle frequency is not a number")
    wrong = after & ((np.abs(frequency / target - 1) > tolerance) | ~enabled)
    if np.count_nonzero(after & ~wrong & (ends > (ends[wrong].max() if wrong.any() else start))) < 3:
        raise NotSettled(f"the frequency has not settled within {tolerance * 1e6:g} ppm of {target / 1e6:g} MHz")
    return float(ends[wrong].max() - start) if wrong.any() else 0.0


def overshoot_pct(ends, frequency, enabled, higher, start, stop):
    """Peak cycle frequency above the higher target between start and stop, in %, while the clock is enabled."""
    ends, frequency, enabled = np.asarray(ends, float), np.asarray(frequency, float), np.asarray(enabled, bool)
    inside = (ends > start) & (ends <= stop) & enabled
    if not np.any(inside):
        raise MeasureError("no enabled cycle inside the hop")
    return float(max(0.0, np.max(frequency[inside]) / higher - 1) * 100)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def edge_times(t, phase, fnom, start, stop):
    """Output edges where fnom*t + phase passes whole cycles between start and stop, as (cycle numbers, times)."""
    t, phase = np.asarray(t, float), np.asarray(phase, float)
    if t.shape != phase.shape or t.size < 2 or not np.all(np.isfinite(phase)):
        raise MeasureError("edge times need a finite phase waveform")
    keep = (t >= start) & (t <= stop)
    t, cycles = t[keep], fnom * t[keep] + phase[keep]

    # A simulator repeats a time point at a breakpoint; keep its last value
    last = np.append(np.diff(t) > 0, True)
    t, cycles = t[last], cycles[last]
    if cycles.size < 2 or np.any(np.diff(cycles) <= 0):
        raise MeasureError("the oscillator's phase must advance through the window")
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return whole, np.interp(whole, cycles, t)


def gated_edges(edges, t, enable, level, start, stop):
    """Edges in [start, stop) at which the enable waveform stands above level, that is, edges that pass the gate."""
    edges, t, enable = np.asarray(edges, float), np.asarray(t, float), np.asarray(enable, float)
    if t.shape != enable.shape or t.size < 2 or not np.all(np.isfinite(enable)):
        raise MeasureError("a gate count needs a finite enable waveform")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("the gate's window must lie inside the enable waveform")
    inside = edges[(edges >= start) & (edges < stop)]
    return int(np.count_nonzero(np.interp(inside, t, enable) > level))


def added_jitter(quiet, disturbed):
    """Peak-to-peak time error that a disturbance adds, from edges (cycle numbers, times) of two runs.

    The runs are alike but for the disturbance, so their difference holds none of the loop's own residue.
    """
    common, first, second = np.intersect1d(quiet[0], disturbed[0], return_indices=True)
    if common.size < 8:
        raise MeasureError("the two runs share fewer than eight edges")
    return peak_to_peak(disturbed[1][second] - quiet[1][first])


def peak_to_peak(edges):
    """Peak-to-peak time error of edges (or of time errors) about the best straight line through them."""
    edges = np.asarray(edges, float)
    if edges.size < 8 or not np.all(np.isfinite(edges)):
        raise MeasureError("jitter needs eight finite edges or more")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (slope * index + offset)
    return float(error.max() - error.min())


# ------------------------------------------------------------------------------
# Hops
# ------------------------------------------------------------------------------

def hop_peak_pct(ends, frequency, enabled, hops):
    """Fastest enabled cycle of each hop against its higher target, in %, and the index of the hop that holds the
    highest; hops is a list of (start, stop, higher target in Hz).

    A hop whose fastest cycle stays below its higher target reads negative.
    """
    ends, frequency, enabled = np.asarray(ends, float), np.asarray(frequency, float), np.asarray(enabled, bool)
    if not ends.shape == frequency.shape == enabled.shape or not hops:
        raise MeasureError("a hop peak needs hops and one frequency and one enable for each cycle")
    peaks = []
    for start, stop, higher in hops:
        inside = (ends > start) & (ends <= stop) & enabled
        if not np.any(inside) or not higher > 0:
            raise MeasureError(f"no enabled cycle in the hop from {start * 1e6:g} us, or no target")
        if not np.all(np.isfinite(frequency[inside])):
            raise MeasureError("a cycle frequency is not a number")
        peaks.append((np.max(frequency[inside]) / higher - 1) * 100)
    worst = int(np.argmax(peaks))
    return float(peaks[worst]), worst


def release_error(ends, frequency, release, target, period):
    """Mean frequency over the reference cycle that ends at the release edge, as a share of target less one.

    The preset still holds VCTRL through that cycle, so it gives the landing before the loop acts.
    """
    ends, frequency = np.asarray(ends, float), np.asarray(frequency, float)
    if ends.shape != frequency.shape or ends.size == 0 or not target > 0:
        raise MeasureError("a landing needs cycle frequencies and a target")
    k = int(np.argmin(np.abs(ends - release)))
    if abs(ends[k] - release) > period / 4 or not np.isfinite(frequency[k]):
        raise MeasureError(f"no reference cycle ends at the release edge at {release * 1e6:.4g} us")
    return float(frequency[k] / target - 1)


def landing_codes(t, vctrl, release, lock, step):
    """VCTRL at the release edge less the lock point, in preset code steps."""
    t, vctrl = np.asarray(t, float), np.asarray(vctrl, float)
    if t.shape != vctrl.shape or t.size < 2 or not step > 0:
        raise MeasureError("a landing needs a VCTRL waveform and a code step")
    if not t[0] <= release <= t[-1] or not np.all(np.isfinite(vctrl)):
        raise MeasureError(f"the release edge at {release * 1e6:.4g} us lies outside VCTRL's waveform")
    return float((np.interp(release, t, vctrl) - lock) / step)


def restart_error(fb_rises, ref_rises, release, period):
    """First FB rise after the release edge less the next REF rise, in s; positive when FB comes late.

    The release edge is itself a REF rise, so the next one is looked for from half a period after it.
    """
    fb_rises, ref_rises = np.asarray(fb_rises, float), np.asarray(ref_rises, float)
    following = fb_rises[fb_rises > release]
    references = ref_rises[ref_rises > release + period / 2]
    if following.size == 0 or references.size == 0:
        raise MeasureError(f"no FB or REF rise after the release edge at {release * 1e6:.4g} us")
    return float(following[0] - references[0])


def search_verdicts(text):
    """The last band search's fail bit for each N from 10 to 20, from the lines of search.txt.

    Each line is the time, the eleven fail bits and the eleven two-bit bands, N = 20 first.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("no band search filled the table")
    for fields in lines:
        if (len(fields) != 3 or not fields[0].isdigit() or len(fields[1]) != 11 or len(fields[2]) != 22
                or set(fields[1] + fields[2]) - {"0", "1"}):
            raise MeasureError(f"a search line reads {' '.join(fields)!r}")
    bits = lines[-1][1]
    return {20 - k: bit == "1" for k, bit in enumerate(bits)}


def false_fails(verdicts, reachable):
    """N that the search fails although a band reaches its target inside the lock span."""
    if set(verdicts) != set(reachable):
        raise MeasureError("the search's verdicts and the reach cover different N")
    return sorted(n for n in verdicts if verdicts[n] and reachable[n])
