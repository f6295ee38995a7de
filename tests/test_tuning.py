# ------------------------------------------------------------------------------
# test_tuning.py    control points and result lines of the tuning curves
# ------------------------------------------------------------------------------

import pytest

from pitvane import tuning


@pytest.mark.parametrize("vdd, last", [(1.2, 0.70), (1.14, 0.64), (1.26, 0.76)])
def test_controls_span_the_window_at_ten_millivolts(vdd, last):
    points = tuning.controls(vdd)
    assert points[0] == pytest.approx(0.35)
    assert points[-1] == pytest.approx(last)
    assert all(b - a == pytest.approx(0.01) for a, b in zip(points, points[1:]))


def test_result_lines_are_read_whole():
    text = "tune band=3 vctrl=0.52 mhz=1.10123e+03\ntune band=3 vctrl=0.53 mhz=garbled\n"
    assert tuning.ROW.findall(text) == [("3", "0.52", "1.10123e+03")]
