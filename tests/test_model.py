# ------------------------------------------------------------------------------
# test_model.py    model figures on curves and edges with known answers
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pitvane import model, model_fit, model_measure
from pitvane.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def second_order(frequency, zeta, natural, zero=True):
    """Closed loop of a type-2 loop (with its zero) or a plain second-order low-pass."""
    s = 2j * np.pi * np.asarray(frequency)
    w = 2 * np.pi * natural
    top = 2 * zeta * w * s + w ** 2 if zero else w ** 2
    return top / (s ** 2 + 2 * zeta * w * s + w ** 2)


FREQUENCY = np.geomspace(1e4, 1e9, 4001)


# ------------------------------------------------------------------------------
# Bandwidth, peaking and crossover
# ------------------------------------------------------------------------------

def test_peaking_of_a_low_pass():
    zeta = 0.3
    expected = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))     # 4.85 dB
    assert model_measure.peaking_db(second_order(FREQUENCY, zeta, 1e6, zero=False)) == pytest.approx(expected, abs=0.01)


def test_bandwidth_of_a_type_two_loop():
    zeta, natural = 1.0, 2e6
    b = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(b + math.sqrt(b ** 2 + 1))                  # 2.49 x natural
    assert model_measure.bandwidth(FREQUENCY, second_order(FREQUENCY, zeta, natural)) == pytest.approx(expected, rel=2e-3)


def test_crossover_of_a_type_two_loop():
    zeta, natural = 1.2, 1e6
    expected = natural * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    assert model_measure.crossover(FREQUENCY, second_order(FREQUENCY, zeta, natural)) == pytest.approx(expected, rel=2e-3)


def test_an_overdamped_loop_has_no_peaking():
    assert model_measure.peaking_db(second_order(FREQUENCY, 5.0, 1e8, zero=False)) == pytest.approx(0.0, abs=1e-3)


def test_a_curve_that_never_falls_fails():
    with pytest.raises(MeasureError):
        model_measure.bandwidth(FREQUENCY[:100], second_order(FREQUENCY[:100], 1.0, 1e8))


def test_a_curve_that_does_not_start_at_unity_fails():
    with pytest.raises(MeasureError):
        model_measure.bandwidth(FREQUENCY, 0.5 * second_order(FREQUENCY, 1.0, 1e6))


def test_a_curve_with_a_gap_fails():
    closed = second_order(FREQUENCY, 1.0, 1e6)
    closed[10] = np.nan
    with pytest.raises(MeasureError):
        model_measure.bandwidth(FREQUENCY, closed)


def test_a_garbled_curve_file_fails():
    with pytest.raises(MeasureError):
        model_fit.read_table(CASES / "model_ac_garbled.txt", ["re", "im"])


def test_a_missing_curve_file_fails():
    with pytest.raises(MeasureError):
        model_fit.read_table(CASES / "no_such_curve.txt", ["re", "im"])


# ------------------------------------------------------------------------------
# Worst of the bands
# ------------------------------------------------------------------------------

FAST = {"bandwidth_mhz": 4.8, "peaking_db": 0.9, "crossover_mhz": 3.4, "damping": 1.1}
SLOW = {"bandwidth_mhz": 4.2, "peaking_db": 1.3, "crossover_mhz": 2.9, "damping": 1.5}


@pytest.mark.parametrize("bands", [[FAST, SLOW], [SLOW, FAST]])
def test_worst_of_two_bands_in_either_order(bands):
    worst = model.worst_of(bands)
    assert worst == {"bandwidth_mhz": 4.8, "peaking_db": 1.3, "crossover_mhz": 3.4, "damping": 1.5}


def test_worst_of_no_band_fails():
    with pytest.raises(model.ModelError):
        model.worst_of([])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_linear_rows_print_each_band_beside_the_worst(monkeypatch, order):
    # Bands 1 and 2 at N = 10 in either order of the search, band 3 alone at N = 20, band 2 between
    figures = {(10, 1): FAST, (10, 2): SLOW, (20, 3): SLOW, **{(n, 2): FAST for n in range(11, 20)}}
    picks = {10: order, 20: (3,)}
    monkeypatch.setattr(model_fit, "nearest_band", lambda found, n: [np.int64(b) for b in picks.get(n, (2,))])
    monkeypatch.setattr(model, "linear_figures", lambda found, folder, n, band: figures[(n, int(band))])
    rows = model.linear_rows({}, None)
    assert rows["crossover_n10_mhz"] == 3.4 and rows["damping_n10"] == 1.5 and rows["bandwidth_n10_mhz"] == 4.8
    assert rows["crossover_n10_b1_mhz"] == 3.4 and rows["damping_n10_b1"] == 1.1
    assert rows["crossover_n10_b2_mhz"] == 2.9 and rows["damping_n10_b2"] == 1.5
    assert rows["crossover_n20_b3_mhz"] == 2.9 and rows["damping_n20_b3"] == 1.5
    assert "crossover_n20_b1_mhz" not in rows and "crossover_n10_b3_mhz" not in rows
    assert rows["damping_n15_b2"] == 1.1 and rows["crossover_n19_b2_mhz"] == 3.4
    assert "bandwidth_n15_mhz" not in rows and "damping_n15" not in rows
    assert list(rows)[:8] == ["bandwidth_n10_mhz", "peaking_n10_db", "crossover_n10_mhz", "damping_n10",
                              "bandwidth_n20_mhz", "peaking_n20_db", "crossover_n20_mhz", "damping_n20"]


# ------------------------------------------------------------------------------
# Settling and overshoot
# ------------------------------------------------------------------------------

def hop(start=1e-6, target=1e9, step=0.2, tau=0.3e-6, cycles=200):
    """Cycle frequencies that approach target from step below it with time constant tau after start."""
    ends = start + 20e-9 * np.arange(1, cycles + 1)
    frequency = target * (1 - step * np.exp(-(ends - start) / tau))
    return ends, frequency


def test_settling_of_an_exponential():
    ends, frequency = hop()
    expected = 0.3e-6 * math.log(0.2 / 500e-6)                                 # 1.80 us
    found = model_measure.settling_time(ends, frequency, np.ones(ends.size, bool), 1e9, 1e-6, 500e-6)
    assert found == pytest.approx(expected, abs=20e-9)


def test_a_gated_cycle_counts_as_unsettled():
    ends, frequency = hop()
    enabled = np.ones(ends.size, bool)
    enabled[150] = False
    found = model_measure.settling_time(ends, frequency, enabled, 1e9, 1e-6, 500e-6)
    assert found == pytest.approx(ends[150] - 1e-6)


def test_settling_from_above_matches_from_below():
    ends, below = hop()
    above = 2e9 - below
    enabled = np.ones(ends.size, bool)
    assert model_measure.settling_time(ends, above, enabled, 1e9, 1e-6, 500e-6) == pytest.approx(
        model_measure.settling_time(ends, below, enabled, 1e9, 1e-6, 500e-6))


def test_a_hop_that_never_settles_fails():
    ends, frequency = hop(tau=3e-6)
    with pytest.raises(MeasureError):
        model_measure.settling_time(ends, frequency, np.ones(ends.size, bool), 1e9, 1e-6, 500e-6)


def test_overshoot_above_the_higher_target():
    ends = 1e-6 + 20e-9 * np.arange(1, 101)
    frequency = np.full(ends.size, 1e9)
    frequency[30] = 1.03e9
    enabled = np.ones(ends.size, bool)
    assert model_measure.overshoot_pct(ends, frequency, enabled, 1e9, 1e-6, 4e-6) == pytest.approx(3.0)
    enabled[30] = False
    assert model_measure.overshoot_pct(ends, frequency, enabled, 1e9, 1e-6, 4e-6) == pytest.approx(0.0)


def test_cycle_frequencies_of_a_phase_ramp():
    t = np.linspace(0, 1e-6, 1001)
    phase = 2e6 * t                                                            # 2 MHz above fnom
    ends, frequency = model_measure.cycle_frequencies(t, phase, 1e9, np.array([100e-9, 120e-9, 140e-9]))
    assert np.allclose(ends, [120e-9, 140e-9])
    assert np.allclose(frequency, 1.002e9)


def test_a_reference_edge_past_the_waveform_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        model_measure.cycle_frequencies(t, np.zeros(11), 1e9, np.array([0.5e-6, 1.5e-6]))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def modulated(amplitude, fnom=1e9, tone=10e6, stop=1e-6):
    """Excess phase, in cycles, that moves the edges by amplitude seconds at tone."""
    t = np.linspace(0, stop, 200001)
    return t, -fnom * amplitude * np.sin(2 * np.pi * tone * t)


def test_gate_passes_only_the_edges_while_enabled():
    edges = np.arange(100) * 1e-9
    t = np.array([0, 20e-9, 20.5e-9, 40e-9, 40.5e-9, 100e-9])
    enable = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert model_measure.gated_edges(edges, t, enable, 0.6, 0, 99e-9) == 20
    assert model_measure.gated_edges(edges, t, enable, 0.6, 30e-9, 99e-9) == 11
    assert model_measure.gated_edges(edges, t, 1.2 - enable, 0.6, 0, 99e-9) == 79


def test_a_gate_window_outside_the_enable_fails():
    edges = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        model_measure.gated_edges(edges, [0, 5e-9], [0, 0], 0.6, 0, 9e-9)
    with pytest.raises(MeasureError):
        model_measure.gated_edges(edges, [0, 9e-9], [0, 0], 0.6, 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        model_measure.gated_edges(edges, [0, 9e-9], [0, float("nan")], 0.6, 0, 9e-9)


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    t, phase = modulated(5e-12)
    numbers, edges = model_measure.edge_times(t, phase, 1e9, 0, 1e-6)
    assert model_measure.peak_to_peak(edges) == pytest.approx(10e-12, rel=0.02)


def test_added_jitter_leaves_out_what_both_runs_share():
    t, shared = modulated(20e-12, tone=3e6)
    _, tone = modulated(4e-12)
    quiet = model_measure.edge_times(t, shared, 1e9, 0, 1e-6)
    disturbed = model_measure.edge_times(t, shared + tone, 1e9, 0, 1e-6)
    assert model_measure.added_jitter(quiet, disturbed) == pytest.approx(8e-12, rel=0.03)


def test_jitter_of_too_few_edges_fails():
    with pytest.raises(MeasureError):
        model_measure.peak_to_peak(np.arange(5) * 1e-9)


def test_a_phase_that_runs_backwards_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        model_measure.edge_times(t, -2e9 * t, 1e9, 0, 1e-6)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_log_polynomial_recovers_an_exponential():
    x = np.linspace(0.2, 0.8, 9)
    coefficients, error = model_fit.log_polynomial(x, 3e8 * np.exp(-2 * (x - 0.5) / 0.3), 0.5, 0.3, 3)
    assert np.allclose(coefficients, [math.log(3e8), -2, 0, 0], atol=1e-9)
    assert error < 1e-9


def test_fit_is_extended_by_its_tangent():
    coefficients = [0.0, 1.0, 0.5]                      # ln y = u + u^2 / 2, slope 2 at u = 1
    assert model_fit.evaluate(coefficients, 0.0, 1.0, 3.0) == pytest.approx(math.exp(1.5 + 2 * 2))


def test_a_fit_with_too_few_points_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.log_polynomial([0.1, 0.2, 0.3], [1.0, np.nan, 2.0], 0.2, 0.1, 2)
    with pytest.raises(model_fit.FitError):
        model_fit.log_minimax([0.1, 0.2, 0.3], [1.0, np.nan, 2.0], 0.2, 0.1, 2)


def test_minimax_recovers_an_exponential():
    x = np.linspace(0.2, 0.8, 13)
    coefficients, error = model_fit.log_minimax(x, 3e8 * np.exp(2 * (x - 0.5) / 0.3), 0.5, 0.3, 2)
    assert np.allclose(coefficients, [math.log(3e8), 2, 0], atol=1e-6)
    assert error < 1e-6


def test_minimax_levels_the_error_that_least_squares_leaves_at_a_bend():
    # ln y = |u| by a constant: least squares sits near the mean of the points, which crowd
    # near u = 0, while the minimax constant sits halfway, at 0.5
    u = np.concatenate([np.linspace(-1, 1, 5), np.linspace(-0.1, 0.1, 20)])
    y = np.exp(np.abs(u))
    squares, _ = model_fit.log_polynomial(u, y, 0.0, 1.0, 0)
    coefficients, error = model_fit.log_minimax(u, y, 0.0, 1.0, 0)
    assert squares[0] < 0.2
    assert coefficients[0] == pytest.approx(0.5, abs=1e-3)
    assert error == pytest.approx(math.exp(0.5) - 1, rel=1e-3)


PRESET_SWEEP = np.arange(0.2, 0.86, 0.01)
LADDER = (100.8 + np.arange(64)) / 302.4 * 1.2                   # 0.400 to 0.650 V


def resistance(volts, scale=1.0):
    """200 ohm at 0.5 V, rising by e every 0.25 V, as the switches lose drive towards VDD."""
    return scale * 200.0 * np.exp((np.asarray(volts) - 0.5) / 0.25)


def preset_sweep(ladder=LADDER, held=None, current=None):
    """The DC sweep of the preset at codes 0 and 63. The ladder of code 0 sags with the current that
    code 0 draws through its selector, so the taps hold only where that current is zero."""
    held = {0: ladder[0], 63: ladder[63], **(held or {})}
    currents = {0: (PRESET_SWEEP - held[0]) / resistance(PRESET_SWEEP),
                63: (PRESET_SWEEP - held[63]) / resistance(PRESET_SWEEP, 1.3)}
    currents.update(current or {})
    sag = np.outer(1 - np.arange(64) / 63, currents[0] * 150.0)
    vbp = PRESET_SWEEP + 0.01
    return {"vctrl": PRESET_SWEEP, "preset": currents, "ladder": ladder[:, None] + sag,
            "preset_vbp": (vbp - ladder[0]) / 700e3 + 5e-9, "preset_vbp_level": vbp}


def test_preset_taps_come_from_the_unloaded_ladder():
    preset = model_fit.fit_preset(preset_sweep(), 0.35, 0.70, 1.2)
    assert preset["taps"][0] == pytest.approx(0.400, abs=1e-6)
    assert preset["taps"][63] == pytest.approx(0.650, abs=1e-6)
    assert preset["ratio"] * 1.2 == pytest.approx(LADDER[32], abs=1e-6)
    share = np.polynomial.polynomial.polyval(32 / 63, [preset[f"t{k}"] for k in range(4)])
    assert share * 1.2 == pytest.approx(LADDER[32], abs=1e-6)


def test_preset_resistance_at_both_ends_of_the_ladder():
    preset = model_fit.fit_preset(preset_sweep(), 0.35, 0.70, 1.2)
    for name, scale in (("a", 1.0), ("b", 1.3)):
        coefficients = [preset[f"{name}{k}"] for k in range(6)]
        for volts in (0.35, 0.5, 0.7):
            fitted = model_fit.evaluate(coefficients, preset["vcentre"], preset["vspan"], volts)
            assert fitted == pytest.approx(resistance(volts, scale), rel=0.01)
    assert preset["rbp"] == pytest.approx(700e3, rel=0.01)


def test_a_ladder_that_falls_at_one_code_fails():
    ladder = LADDER.copy()
    ladder[40] = ladder[38]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_preset(preset_sweep(ladder), 0.35, 0.70, 1.2)


def test_a_preset_held_off_its_tap_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_preset(preset_sweep(held={63: LADDER[63] + 5e-3}), 0.35, 0.70, 1.2)


@pytest.mark.parametrize("current", [
    (PRESET_SWEEP - 0.80) / 230.0,                            # no zero inside the window
    (0.400 - PRESET_SWEEP) / 230.0,                           # falls through zero
    np.sin((PRESET_SWEEP - 0.40) * 40.0) / 230.0,             # several zeros
    np.where(PRESET_SWEEP > 0.6, np.nan, PRESET_SWEEP - 0.400),
])
def test_a_preset_without_one_rising_zero_fails(current):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_preset(preset_sweep(current={0: current}), 0.35, 0.70, 1.2)


# ------------------------------------------------------------------------------
# Divider restart
# ------------------------------------------------------------------------------

RESTART_PERIOD = 2e-9


def restart_waves(falls, delay=0.6e-9, setup=0.1e-9, n=10, stop=200e-9):
    """CLK at 500 MHz rising at whole periods, DRST falling at falls, and FB rising delay after CLK edge n - 1
    from the first edge that comes setup or more after each fall."""
    t = np.arange(0, stop, 5e-12)
    clock = np.where((t % RESTART_PERIOD) < RESTART_PERIOD / 2, 1.2, 0.0)
    drst = np.full(t.size, 1.2)
    fb = np.zeros(t.size)
    for fall in falls:
        drst[(t >= fall) & (t < fall + 20e-9)] = 0.0
        first = np.ceil((fall + setup) / RESTART_PERIOD) * RESTART_PERIOD
        rise = first + (n - 1) * RESTART_PERIOD + delay
        fb[(t >= rise) & (t < rise + 2 * RESTART_PERIOD)] = 1.2
    return t, clock, drst, fb


# falls 0.28, 0.16, 0.08 and 0.01 ns ahead of a CLK rise
FALLS = [8e-9 - 0.28e-9, 38e-9 - 0.16e-9, 68e-9 - 0.08e-9, 98e-9 - 0.01e-9]


def test_restart_gives_the_delay_and_brackets_the_setup():
    delay, setup, spread = model_fit.restart_timing(*restart_waves(FALLS), 1.2, 10, RESTART_PERIOD)
    assert delay == pytest.approx(0.6e-9, abs=10e-12)
    assert 0.08e-9 < setup <= 0.16e-9
    assert spread < 10e-12


def test_restart_brackets_the_same_setup_in_either_order():
    later = [8e-9 - 0.01e-9, 38e-9 - 0.08e-9, 68e-9 - 0.16e-9, 98e-9 - 0.28e-9]
    first = model_fit.restart_timing(*restart_waves(FALLS), 1.2, 10, RESTART_PERIOD)
    second = model_fit.restart_timing(*restart_waves(later), 1.2, 10, RESTART_PERIOD)
    assert second[:2] == pytest.approx(first[:2], abs=6e-12)


def test_a_restart_whose_fb_never_rises_fails():
    t, clock, drst, _ = restart_waves(FALLS)
    with pytest.raises(model_fit.FitError):
        model_fit.restart_timing(t, clock, drst, np.zeros(t.size), 1.2, 10, RESTART_PERIOD)


def test_a_restart_that_counts_one_edge_more_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.restart_timing(*restart_waves(FALLS, delay=0.6e-9 + RESTART_PERIOD), 1.2, 10, RESTART_PERIOD)


def test_restarts_that_bracket_no_setup_fail():
    falls = [8e-9 - 0.9e-9, 38e-9 - 0.8e-9, 68e-9 - 0.85e-9]
    with pytest.raises(model_fit.FitError):
        model_fit.restart_timing(*restart_waves(falls), 1.2, 10, RESTART_PERIOD)


def plan(mids):
    """A fit with bands that run at mids (Hz) at mid-window and fall by e every 0.3 V of VBP."""
    found = {"vdd": 1.2, "mid": 0.525, "tuning": {"vctrl": np.array([0.2, 0.9]), "vbp": np.array([0.2, 0.9])},
             "osc": {"vcentre": 0.525, "vspan": 0.3, "o0": 0.0, "o1": 0.0, "o2": 0.0}}
    for band, mid in enumerate(mids):
        found["osc"].update({f"c{band}0": math.log(mid), f"c{band}1": -1.0,
                             **{f"c{band}{k}": 0.0 for k in range(2, 6)}})
    return found


@pytest.mark.parametrize("mids, band", [([520e6, 650e6, 810e6, 1010e6], 3), ([1010e6, 810e6, 650e6, 520e6], 0)])
def test_search_picks_the_nearest_band_in_either_order(mids, band):
    assert model_fit.nearest_band(plan(mids), 20) == [band]


def test_search_can_pick_either_band_within_one_count():
    assert sorted(model_fit.nearest_band(plan([400e6, 999e6, 1001e6, 1400e6]), 20)) == [1, 2]


def test_lock_point_and_gain_of_a_known_curve():
    found = plan([520e6, 650e6, 810e6, 1010e6])
    vbp = model_fit.lock_point(found, 3, 1e9)
    assert vbp == pytest.approx(0.525 + 0.3 * math.log(1.01), abs=1e-6)
    assert model_fit.gain(found, 3, vbp) == pytest.approx(-1e9 / 0.3, rel=1e-4)


def test_a_band_that_cannot_reach_its_target_fails():
    found = plan([520e6, 650e6, 810e6, 1010e6])
    found["osc"]["c01"] = -1e-3                         # nearly flat band 0
    with pytest.raises(model_fit.FitError):
        model_fit.lock_point(found, 0, 1e9)


def test_gain_to_vbp_is_its_share_of_the_gain_to_vctrl():
    found = plan([520e6, 650e6, 810e6, 1010e6])
    found["osc"].update({"g30": 0.45, "g31": -0.1, "g32": 0.0})
    assert model_fit.prop_gain(found, 3, 0.525) == pytest.approx(0.45 * -1010e6 / 0.3, rel=1e-9)
    assert model_fit.prop_gain(found, 3, 0.825) == pytest.approx(0.35 * -1010e6 / math.e / 0.3, rel=1e-9)


def test_share_fit_recovers_a_constant_share():
    coefficients = [math.log(1e9), -1.5, -0.4]
    controls = np.array([0.35, 0.45, 0.55, 0.65])
    u = (controls - 0.5) / 0.25
    gains = 0.4 * (-1.5 - 0.8 * u) / 0.25
    assert np.allclose(model_fit.share_fit(coefficients, 0.5, 0.25, controls, gains), [0.4, 0, 0], atol=1e-9)


@pytest.mark.parametrize("gains", [[1.0, 1.0, 1.0, 1.0], [-1.0, float("nan"), -1.0, -1.0]])
def test_share_fit_fails_on_a_gain_of_the_wrong_sign_or_none(gains):
    with pytest.raises(model_fit.FitError):
        model_fit.share_fit([20.0, -1.0], 0.5, 0.25, [0.35, 0.45, 0.55, 0.65], gains)


def test_vbp_offset_is_read_against_vctrl_and_held_past_the_table():
    found = plan([520e6, 650e6, 810e6, 1010e6])
    found["osc"].update({"o0": -0.004, "o1": 0.002, "o2": 0.0})
    assert model_fit.vbp_offset(found, 0.525) == pytest.approx(-0.004)
    assert model_fit.vbp_offset(found, 0.675) == pytest.approx(-0.003)
    assert model_fit.vbp_offset(found, 2.0) == pytest.approx(-0.002)


def test_damping_takes_the_resistor_through_the_gain_to_vbp():
    point = {"r": 4000.0, "icp": 20e-6, "kv": -5e9, "kp": -2.5e9, "pumps": 1}
    assert model.damping(point, 20, 80e-12) == pytest.approx(0.6325, rel=1e-3)
    assert model.damping({**point, "kp": -5e9}, 20, 80e-12) == pytest.approx(1.2649, rel=1e-3)
    assert model.damping({**point, "pumps": 2}, 20, 80e-12) == pytest.approx(1.2649, rel=1e-3)


def test_vbp_takes_five_halves_in_bands_zero_and_one_four_in_band_two_and_three_in_band_three():
    assert [model.proportional_count(band) for band in range(4)] == [2.5, 2.5, 2, 1.5]
    lines = model.proportional_pumps("up dn").splitlines()
    assert lines[0].startswith("Bband3 b3n 0 ")
    assert sorted(line.split(None, 1)[1] for line in lines[1:]) == [
        "up dn vbp vctrl vdd b1 ppumplow scale=0.5", "up dn vbp vctrl vdd b3n ppump scale=0.5",
        "up dn vbp vctrl vdd vdd ppump scale=1.5"]


def test_gated_outputs_are_found_in_any_order_with_their_shares():
    assert model.proportional_gated(CASES / "pumps_gated_first.spice") == [("dn3", 1.0), ("dn", 1.0)]
    assert model.proportional_gated(CASES / "pumps_band3_first.spice") == [("dn2", 0.5), ("dn", 1.5)]
    assert [model.proportional_count(band, CASES / "pumps_band3_first.spice") for band in range(4)] == [2, 2, 2, 1.5]


@pytest.mark.parametrize("name", ["pumps_full_copies.spice", "pumps_crossed_bias.spice", "pumps_sourcing_up.spice",
                                  "pumps_garbled_halves.spice", "pumps_gated_integrator.spice", "no_such_pumps.spice"])
def test_pumps_without_one_shared_reference_or_with_wrong_inputs_fail(name):
    with pytest.raises(model.ModelError):
        model.proportional_gated(CASES / name)


def test_fit_pumps_take_the_ports_of_their_cells():
    ports = {}
    for cell in ("pumpref", "chargepump", "biasgen"):
        text = (model.ROOT / "circuits" / f"{cell}.spice").read_text()
        ports[cell] = len([port for port in re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()
                           if "=" not in port])
    deck = model_fit.dc_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 1.2, np.array([0.2, 0.21]))
    lines = [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] in ports]
    assert sum(line[-1] == "chargepump" for line in lines) == 2
    assert all(len(line) == ports[line[-1]] + 2 for line in lines)
    outputs = {line[5] for line in lines if line[-1] == "chargepump"}
    assert outputs == {"outu", "outd"} and all(f"VO{name[-1]} {name} vctrl 0" in deck for name in outputs)


@pytest.mark.parametrize("guess, stop, step", [(1e9, 18e-9, 20e-12), (1e8, 162e-9, 1e-8 / 60), (1e6, 300e-9, 312.5e-12)])
def test_ring_runs_hold_sixteen_periods_of_the_guess(guess, stop, step):
    assert model_fit.run_length(guess) == pytest.approx((stop, step), rel=1e-9)


@pytest.mark.parametrize("gain, bend", [(-1.5, -12.0), (-0.8, 0.0)])
def test_kick_curve_recovers_gain_and_bend(gain, bend):
    offsets = [-0.03, -0.01, 0.01, 0.03]
    logs = [20.0 + gain * k * (1 + bend * k) for k in offsets]
    assert model_fit.kick_curve(offsets, logs) == pytest.approx((gain, bend), rel=1e-6, abs=1e-6)


@pytest.mark.parametrize("logs", [[20.0, 20.01, 20.02, 20.03], [20.0, float("nan"), 19.9, 19.8], [20.0, 19.9]])
def test_kick_curve_fails_on_a_rising_garbled_or_short_answer(logs):
    with pytest.raises(model_fit.FitError):
        model_fit.kick_curve([-0.03, -0.01, 0.01, 0.03][:len(logs)], logs)


def test_band_table_packs_two_bits_for_each_n():
    table = model.band_table(plan([520e6, 650e6, 810e6, 1010e6]))
    bands = [(table >> (2 * k)) & 3 for k in range(11)]
    assert bands[0] == 0 and bands[10] == 3                 # N = 10 at 500 MHz, N = 20 at 1.0 GHz
    assert bands == sorted(bands)


# ------------------------------------------------------------------------------
# Answer to VBP from one run
# ------------------------------------------------------------------------------

def test_prop_schedule_steps_after_each_read_window():
    points, windows = model_fit.prop_schedule(1e9, [0.50, 0.52, 0.55, 0.59])
    settle, skip, read = model_fit.PROP_SETTLE, model_fit.PROP_SKIP, model_fit.PROP_READ
    first = 2e-9 + (settle + read) * 1e-9
    ends = [first + k * (skip + read) * 1e-9 for k in range(4)]
    assert np.array(windows) == pytest.approx(np.array([(end - read * 1e-9, end) for end in ends]), rel=1e-12)
    assert points[0] == (0.0, 0.50)
    assert np.array(points[1:]) == pytest.approx(np.array([(ends[0], 0.50), (ends[0] + 20e-12, 0.52), (ends[1], 0.52),
                                                           (ends[1] + 20e-12, 0.55), (ends[2], 0.55),
                                                           (ends[2] + 20e-12, 0.59)]), rel=1e-12)


def piecewise_ring(spans, step=2e-12):
    """Time and a ring's differential output that runs at each (end, frequency) of spans in turn."""
    t = np.arange(0.0, spans[-1][0], step)
    frequency = np.select([t < end for end, _ in spans], [hz for _, hz in spans])
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    return t, np.sin(2 * np.pi * phase + 0.3)


def test_window_frequencies_read_each_span_alone():
    t, wave = piecewise_ring([(10e-9, 1.2e9), (20e-9, 0.8e9), (30e-9, 1.0e9)])
    found = model_fit.window_frequencies(t, wave, [(6e-9, 10e-9), (25.5e-9, 29.9e-9), (15e-9, 20e-9)])
    assert found == pytest.approx([1.2e9, 1.0e9, 0.8e9], rel=1e-4)


def test_window_frequencies_give_nan_for_a_short_window_or_garbled_wave():
    t, wave = piecewise_ring([(10e-9, 1e9)])
    short, past = model_fit.window_frequencies(t, wave, [(5e-9, 6.5e-9), (8e-9, 12e-9)])
    assert math.isnan(short) and math.isnan(past)
    wave[100] = float("nan")
    assert all(math.isnan(value) for value in model_fit.window_frequencies(t, wave, [(5e-9, 10e-9)]))


def fake_prop_run(gain, bend, level, hz):
    """A stand-in for simulate that writes tune.txt of a ring following the deck's PWL on VBP."""
    def simulate(deck, folder, name, environ):
        values = [float(value) for value in re.search(r"(?m)^VP vbpr 0 PWL\((.*)\)$", deck).group(1).split()]
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        t = np.arange(0.0, stop, 2e-12)
        offset = np.interp(t, values[0::2], values[1::2]) - level
        frequency = hz * np.exp(gain * offset * (1 + bend * offset))
        phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * 2e-12)])
        np.savetxt(Path(folder) / "tune.txt", np.column_stack([t, np.sin(2 * np.pi * phase)]))
        return ""
    return simulate


@pytest.mark.parametrize("gain, bend", [(-2.0, -25.0), (-1.2, -60.0)])
def test_prop_point_reads_each_offset_in_its_own_window(tmp_path, monkeypatch, gain, bend):
    monkeypatch.setattr(model_fit, "simulate", fake_prop_run(gain, bend, 0.52, 1e9))
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    found = model_fit.prop_point(environ, tmp_path, 1.2, 3, 0.5, 0.52, 1e9)
    assert found == pytest.approx((gain, bend), rel=2e-3)


def test_prop_point_fails_when_the_ring_stops(tmp_path, monkeypatch):
    def stopped(deck, folder, name, environ):
        t = np.linspace(0.0, 50e-9, 1000)
        np.savetxt(Path(folder) / "tune.txt", np.column_stack([t, np.full(t.size, 0.3)]))
        return ""
    monkeypatch.setattr(model_fit, "simulate", stopped)
    with pytest.raises(model_fit.FitError):
        model_fit.prop_point({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, tmp_path, 1.2, 3, 0.5, 0.52, 1e9)


# ------------------------------------------------------------------------------
# Band search verdicts
# ------------------------------------------------------------------------------

BANDS_20_TO_10 = "11" * 4 + "10" * 4 + "01" * 3


def test_search_verdicts_read_n20_first_from_the_last_search():
    text = f"1000 00000000001 {BANDS_20_TO_10}\n2000 11000000000 {BANDS_20_TO_10}\n"
    verdicts = model_measure.search_verdicts(text)
    assert sorted(verdicts) == list(range(10, 21))
    assert [n for n, failed in verdicts.items() if failed] == [20, 19]


@pytest.mark.parametrize("text", ["", "1000 0000000001 " + BANDS_20_TO_10, "1000 0000000000x " + BANDS_20_TO_10,
                                  "1000 00000000000", "later 00000000000 " + BANDS_20_TO_10])
def test_a_missing_or_garbled_search_line_fails(text):
    with pytest.raises(MeasureError):
        model_measure.search_verdicts(text)


def test_false_fails_are_failed_n_that_a_band_reaches():
    verdicts = {n: n in (10, 19, 20) for n in range(10, 21)}
    reachable = {n: n != 10 for n in range(10, 21)}
    assert model_measure.false_fails(verdicts, reachable) == [19, 20]
    assert model_measure.false_fails({n: False for n in range(10, 21)}, reachable) == []
    with pytest.raises(MeasureError):
        model_measure.false_fails(verdicts, {n: True for n in range(11, 21)})


@pytest.mark.parametrize("bases, unreachable", [((200e6, 250e6, 300e6, 360e6), [20]),
                                                ((2300e6, 2400e6, 2500e6, 2600e6), [10])])
def test_reach_is_judged_inside_the_lock_span(monkeypatch, bases, unreachable):
    # each band falls e-fold in 0.1 V from its base at 0.5 V: 2.72 times the base at the span's
    # bottom (0.40 V) and 0.223 times at its top (0.65 V)
    monkeypatch.setattr(model_fit, "band_frequency",
                        lambda found, band, control: bases[band] * math.exp(-(control - 0.5) * 10))
    reach = model.reachable({"window": [0.35, 0.70]})
    assert [n for n, reached in reach.items() if not reached] == unreachable
