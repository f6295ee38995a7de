# ------------------------------------------------------------------------------
# test_measure.py    known answers for the measurement code
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pitvane import measure
from pitvane.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(frequency, stop, delay=0.0, step=2e-12):
    t = np.arange(0, stop, step)
    return t, 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * frequency * (t - delay)))


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_and_falling_edges_differ_by_half_a_period():
    t, v = square(1e9, 10e-9, delay=0.1e-9)
    rising = measure.crossings(t, v, 0.6, rising=True)
    falling = measure.crossings(t, v, 0.6, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.6e-9, abs=1e-13)


def test_frequency_of_a_known_clock():
    t, v = square(1e9, 20e-9)
    assert measure.frequency(measure.crossings(t, v, 0.6)) == pytest.approx(1e9, rel=1e-5)


@pytest.mark.parametrize("t, v", [([0.0], [1.0]), ([0, 1, 2], [0, math.nan, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1], [0, 1, 2])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_one_edge_has_no_frequency():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


# ------------------------------------------------------------------------------
# Phase error, worst and ratio
# ------------------------------------------------------------------------------

REF = np.arange(10) * 20e-9 + 5e-9


def test_phase_error_is_positive_when_feedback_lags():
    assert measure.phase_errors(REF, REF + 30e-12) == pytest.approx(np.full(10, 30e-12), abs=1e-16)
    assert measure.phase_errors(REF, REF - 45e-12) == pytest.approx(np.full(10, -45e-12), abs=1e-16)


def test_missing_feedback_edges_fail():
    with pytest.raises(MeasureError):
        measure.phase_errors(REF, REF[:5] + 10e-12)


@pytest.mark.parametrize("values, expected", [([-50, 20], -50), ([20, -50], -50), ([50, -20], 50), ([-20, 50], 50)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


@pytest.mark.parametrize("clock, expected", [(1.0e9, 20.0), (0.9995e9, 19.99), (0.5e9, 10.0)])
def test_cycle_ratio(clock, expected):
    clk = np.arange(0, 410e-9, 1 / clock) + 0.13e-9
    ref = np.arange(21) * 20e-9 + 1e-9
    assert measure.cycle_ratio(clk, ref) == pytest.approx(expected, abs=2e-4)


# ------------------------------------------------------------------------------
# Spur and power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, expected", [(1e-12, -50.06), (0.1e-12, -70.06)])
def test_spur_of_a_known_modulation(amplitude, expected):
    index = np.arange(2000)
    clk = index * 1e-9 + amplitude * np.sin(2 * np.pi * 50e6 * index * 1e-9 + 0.3)
    assert measure.spur_dbc(clk, 50e6) == pytest.approx(expected, abs=0.1)


def test_spur_needs_whole_tone_periods():
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(10) * 1e-9, 50e6)


def test_mean_power_of_a_steady_current():
    t = np.linspace(0, 100e-9, 101)
    assert measure.mean_power(t, np.full(101, -2e-3), 1.2, 10e-9, 90e-9) == pytest.approx(2.4e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(t, np.full(101, -2e-3), 1.2, 200e-9, 300e-9)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_wrdata_file_is_read_by_pairs():
    found = measure.read_wrdata(CASES / "wrdata_two.txt", ["ref", "fb"])
    assert found["fb"][1][2] == pytest.approx(1.2)
    assert found["ref"][0][1] == pytest.approx(1e-10)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "missing.txt"])
def test_bad_wrdata_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["ref", "fb"])


# ------------------------------------------------------------------------------
# Supply sweeps
# ------------------------------------------------------------------------------

SUPPLY = np.round(np.arange(0, 1.2001, 0.01), 6)


def running(supply):
    return np.clip(0.3 * (supply - 0.4), 0, None)


def test_sweeps_of_one_state_agree_everywhere():
    up, down = (SUPPLY, running(SUPPLY)), (SUPPLY[::-1], running(SUPPLY[::-1]))
    split, lowest = measure.sweep_split(up, down, 1.14, 1.2, 0.01)
    assert split == pytest.approx(0, abs=1e-12)
    assert lowest == 0


def test_a_zero_state_held_to_0_9_v_is_found_in_either_order():
    held = np.where(SUPPLY < 0.9, 0.0, running(SUPPLY))
    split, lowest = measure.sweep_split((SUPPLY, held), (SUPPLY[::-1], running(SUPPLY[::-1])), 1.14, 1.2, 0.01)
    assert split == pytest.approx(0, abs=1e-12)
    assert lowest == pytest.approx(0.9)
    held_down = np.where(SUPPLY[::-1] < 0.9, 0.0, running(SUPPLY[::-1]))
    split, lowest = measure.sweep_split((SUPPLY, running(SUPPLY)), (SUPPLY[::-1], held_down), 1.14, 1.2, 0.01)
    assert lowest == pytest.approx(0.9)


def test_a_zero_state_that_lasts_to_the_top_is_the_split():
    split, lowest = measure.sweep_split((SUPPLY, 0 * SUPPLY), (SUPPLY[::-1], running(SUPPLY[::-1])), 1.14, 1.2, 0.01)
    assert split == pytest.approx(running(1.2))
    assert lowest == np.inf


@pytest.mark.parametrize("up, down", [
    ((SUPPLY[::-1], running(SUPPLY[::-1])), (SUPPLY, running(SUPPLY))),
    ((SUPPLY, running(SUPPLY)), (SUPPLY[::-1], np.append(running(SUPPLY[::-1])[:-1], np.nan))),
    ((SUPPLY[:50], running(SUPPLY[:50])), (SUPPLY[::-1], running(SUPPLY[::-1]))),
    ((SUPPLY, running(SUPPLY)[:-1]), (SUPPLY[::-1], running(SUPPLY[::-1]))),
])
def test_sweeps_swapped_short_or_garbled_fail(up, down):
    with pytest.raises(MeasureError):
        measure.sweep_split(up, down, 1.14, 1.2, 0.01)



# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling(tau, sign=1.0, floor=12e-12, ripple=2e-12, span=4e-6):
    """Phase error at 50 MHz edges: a 3 ns start decaying with tau to a static floor, with a ripple."""
    t = np.arange(0, span, 20e-9)
    return t, sign * 3e-9 * np.exp(-t / tau) + floor + ripple * np.sin(2 * np.pi * t / 130e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_decay_time_of_a_known_exponential(sign):
    t, errors = settling(0.5e-6, sign)
    assert measure.decay_time(t, errors) == pytest.approx(0.5e-6, rel=0.03)


def test_decay_time_catches_a_doubled_time_constant():
    short = measure.decay_time(*settling(0.4e-6))
    long = measure.decay_time(*settling(0.8e-6))
    assert short == pytest.approx(0.4e-6, rel=0.03)
    assert long == pytest.approx(0.8e-6, rel=0.03)


def test_decay_time_starts_after_the_last_error_above_one_nanosecond():
    # A swing through zero before the tail must not start it
    t, errors = settling(0.5e-6)
    errors[:5] = [0.2e-9, -4e-9, 0.1e-9, 5e-9, 2e-9]
    assert measure.decay_time(t, errors) == pytest.approx(0.5e-6, rel=0.03)


@pytest.mark.parametrize("errors", [
    1e-10 * np.exp(np.arange(0, 4e-6, 20e-9) / 1e-6),
    np.full(200, 50e-12),
    np.full(200, 2e-9),
])
def test_decay_time_fails_on_a_rising_flat_or_unsettled_record(errors):
    with pytest.raises(MeasureError):
        measure.decay_time(np.arange(errors.size) * 20e-9, errors)


@pytest.mark.parametrize("times, errors", [([], []), (None, None), ([0, 1e-8, 2e-8], [1e-10, 5e-11]),
                                           ([0, 1e-8, 2e-8, 3e-8, 4e-8], [1e-10, math.nan, 5e-11, 2e-11, 1e-11]),
                                           ([0, 1e-8, 2e-8], [1e-10, 5e-11, 2e-11])])
def test_decay_time_fails_on_a_missing_or_garbled_record(times, errors):
    with pytest.raises(MeasureError):
        measure.decay_time(times, errors)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_last_edge_outside_a_limit(sign):
    t, errors = settling(0.5e-6, sign, floor=0.0, ripple=0.0)
    # 3 ns exp(-t / tau) falls through 90 ps at tau ln(100 / 3), 1.753 us
    assert measure.last_outside(t, errors, 90e-12) == pytest.approx(1.74e-6, abs=1e-12)
    assert math.isnan(measure.last_outside(t, errors, 10e-9))


def test_last_outside_fails_without_errors():
    with pytest.raises(MeasureError):
        measure.last_outside([], [], 100e-12)
    with pytest.raises(MeasureError):
        measure.last_outside([0.0, 1.0], [1e-9], 100e-12)


def test_nearest_errors_keep_sign_and_survive_a_slip():
    ref = np.arange(5) * 20e-9
    fb = ref + np.array([30e-12, -45e-12, 0.0, 0.0, 25e-12])
    fb = np.delete(fb, 2)
    errors = measure.nearest_errors(ref, fb)
    assert errors[:2] == pytest.approx([30e-12, -45e-12], abs=1e-15)
    # The later FB edge lies 20 ns away and the earlier 20.045 ns
    assert errors[2] == pytest.approx(20e-9, abs=1e-15)
    assert errors[4] == pytest.approx(25e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.nearest_errors(ref, [])
