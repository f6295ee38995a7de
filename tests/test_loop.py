# ------------------------------------------------------------------------------
# test_loop.py    divider settings and loop figures on known waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from pitvane import loop, measure


@pytest.mark.parametrize("n, bits, ext", [(20, [0, 0, 1, 0], 0), (16, [0, 0, 0, 0], 0), (10, [0, 1, 0, 0], 1), (15, [1, 1, 1, 0], 1)])
def test_divider_bits(n, bits, ext):
    assert loop.divider_bits(n) == (bits, ext)


def test_divider_has_no_setting_below_eight():
    with pytest.raises(loop.LoopError):
        loop.divider_bits(7)


def clock(t, frequency, delay, vdd):
    return vdd * (np.sin(2 * np.pi * frequency * (t - delay)) > 0) * 1.0


def smooth(wave):
    return np.convolve(wave, np.ones(5) / 5, mode="same")


def locked(skew, clk_hz=1e9, stop=600e-9):
    """Square REF at 50 MHz, FB skewed from it, CLK and a steady 2.5 mA supply draw."""
    t = np.arange(0, stop, 5e-12)
    vdd = 1.2
    data = {
        "ref": (t, smooth(clock(t, 50e6, 1e-9, vdd))),
        "fb": (t, smooth(clock(t, 50e6, 1e-9 + skew, vdd))),
        "clk": (t, smooth(clock(t, clk_hz, 0.3e-9, vdd))),
        "vctrl": (t, np.full(t.size, 0.5)),
        "supply": (t, np.full(t.size, -2.5e-3)),
    }
    return data, vdd, stop


@pytest.mark.parametrize("skew", [30e-12, -45e-12])
def test_loop_figures_of_a_locked_run(skew):
    data, vdd, stop = locked(skew)
    found = loop.figures(data, vdd, stop, 0.5e-9)
    assert found["phase_error_ps"] == pytest.approx(abs(skew) * 1e12, abs=1.0)
    assert found["ratio"] == pytest.approx(20.0, abs=2e-3)
    assert found["power_mw"] == pytest.approx(3.0, rel=1e-6)


def test_loop_figures_see_a_wrong_count():
    data, vdd, stop = locked(0.0, clk_hz=0.95e9)
    assert loop.figures(data, vdd, stop, 0.5e-9)["ratio"] == pytest.approx(19.0, abs=2e-3)


def test_loop_figures_fail_on_a_short_run():
    data, vdd, _ = locked(0.0, stop=200e-9)
    with pytest.raises((loop.LoopError, measure.MeasureError)):
        loop.figures(data, vdd, 600e-9, 0.5e-9)
