# ------------------------------------------------------------------------------
# noise_measure.py    impulse sensitivity, noise spectra and jitter
# ------------------------------------------------------------------------------

import math

import numpy as np

from pitvane.measure import MeasureError

GRID = 512      # phase points of one cycle for the averages over the cycle


class NoiseError(MeasureError):
    pass


def _finite(values, what):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{what} is empty or holds a value that is not a number")
    return values


# ------------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ------------------------------------------------------------------------------

def kick_phases(rises, kicks):
    """Phase in the cycle, 0 to 1, of each kick after the rising edge before it in the run without kicks."""
    rises, kicks = _finite(rises, "the rising edges"), _finite(kicks, "the kick times")
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise NoiseError("the kick phases need two rising edges or more, in order")
    before = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(before < 0) or np.any(before >= rises.size - 1):
        raise NoiseError("a kick lies outside the rising edges of the run without kicks")
    return (kicks - rises[before]) / (rises[before + 1] - rises[before])


def kick_shifts(quiet, kicked, kicks, width, settle=3.0, count=4):
    """Time shift that each kick leaves on the edges, from the edges of a run without kicks and one with them.

    quiet and kicked hold the same edges (both directions of a differential crossing) of the two
    runs. Each shift is the mean difference over up to count edges from settle periods after the
    kick, less that over the two edges before it; width is the kick's length, which no edge of
    the second group may overlap. A later edge is a positive shift.
    """
    quiet, kicked, kicks = (_finite(v, what) for v, what in
                            ((quiet, "the edges without kicks"), (kicked, "the kicked edges"), (kicks, "the kick times")))
    if quiet.size != kicked.size:
        raise NoiseError(f"the runs with and without kicks have {kicked.size} and {quiet.size} edges")
    if quiet.size < 8:
        raise NoiseError("a kick record needs eight edges or more")
    period = 2 * float(np.median(np.diff(quiet)))
    difference = kicked - quiet
    if np.max(np.abs(difference)) > period / 4:
        raise NoiseError("an edge of the kicked run lies more than a quarter period from its match")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kick times must rise")

    shifts = []
    ends = np.append(kicks[1:] - width, np.inf)
    for kick, end in zip(kicks, ends):
        before = np.nonzero(quiet < kick - width)[0][-2:]
        after = np.nonzero((quiet >= kick + settle * period) & (quiet < end))[0][:count]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"too few edges around the kick at {kick * 1e9:.3f} ns")
        shifts.append(difference[after].mean() - difference[before].mean())
    return np.array(shifts)


def sensitivity(shifts, charge, frequency):
    """Phase that each kick leaves per coulomb, Gamma / qmax in rad/C, from its time shift.

    A later edge is a phase lag, so a positive charge that brings the edge forward has a
    positive sensitivity.
    """
    shifts = _finite(shifts, "the kick shifts")
    if not charge > 0 or not frequency > 0:
        raise NoiseError("the kick charge and the frequency must be positive")
    return -2 * math.pi * frequency * shifts / charge


def linearity_error(small, large, ratio):
    """Largest departure of the large kicks' shifts from ratio times the small ones', as a share of the largest."""
    small, large = _finite(small, "the small kicks' shifts"), _finite(large, "the large kicks' shifts")
    if small.shape != large.shape:
        raise NoiseError("the two kick sizes need one shift each at the same phases")
    scaled = ratio * small
    peak = np.max(np.abs(scaled))
    if peak == 0:
        raise NoiseError("the small kicks left no shift")
    return float(np.max(np.abs(large - scaled)) / peak)


# ------------------------------------------------------------------------------
# Functions of the phase
# ------------------------------------------------------------------------------

def on_grid(phases, values, shift=0.0):
    """Values sampled at phases (0 to 1), interpolated on GRID points of one cycle and read at phase + shift."""
    phases, values = _finite(phases, "the phases"), _finite(values, "the values")
    if phases.shape != values.shape or phases.size < 4:
        raise NoiseError("a function of the phase needs four samples or more, one value a phase")
    phases = np.mod(phases, 1.0)
    if np.unique(phases).size != phases.size:
        raise NoiseError("two samples of a function of the phase share one phase")
    grid = (np.arange(GRID) + 0.5) / GRID
    return np.interp(np.mod(grid + shift, 1.0), phases, values, period=1.0)


def rms_and_mean(phases, values):
    """RMS and mean over one cycle of a sampled function of the phase."""
    curve = on_grid(phases, values)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def ring_coefficients(isf, noise, stages):
    """White and flicker coefficients of the ring's phase noise.

    isf is (phases, rad/C) at one output, OUTP; the other output of the same stage sees it half a
    cycle later. noise is (phases, dict) with white_p, white_n and white_pn (A^2/Hz, single-sided,
    the last the real cross spectrum of the two outputs) and flicker_p and flicker_n (A^2, the
    coefficient of 1/f) at the held states. Returns (white, flicker): the single-sided spectrum of
    the frequency deviation in rad^2/s^2 per Hz is white + flicker / f, for all stages together.
    """
    phases, table = noise
    gamma_p = on_grid(*isf)
    gamma_n = on_grid(*isf, shift=0.5)
    level = {name: on_grid(phases, table[name]) for name in ("white_p", "white_n", "white_pn", "flicker_p", "flicker_n")}
    for name in ("white_p", "white_n", "flicker_p", "flicker_n"):
        if np.any(level[name] < 0):
            raise NoiseError(f"the noise {name} is negative at some phase")
    white = np.mean(gamma_p ** 2 * level["white_p"] + gamma_n ** 2 * level["white_n"]
                    + 2 * gamma_p * gamma_n * level["white_pn"])
    flicker = (np.mean(gamma_p * np.sqrt(level["flicker_p"])) ** 2
               + np.mean(gamma_n * np.sqrt(level["flicker_n"])) ** 2)
    return float(stages * white), float(stages * flicker)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def white_and_flicker(frequency, spectrum, low, high):
    """W and F of spectrum = W + F / f, fitted between low and high with each point weighted by its own size."""
    frequency, spectrum = _finite(frequency, "the noise frequencies"), _finite(spectrum, "the noise spectrum")
    if frequency.shape != spectrum.shape:
        raise NoiseError("a noise spectrum needs one value a frequency")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 3:
        raise NoiseError(f"fewer than three noise points between {low:g} and {high:g} Hz")
    if np.any(spectrum[keep] <= 0):
        raise NoiseError("a noise spectrum is not positive")
    f, s = frequency[keep], spectrum[keep]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return float(max(white, 0.0)), float(max(flicker, 0.0))


def cross_spectrum(first, second, difference):
    """Real cross spectrum of two noise currents from their own spectra and that of their difference."""
    first, second, difference = (_finite(v, "a noise spectrum") for v in (first, second, difference))
    return (first + second - difference) / 2


def sampled_timing(sigma, rate):
    """Single-sided spectrum (s^2/Hz) of a white timing error of sigma seconds at each of rate edges a second."""
    if not sigma >= 0 or not rate > 0:
        raise NoiseError("a timing error needs a sigma of zero or more and a positive rate")
    return 2 * sigma ** 2 / rate


def edge_sigma(noise_volts, slews):
    """Timing error of a path: each node's rms noise voltage over its slew at the crossing, added in power."""
    noise_volts, slews = _finite(noise_volts, "the node noise"), _finite(slews, "the slews")
    if noise_volts.shape != slews.shape or np.any(slews <= 0) or np.any(noise_volts < 0):
        raise NoiseError("each node of a path needs a noise voltage of zero or more and a positive slew")
    return float(np.sqrt(np.sum((noise_volts / slews) ** 2)))


def slew(t, v, level, after):
    """|dV/dt| at the first crossing of level either way after a time, in V/s, from the samples either side."""
    t, v = _finite(t, "a waveform's time"), _finite(v, "a waveform")
    if t.shape != v.shape or t.size < 2:
        raise NoiseError("a slew needs a waveform of two samples or more")
    above = v > level
    index = np.nonzero((above[1:] != above[:-1]) & (t[1:] > after))[0]
    if index.size == 0:
        raise NoiseError(f"no crossing of {level:g} V after {after * 1e9:g} ns")
    k = index[0]
    return float(abs(v[k + 1] - v[k]) / (t[k + 1] - t[k]))


def ssb(phase_spectrum):
    """Single-sideband phase noise (1/Hz) from the single-sided spectrum of the phase in rad^2/Hz."""
    return np.asarray(phase_spectrum, float) / 2


def dbc(level):
    return 10 * np.log10(np.maximum(np.asarray(level, float), 1e-300))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def integrate(frequency, level, low, high):
    """Integral of level over frequency from low to high, exact for a power law between points."""
    frequency, level = _finite(frequency, "the frequencies"), _finite(level, "the phase noise")
    if frequency.shape != level.shape or frequency.size < 2:
        raise NoiseError("an integral needs two points or more, one value a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the frequencies of a spectrum must be positive and rise")
    if np.any(level < 0):
        raise NoiseError("a noise spectrum is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    # the ends, on the straight line of the log-log plot
    logs = np.log(np.maximum(level, 1e-300))
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), logs))
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    v = np.concatenate([[ends[0]], level[inside], [ends[1]]])

    total = 0.0
    for fa, fb, va, vb in zip(f[:-1], f[1:], v[:-1], v[1:]):
        if va <= 0 or vb <= 0:
            total += (va + vb) / 2 * (fb - fa)
            continue
        slope = math.log(vb / va) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += va * fa * math.log(fb / fa)
        else:
            total += va * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def jitter(frequency, level, low, high, carrier):
    """RMS jitter in seconds from single-sideband phase noise (1/Hz) between low and high."""
    if not carrier > 0:
        raise NoiseError("the carrier must be positive")
    return math.sqrt(2 * integrate(frequency, level, low, high)) / (2 * math.pi * carrier)


def largest(shares):
    """Name of the largest of several contributions, given as {name: value}."""
    if not shares:
        raise NoiseError("no contribution to pick the largest of")
    values = _finite(list(shares.values()), "the contributions")
    return list(shares)[int(np.argmax(values))]
