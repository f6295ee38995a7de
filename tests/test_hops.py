# ------------------------------------------------------------------------------
# test_hops.py    hop landing, restart and peak on signals with known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pitvane import model, model_measure
from pitvane.measure import MeasureError

PERIOD = 20e-9


def cycles(start=1e-6, count=100, target=1e9):
    ends = start + PERIOD * np.arange(1, count + 1)
    return ends, np.full(count, target), np.ones(count, bool)


# ------------------------------------------------------------------------------
# Peak
# ------------------------------------------------------------------------------

def test_peak_of_one_hop_against_its_higher_target():
    ends, frequency, enabled = cycles()
    frequency[10] = 1.04e9
    peak, worst = model_measure.hop_peak_pct(ends, frequency, enabled, [(1e-6, 3e-6, 1e9)])
    assert peak == pytest.approx(4.0)
    assert worst == 0


def test_a_hop_below_its_target_reads_negative():
    ends, frequency, enabled = cycles(target=0.97e9)
    assert model_measure.hop_peak_pct(ends, frequency, enabled, [(1e-6, 3e-6, 1e9)])[0] == pytest.approx(-3.0)


@pytest.mark.parametrize("first, second, worst", [(1.01e9, 1.03e9, 1), (1.03e9, 1.01e9, 0)])
def test_peak_picks_the_worst_hop_in_either_order(first, second, worst):
    ends, frequency, enabled = cycles()
    frequency[5] = first
    frequency[60] = second
    hops = [(1e-6, 2e-6, 1e9), (2e-6, 3e-6, 1e9)]
    peak, index = model_measure.hop_peak_pct(ends, frequency, enabled, hops)
    assert peak == pytest.approx(3.0)
    assert index == worst


def test_peak_reads_each_hop_against_its_own_target():
    ends, frequency, enabled = cycles()
    frequency[50:] = 0.5e9
    frequency[70] = 0.52e9                                                 # 4 % above 500 MHz, below 1 GHz
    peak, index = model_measure.hop_peak_pct(ends, frequency, enabled, [(1e-6, 2e-6, 1e9), (2e-6, 3e-6, 0.5e9)])
    assert peak == pytest.approx(4.0)
    assert index == 1


def test_a_gated_cycle_is_left_out_of_the_peak():
    ends, frequency, enabled = cycles()
    frequency[10] = 1.2e9
    enabled[10] = False
    assert model_measure.hop_peak_pct(ends, frequency, enabled, [(1e-6, 3e-6, 1e9)])[0] == pytest.approx(0.0)


@pytest.mark.parametrize("hops", [[], [(5e-6, 6e-6, 1e9)], [(1e-6, 3e-6, 0.0)]])
def test_a_peak_without_hops_cycles_or_target_fails(hops):
    ends, frequency, enabled = cycles()
    with pytest.raises(MeasureError):
        model_measure.hop_peak_pct(ends, frequency, enabled, hops)


def test_a_peak_over_a_not_a_number_fails():
    ends, frequency, enabled = cycles()
    frequency[3] = np.nan
    with pytest.raises(MeasureError):
        model_measure.hop_peak_pct(ends, frequency, enabled, [(1e-6, 3e-6, 1e9)])


# ------------------------------------------------------------------------------
# Landing
# ------------------------------------------------------------------------------

def test_release_error_reads_the_cycle_that_ends_at_the_release():
    ends, frequency, _ = cycles()
    frequency[:20] = 0.978e9                                               # preset cycles, 2.2 % low
    release = ends[19] + 30e-12
    assert model_measure.release_error(ends, frequency, release, 1e9, PERIOD) == pytest.approx(-0.022)


def test_release_error_has_the_sign_of_the_offset():
    ends, frequency, _ = cycles(target=1.011e9)
    assert model_measure.release_error(ends, frequency, ends[40], 1e9, PERIOD) == pytest.approx(0.011)


def test_a_release_between_reference_edges_fails():
    ends, frequency, _ = cycles()
    with pytest.raises(MeasureError):
        model_measure.release_error(ends, frequency, ends[19] + PERIOD / 2, 1e9, PERIOD)


def test_landing_in_codes():
    t = np.linspace(0, 2e-6, 201)
    vctrl = np.where(t < 1e-6, 0.45, 0.5273)                                # preset at 0.5273 V
    assert model_measure.landing_codes(t, vctrl, 1.5e-6, 0.5273 - 2 * 3.97e-3, 3.97e-3) == pytest.approx(2.0)
    assert model_measure.landing_codes(t, vctrl, 0.5e-6, 0.45 + 2 * 3.97e-3, 3.97e-3) == pytest.approx(-2.0)


@pytest.mark.parametrize("release, step", [(3e-6, 4e-3), (1e-6, 0.0)])
def test_a_landing_outside_the_waveform_or_without_a_step_fails(release, step):
    t = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        model_measure.landing_codes(t, np.full(t.size, 0.5), release, 0.5, step)


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------

REFS = 5e-9 + PERIOD * np.arange(20)


def test_restart_error_of_a_late_first_edge():
    release = REFS[5]
    fb = np.array([REFS[3] + 0.1e-9, REFS[6] + 0.6e-9, REFS[7] + 0.6e-9])
    assert model_measure.restart_error(fb, REFS, release, PERIOD) == pytest.approx(0.6e-9)


def test_restart_error_of_an_early_first_edge():
    release = REFS[5]
    fb = np.array([REFS[6] - 0.35e-9, REFS[7]])
    assert model_measure.restart_error(fb, REFS, release, PERIOD) == pytest.approx(-0.35e-9)


def test_a_restart_without_a_later_edge_fails():
    with pytest.raises(MeasureError):
        model_measure.restart_error(np.array([REFS[2]]), REFS, REFS[5], PERIOD)


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------

def test_code_table_places_each_code_by_its_divide():
    codes = [32] * 11
    codes[0], codes[10] = 5, 60
    table = model.code_table(codes)
    assert table & 0x3F == 5
    assert (table >> 60) & 0x3F == 60
    assert (table >> 6) & 0x3F == 32


@pytest.mark.parametrize("codes", [[32] * 10, [32] * 10 + [64], [-1] + [32] * 10])
def test_a_code_table_of_the_wrong_length_or_range_fails(codes):
    with pytest.raises(model.ModelError):
        model.code_table(codes)
