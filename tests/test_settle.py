# ------------------------------------------------------------------------------
# test_settle.py    release, start phase and figures of the settling run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pitvane import measure, runs, settle

VDD = 1.2
STEP = 10e-12


def square(t, rises, period):
    """A clock that is high for half a period after each rising edge."""
    wave = np.zeros(t.size)
    for rise in rises:
        wave[(t >= rise) & (t < rise + period / 2)] = VDD
    return np.convolve(wave, np.ones(3) / 3, mode="same")


def waves(output_hz=1.0e9, fall=645e-9, fb_first=3e-9, stop=1.0e-6, glitch=True):
    """REF at 50 MHz from 5 ns, FB from a constant output frequency, HOLD falling at fall."""
    t = np.arange(0, stop, STEP)
    ref_rises = 5e-9 + np.arange(round(stop * runs.REF_HZ) + 1) / runs.REF_HZ
    fb_period = runs.DIVIDE / output_hz
    fb_rises = fb_first + fb_period * np.arange(round(stop / fb_period) + 1)
    hold = np.where(t < fall, VDD, 0.0)
    if glitch:
        hold[(t > 10e-12) & (t < 30e-12)] = 0.0
    return {
        "ref": (t, square(t, ref_rises, 1 / runs.REF_HZ)),
        "fb": (t, square(t, fb_rises, fb_period)),
        "hold": (t, hold),
        "vctrl": (t, np.full(t.size, 0.5)),
        "ph": (t, (output_hz - runs.TARGET_HZ) * t),
        "tclk_en": (t, np.zeros(t.size)),
        "lock": (t, np.zeros(t.size)),
    }


# ------------------------------------------------------------------------------
# Release
# ------------------------------------------------------------------------------

def test_release_skips_the_drivers_first_glitch():
    fall, first = settle.release(waves(), VDD)
    assert fall == pytest.approx(645e-9, abs=2 * STEP)
    assert first == pytest.approx(665e-9, abs=2 * STEP)


def test_release_fails_when_hold_never_falls():
    data = waves()
    t, _ = data["hold"]
    data["hold"] = (t, np.full(t.size, VDD))
    with pytest.raises(runs.LoopError):
        settle.release(data, VDD)


# ------------------------------------------------------------------------------
# Start phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output_hz", [0.95e9, 1.05e9])
def test_shifted_phase_puts_fb_ahead_of_ref_by_the_start_error(output_hz):
    data = waves(output_hz)
    fall, first = settle.release(data, VDD)
    divided = settle.shifted(0.0, data, VDD, fall, first)

    # The same oscillator started from the new divided phase: every FB edge
    # moves by -divided FB periods.
    fb_period = runs.DIVIDE / output_hz
    fb = 3e-9 + fb_period * np.arange(60) - divided * fb_period
    nearest = fb[np.argmin(np.abs(fb - first))]
    assert first - nearest == pytest.approx(settle.START_ERR, abs=5 * STEP)
    assert not np.any((fb > fall) & (fb < nearest - 1e-12))


def test_shifted_phase_fails_without_fb_edges():
    data = waves()
    t, _ = data["fb"]
    data["fb"] = (t, np.zeros(t.size))
    fall, first = settle.release(data, VDD)
    with pytest.raises(runs.LoopError):
        settle.shifted(0.0, data, VDD, fall, first)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_locked_window():
    data = waves(output_hz=1.0e9, fb_first=5e-9 + 40e-12, stop=1.2e-6)
    found = settle.figures(data, VDD, 645e-9, 1.2e-6)
    assert found["settle_phase_error_ps"] == pytest.approx(40.0, abs=11.0)
    assert found["settle_ratio"] == pytest.approx(20.0, abs=1e-6)


def test_figures_see_a_wrong_ratio():
    # FB aligned with REF at the window's start, then drifting by 1 %
    period = runs.DIVIDE / 1.01e9
    data = waves(output_hz=1.01e9, fb_first=805e-9 - 40 * period, stop=1.2e-6)
    found = settle.figures(data, VDD, 645e-9, 1.2e-6)
    assert found["settle_ratio"] == pytest.approx(20.2, abs=1e-6)


def test_figures_fail_on_a_short_run():
    data = waves(stop=0.3e-6)
    with pytest.raises((runs.LoopError, measure.MeasureError)):
        settle.figures(data, VDD, 100e-9, 1.2e-6)


# ------------------------------------------------------------------------------
# Settling figures
# ------------------------------------------------------------------------------

def clock(t, rises, period, edge=20e-12):
    """A clock of straight 20 ps edges whose rising edges cross VDD/2 exactly at rises."""
    points, levels = [], []
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2, rise + period / 2 + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points, levels, left=0.0)


def decaying(tau, fall=645e-9, stop=4.0e-6):
    """REF at 50 MHz from 5 ns and FB off it by -2 ns exp(-t / tau) + 15 ps from the first edge after HOLD falls."""
    t = np.arange(0, stop, STEP)
    ref_rises = 5e-9 + np.arange(round(stop * runs.REF_HZ) + 1) / runs.REF_HZ
    since = np.maximum(ref_rises - 665e-9, 0.0)
    errors = -2e-9 * np.exp(-since / tau) + 15e-12
    return {
        "ref": (t, clock(t, ref_rises, 1 / runs.REF_HZ)),
        "fb": (t, clock(t, ref_rises + errors, 1 / runs.REF_HZ)),
        "hold": (t, np.where(t < fall, VDD, 0.0)),
        "vctrl": (t, np.full(t.size, 0.5)),
        "ph": (t, np.zeros(t.size)),
        "tclk_en": (t, np.zeros(t.size)),
        "lock": (t, np.zeros(t.size)),
    }, ref_rises, errors


@pytest.mark.parametrize("tau", [0.4e-6, 0.8e-6])
def test_settling_figures_of_a_known_decay(tau):
    data, ref_rises, errors = decaying(tau)
    found = settle.figures(data, VDD, 645e-9, 4.0e-6)
    assert found["settle_tail_ns"] == pytest.approx(tau * 1e9, rel=0.03)

    # 2 ns exp(-t / tau) less 15 ps passes 100 ps at tau ln(2000 / 115) after the edge at 665 ns
    last = ref_rises[ref_rises <= 665e-9 + tau * np.log(2000 / 115)][-1]
    assert found["settle_lock_us"] == pytest.approx(last * 1e6, abs=1e-5)
    window = errors[ref_rises > 4.0e-6 - 20.5 / runs.REF_HZ][:20]
    assert found["settle_phase_error_ps"] == pytest.approx(np.abs(window).max() * 1e12, abs=0.5)


def test_settling_tail_is_nan_when_no_decay_fits(capsys):
    data = waves(output_hz=1.0e9, fb_first=5e-9 + 40e-12, stop=1.2e-6)
    found = settle.figures(data, VDD, 645e-9, 1.2e-6)
    assert np.isnan(found["settle_tail_ns"]) and np.isnan(found["settle_lock_us"])
    assert "no tail time constant" in capsys.readouterr().err
