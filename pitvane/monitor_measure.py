# ------------------------------------------------------------------------------
# monitor_measure.py    monitor and watchdog flags from the logic's events
# ------------------------------------------------------------------------------

import re

import numpy as np

from pitvane.measure import MeasureError

UNKNOWN = -1
SCALES  = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# ------------------------------------------------------------------------------
# Event record
# ------------------------------------------------------------------------------

def read_vcd(path, names):
    """One-bit signals of a VCD file as {name: (times in s, levels)}, a level 0, 1 or UNKNOWN at each change."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    head, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError(f"{path}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", head)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    unit = int(scale.group(1)) * SCALES[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", head):
        codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")

    # the values dumped before the first time stamp hold from zero
    changes = {name: ([], []) for name in codes.values()}
    now = 0.0
    for line in body.split("\n")[1:]:
        word = line.strip()
        if word in ("", "$dumpvars", "$end"):
            continue
        if word.startswith("#") and word[1:].isdigit():
            time = int(word[1:]) * unit
            if time < now:
                raise MeasureError(f"{path}: time runs backwards at {word}")
            now = time
        elif len(word) >= 2 and word[0] in "01xXzZuU" and word[1:] in codes:
            times, levels = changes[codes[word[1:]]]
            times.append(now)
            levels.append(int(word[0]) if word[0] in "01" else UNKNOWN)
        else:
            raise MeasureError(f"{path}: cannot read {word!r}")
    found = {}
    for name in names:
        times, levels = changes[name]
        if not times:
            raise MeasureError(f"{path}: {name} has no value")
        found[name] = (np.array(times), np.array(levels, int))
    return found


def level_at(trace, at, before=False):
    """Level of a trace at a time, after every change at that time, or with before only those earlier."""
    times, levels = trace
    index = np.searchsorted(times, at, side="left" if before else "right") - 1
    if index < 0:
        raise MeasureError(f"the record starts after {at:g} s")
    return int(levels[index])


def _known(trace, start, stop):
    times, levels = trace
    inside = (times > start) & (times <= stop)
    if level_at(trace, start) == UNKNOWN or np.any(levels[inside] == UNKNOWN):
        raise MeasureError(f"a signal is unknown between {start:g} and {stop:g} s")
    return times[inside], levels[inside]


def rises(trace, start, stop):
    """Times in (start, stop] at which a trace goes from 0 to 1; an unknown level there fails."""
    times, levels = _known(trace, start, stop)
    previous = np.concatenate([[level_at(trace, start)], levels[:-1]])
    return times[(previous == 0) & (levels == 1)]


def falls(trace, start, stop):
    times, levels = _known(trace, start, stop)
    previous = np.concatenate([[level_at(trace, start)], levels[:-1]])
    return times[(previous == 1) & (levels == 0)]


def held(trace, level, start, stop):
    """Whether a trace stands at level from start, after its changes at start, to stop."""
    times, levels = _known(trace, start, stop)
    return level_at(trace, start) == level and bool(np.all(levels[times < stop] == level))


def time_high(trace, start, stop):
    """Time for which a trace stands high between start and stop."""
    times, levels = _known(trace, start, stop)
    edges = np.concatenate([[start], times, [stop]])
    states = np.concatenate([[level_at(trace, start)], levels])
    return float(np.sum(np.diff(edges)[states == 1]))


def high_around(trace, at):
    """Whether a trace is high just before a time or just after it."""
    return level_at(trace, at, before=True) == 1 or level_at(trace, at) == 1


def _covers(events, names, end):
    missing = [name for name in names if name not in events]
    if missing:
        raise MeasureError(f"the event record has no {', '.join(missing)}")
    if not np.isfinite(end):
        raise MeasureError("the run's end is not a number")


# ------------------------------------------------------------------------------
# Quiet run
# ------------------------------------------------------------------------------

def flag_counts(events, start, stop):
    """Rises of the flags from start to stop, with REF present throughout.

    Returns (false, out_of_lock): every rise of REF_FLAG and of LOL, and every rise of FREQ_FLAG with
    LOCK high on either side of it, then the rises of FREQ_FLAG with LOCK low on both sides.
    """
    _covers(events, ("ref_flag", "lol", "freq_flag", "lock"), stop)
    _known(events["lock"], start, stop)
    frequency = rises(events["freq_flag"], start, stop)
    in_lock = sum(high_around(events["lock"], at) for at in frequency)
    false = rises(events["ref_flag"], start, stop).size + rises(events["lol"], start, stop).size + in_lock
    return int(false), int(frequency.size - in_lock)


# ------------------------------------------------------------------------------
# Band forced wrong
# ------------------------------------------------------------------------------

def window_verdict(events, fault, limit, end):
    """FREQ_FLAG after a fault that lands in lock: the failures (none when it rose within limit) and the figures.

    The figures are the flag's delay and the first rises of LOL and BUSY (a new search) after the fault.
    """
    _covers(events, ("freq_flag", "lock", "lol", "busy"), end)
    if end < fault + limit:
        raise MeasureError(f"the run ends {(fault + limit - end) * 1e6:.3g} us before the flag's limit")
    failures = []
    if level_at(events["lock"], fault) != 1:
        failures.append("LOCK was low when the band was forced")
    if level_at(events["freq_flag"], fault) != 0:
        failures.append("FREQ_FLAG was already high when the band was forced")
    flag = rises(events["freq_flag"], fault, end)
    figures = {f"{name}_us": (float(edges[0] - fault) * 1e6 if edges.size else None)
               for name, edges in (("freq_flag", flag), ("lol", rises(events["lol"], fault, end)),
                                   ("busy", rises(events["busy"], fault, end)))}
    if not flag.size or flag[0] > fault + limit:
        failures.append(f"FREQ_FLAG did not rise within {limit * 1e6:.3g} us of the fault")
    return failures, figures


# ------------------------------------------------------------------------------
# Reference lost and back
# ------------------------------------------------------------------------------

def refloss_verdict(events, vctrl, fb_cycles, stop, resume, end, preset, tolerance, settle, period, window=64,
                    lock_tolerance=1):
    """Every condition of a reference loss from lock and its relock; returns the failures and the figures.

    REF stops after stop and its edges come back at resume, the run ends at end. REF_FLAG must rise
    while REF is stopped, with TCLK_EN low and PRESET and HOLD high from then until REF returns. VCTRL,
    as (t, v), must lie within tolerance of preset from settle after the flag until REF returns. LOCK
    must then rise, TCLK_EN must not rise before it and must rise after it, and FB, as (t, cycles
    counted), must run within lock_tolerance counts of window in the window REF cycles before TCLK_EN rose.
    """
    _covers(events, ("ref_flag", "tclk_en", "preset", "hold", "lock"), end)
    if not stop < resume < end:
        raise MeasureError("the reference must stop, return and run on before the run's end")
    t, volts = (np.asarray(value, float) for value in vctrl)
    counted_t, counted = (np.asarray(value, float) for value in fb_cycles)
    for times, values in ((t, volts), (counted_t, counted)):
        if times.shape != values.shape or times.size < 2 or not np.all(np.isfinite(values)):
            raise MeasureError("VCTRL and FB's count need finite waveforms")
        if times[0] > stop or times[-1] < end:
            raise MeasureError("the waveforms do not cover the reference loss and the relock")
    ref_flag, tclk_en, lock = events["ref_flag"], events["tclk_en"], events["lock"]
    failures, figures = [], {}

    # Loss
    if level_at(lock, stop) != 1 or level_at(tclk_en, stop) != 1:
        failures.append("LOCK and TCLK_EN were not both high when REF stopped")
    if level_at(ref_flag, stop) != 0:
        failures.append("REF_FLAG was already high when REF stopped")
    flagged = rises(ref_flag, stop, resume)
    if not flagged.size:
        failures.append("REF_FLAG did not rise while REF was stopped")
        return failures, figures
    flag = float(flagged[0])
    figures["flag_ns"] = (flag - stop) * 1e9
    if not held(tclk_en, 0, flag, resume):
        failures.append("TCLK_EN was not low from REF_FLAG to REF's return")
    for name in ("preset", "hold"):
        if not held(events[name], 1, flag, resume):
            failures.append(f"{name.upper()} was not high from REF_FLAG to REF's return")
    hold = (t >= flag + settle) & (t <= resume)
    if np.count_nonzero(hold) < 2:
        failures.append("REF returned before the preset had settled")
    else:
        figures["vctrl_error_mv"] = float(np.max(np.abs(volts[hold] - preset))) * 1e3
        if figures["vctrl_error_mv"] > tolerance * 1e3:
            failures.append(f"VCTRL lay {figures['vctrl_error_mv']:.3g} mV from the preset, more than "
                            f"{tolerance * 1e3:g} mV")

    # Relock
    locked = rises(lock, resume, end)
    enabled = rises(tclk_en, resume, end)
    if not locked.size:
        failures.append("LOCK did not rise after REF returned")
        return failures, figures
    figures["relock_us"] = (locked[0] - resume) * 1e6
    if enabled.size and enabled[0] < locked[0]:
        failures.append(f"TCLK_EN rose {(locked[0] - enabled[0]) * 1e9:.4g} ns before LOCK")
    elif not enabled.size:
        failures.append("TCLK_EN did not rise after LOCK")
    else:
        rise = float(enabled[0])
        if rise - window * period < counted_t[0]:
            raise MeasureError("FB's count does not reach back a window before TCLK_EN rose")
        count = float(np.interp(rise, counted_t, counted) - np.interp(rise - window * period, counted_t, counted))
        figures["fb_window_count"] = count
        if abs(count - window) > lock_tolerance:
            failures.append(f"FB ran {count:.4g} cycles in the window before TCLK_EN rose, outside "
                            f"{window} +- {lock_tolerance}")
    return failures, figures
