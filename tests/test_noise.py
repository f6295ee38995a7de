# ------------------------------------------------------------------------------
# test_noise.py    known answers for the random-jitter budget
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pitvane import noise
from pitvane import noise_measure
from pitvane.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.geomspace(1e3, 1e9, 601)


# ------------------------------------------------------------------------------
# Jitter from phase noise
# ------------------------------------------------------------------------------

def test_white_frequency_noise_against_its_closed_form():
    # L(f) = A / f^2 gives sigma^2 = 2 A (1/f1 - 1/f2) / (2 pi f0)^2
    level = 1e2 / GRID ** 2
    expected = math.sqrt(2 * 1e2 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise_measure.jitter(GRID, level, 10e3, 25e6, 1e9) == pytest.approx(expected, rel=1e-9)


def test_white_phase_noise_against_its_closed_form():
    level = np.full(GRID.size, 1e-14)
    expected = math.sqrt(2 * 1e-14 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert noise_measure.jitter(GRID, level, 10e3, 25e6, 1e9) == pytest.approx(expected, rel=1e-9)


def test_flicker_frequency_noise_is_exact_between_points():
    # L(f) = B / f^3 integrates to B (1/f1^2 - 1/f2^2) / 2 on a coarse grid too
    coarse = np.geomspace(1e3, 1e9, 7)
    expected = 1e8 * (1 / 10e3 ** 2 - 1 / 25e6 ** 2) / 2
    assert noise_measure.integrate(coarse, 1e8 / coarse ** 3, 10e3, 25e6) == pytest.approx(expected, rel=1e-9)
    assert noise_measure.integrate(coarse, 1e3 / coarse, 10e3, 25e6) == pytest.approx(1e3 * math.log(2500), rel=1e-9)


def test_ring_white_noise_in_phase_noise():
    # constant sensitivity s (rad/C) and white current W at each node: s^2 W for each node
    phases = np.linspace(0, 1, 8, endpoint=False)
    isf = (phases, np.full(8, 2e13))
    table = {"white_p": np.full(8, 1e-22), "white_n": np.full(8, 1e-22), "white_pn": np.zeros(8),
             "flicker_p": np.zeros(8), "flicker_n": np.zeros(8)}
    white, flicker = noise_measure.ring_coefficients(isf, (phases, table), 3)
    assert white == pytest.approx(3 * 2 * (2e13) ** 2 * 1e-22, rel=1e-9)
    assert flicker == 0

    # one-sided spectrum of the frequency over (2 pi f)^2, halved for single sideband
    level = noise_measure.ssb(white / (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(white / (8 * math.pi ** 2 * 1e12), rel=1e-12)


def test_ring_noise_follows_the_sensitivity_where_the_noise_is():
    # noise only in the first half of the cycle, where the sensitivity is 1 and not 3
    phases = (np.arange(256) + 0.5) / 256
    gamma = np.where(phases < 0.5, 1.0, 3.0)
    noisy = np.where(phases < 0.5, 1.0, 0.0)
    table = {"white_p": noisy, "white_n": np.zeros(256), "white_pn": np.zeros(256),
             "flicker_p": noisy, "flicker_n": np.zeros(256)}
    white, flicker = noise_measure.ring_coefficients((phases, gamma), (phases, table), 1)
    assert white == pytest.approx(0.5, rel=0.03)
    assert flicker == pytest.approx(0.25, rel=0.03)


def test_sampled_timing_noise():
    assert noise_measure.sampled_timing(1e-12, 50e6) == pytest.approx(2 * 1e-24 / 50e6, rel=1e-12)
    with pytest.raises(MeasureError):
        noise_measure.sampled_timing(1e-12, 0)


def test_path_timing_adds_in_power():
    assert noise_measure.edge_sigma([1e-3, 2e-3], [1e10, 2e10]) == pytest.approx(math.sqrt(2) * 1e-13, rel=1e-12)
    with pytest.raises(MeasureError):
        noise_measure.edge_sigma([1e-3], [0.0])


def test_slew_of_a_ramp_either_way():
    t = np.linspace(0, 1e-9, 1001)
    assert noise_measure.slew(t, 1.2e9 * t, 0.6, 0.0) == pytest.approx(1.2e9, rel=1e-9)
    assert noise_measure.slew(t, 1.2 - 2.4e9 * t, 0.6, 0.0) == pytest.approx(2.4e9, rel=1e-9)
    with pytest.raises(MeasureError):
        noise_measure.slew(t, 1.2e9 * t, 0.6, 0.9e-9)


@pytest.mark.parametrize("level, low, high", [(1e2 / GRID ** 2, 1e2, 25e6), (1e2 / GRID ** 2, 10e3, 2e9),
                                              (-1e2 / GRID ** 2, 10e3, 25e6)])
def test_a_spectrum_that_does_not_cover_the_band_fails(level, low, high):
    with pytest.raises(MeasureError):
        noise_measure.jitter(GRID, level, low, high, 1e9)


# ------------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ------------------------------------------------------------------------------

PERIOD = 1e-9
CHARGE = 1e-15


def known_gamma(phase):
    return 1.4e13 * np.sin(2 * np.pi * phase) + 3e11


def kick_record(charge=CHARGE, count=20, gap=6):
    """Edges of a ring without kicks and with them: each kick shifts later edges by -Gamma q / (2 pi f),
    and the edge right after it by a further amount that has died away by the settle window."""
    quiet = np.arange(2 * (gap * count + 12)) * PERIOD / 2
    kicks = 5 * PERIOD + np.arange(count) * (gap + 1 / count) * PERIOD
    phases = np.mod(kicks / PERIOD, 1.0)
    kicked = quiet.copy()
    for at, phase in zip(kicks, phases):
        shift = -known_gamma(phase) * charge / (2 * np.pi / PERIOD)
        later = quiet > at
        kicked[later] += shift
        first = np.nonzero(later)[0][:2]
        kicked[first] += 0.3 * shift
    return quiet, kicked, kicks, phases


def test_known_gamma_recovered_from_kicks():
    quiet, kicked, kicks, phases = kick_record()
    rises = quiet[::2]
    found = noise_measure.kick_phases(rises, kicks)
    assert found == pytest.approx(phases, abs=1e-9)
    shifts = noise_measure.kick_shifts(quiet, kicked, kicks, 15e-12)
    gamma = noise_measure.sensitivity(shifts, CHARGE, 1 / PERIOD)
    assert gamma == pytest.approx(known_gamma(phases), rel=1e-6, abs=1e5)


def test_a_charge_twice_as_large_halves_gamma():
    quiet, kicked, kicks, phases = kick_record()
    gamma = noise_measure.sensitivity(noise_measure.kick_shifts(quiet, kicked, kicks, 15e-12), 2 * CHARGE, 1 / PERIOD)
    assert gamma == pytest.approx(known_gamma(phases) / 2, rel=1e-6, abs=1e5)
    assert not np.allclose(gamma, known_gamma(phases), rtol=0.2)


def test_an_earlier_edge_is_a_positive_gamma():
    quiet = np.arange(40) * PERIOD / 2
    kicks = np.array([5.25e-9])
    kicked = np.where(quiet > kicks[0], quiet - 1e-12, quiet)
    gamma = noise_measure.sensitivity(noise_measure.kick_shifts(quiet, kicked, kicks, 15e-12), CHARGE, 1 / PERIOD)
    assert gamma[0] == pytest.approx(2 * np.pi * 1e9 * 1e-12 / 1e-15, rel=1e-9)


def test_rms_and_mean_of_gamma():
    phases = (np.arange(256) + 0.5) / 256
    rms, mean = noise_measure.rms_and_mean(phases, 2 * np.sin(2 * np.pi * phases) + 0.5)
    assert rms == pytest.approx(math.sqrt(2 + 0.25), rel=1e-3)
    assert mean == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_linearity_takes_the_worst_phase(first, second):
    small = np.array([1.0, 1.0, 1.0])
    large = np.array([2.0 + first * 0.1, 2.0, 2.0 + second * 0.1])
    assert noise_measure.linearity_error(small, large, 2.0) == pytest.approx(0.1, rel=1e-9)


def test_a_kick_record_with_too_few_edges_fails():
    quiet, kicked, kicks, _ = kick_record()
    with pytest.raises(MeasureError):
        noise_measure.kick_shifts(quiet[:6], kicked[:6], kicks[:1], 15e-12)
    with pytest.raises(MeasureError):
        noise_measure.kick_shifts(quiet[:30], kicked[:30], kicks[:3], 15e-12)
    with pytest.raises(MeasureError):
        noise_measure.kick_shifts(quiet, kicked[:-1], kicks, 15e-12)


def test_a_kick_outside_the_run_fails():
    with pytest.raises(MeasureError):
        noise_measure.kick_phases(np.arange(5) * PERIOD, [10 * PERIOD])


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_white_and_flicker_recovered():
    frequency = np.geomspace(1e3, 1e9, 49)
    white, flicker = noise_measure.white_and_flicker(frequency, 4e-23 + 3e-16 / frequency, 10e3, 100e6)
    assert white == pytest.approx(4e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)


def test_cross_spectrum_of_equal_and_opposite_currents():
    assert noise_measure.cross_spectrum(1.0, 1.0, 0.0) == pytest.approx(1.0)
    assert noise_measure.cross_spectrum(1.0, 1.0, 4.0) == pytest.approx(-1.0)
    assert noise_measure.cross_spectrum(1.0, 1.0, 2.0) == pytest.approx(0.0)


def test_a_noise_table_reads_as_squared_densities():
    frequency, spectrum = noise.read_spectrum(CASES / "noise_table.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert spectrum == pytest.approx([4e-18, 4e-20, 1e-20, 1e-20])


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("name", ["noise_empty.txt", "noise_garbled.txt", "noise_missing.txt"])
def test_an_empty_or_garbled_noise_table_fails(name):
    with pytest.raises(MeasureError):
        noise.read_spectrum(CASES / name)


@pytest.mark.parametrize("frequency, spectrum", [([], []), ([1e3, 1e4, 1e5], [1e-20, np.nan, 1e-20]),
                                                 ([1e3, 1e4, 1e5], [1e-20, -1e-20, 1e-20])])
def test_a_garbled_spectrum_fails(frequency, spectrum):
    with pytest.raises(MeasureError):
        noise_measure.white_and_flicker(frequency, spectrum, 1e3, 1e5)


def test_a_spectrum_read_on_the_loop_grid():
    frequency = np.geomspace(1e3, 1e9, 13)
    grid = np.geomspace(1e4, 1e8, 9)
    assert noise.on_frequencies(frequency, 1e-10 / frequency, grid) == pytest.approx(1e-10 / grid, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.on_frequencies(frequency, 1e-10 / frequency, np.geomspace(1e2, 1e8, 9))


# ------------------------------------------------------------------------------
# Largest source, pump halves and inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shares, expected", [({"ring": 3.0, "bias": 8.0}, "bias"), ({"bias": 8.0, "ring": 3.0}, "bias"),
                                              ({"ring": 9.0, "bias": 8.0}, "ring"), ({"bias": 8.0, "ring": 9.0}, "ring")])
def test_largest_source_in_either_order(shares, expected):
    assert noise_measure.largest(shares) == expected


def test_no_source_has_no_largest():
    with pytest.raises(MeasureError):
        noise_measure.largest({})


def test_pump_ratio_of_the_fitted_halves():
    pump = {"vcentre": 0.5, "vspan": 0.25, **{f"s{k}": 0.0 for k in range(6)}, **{f"k{k}": 0.0 for k in range(6)}}
    pump.update({"s0": -11.0, "k0": -11.002, "k1": 0.004})
    found = {"pump": pump}
    assert noise.pump_ratio(found, 0.5) == pytest.approx(math.exp(-0.002), rel=1e-12)
    assert noise.pump_ratio(found, 0.75) == pytest.approx(math.exp(0.002), rel=1e-12)


def test_the_vco_must_keep_its_inner_ring_nodes():
    noise.check_inner_nodes({"SIGNOFF_NETLIST": str(CASES / "noise_vco_named.spice")})
    with pytest.raises(noise.NoiseBudgetError, match="A2P"):
        noise.check_inner_nodes({"SIGNOFF_NETLIST": str(CASES / "noise_vco_unnamed.spice")})
    with pytest.raises(noise.NoiseBudgetError):
        noise.check_inner_nodes({"SIGNOFF_NETLIST": str(CASES / "noise_missing.spice")})


def test_a_fit_without_its_pumps_fails():
    with pytest.raises(noise.NoiseBudgetError):
        noise.fit_from_json(CASES / "fit_garbled.json")
