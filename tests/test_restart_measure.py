# ------------------------------------------------------------------------------
# test_restart_measure.py    divider restart figures on made-up waveforms
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pitvane import restart_measure
from pitvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD   = 1.2
EDGE  = 10e-12
TREF  = 20e-9


# ------------------------------------------------------------------------------
# Made-up waveforms
# ------------------------------------------------------------------------------

def toggles(times, start=0):
    """Breakpoints of a logic signal that starts at start and toggles at each time."""
    points, level = [(0.0, start)], start
    for time in sorted(times):
        points += [(time - EDGE / 2, level), (time + EDGE / 2, 1 - level)]
        level = 1 - level
    return points


def bits_for(n):
    if n < 16:
        code, ext = n - 8, 1
    else:
        code, ext = n - 16, 0
    return [(code >> bit) & 1 for bit in range(3)], ext


class Plan:
    """Restarts as the bench runs them: DRST high one reference cycle before each release edge,
    CLK in a burst from phase periods before the edge, FB rises at given deviations."""

    def __init__(self):
        self.drst, self.clk, self.fb = [], [], []
        self.bits = {name: [] for name in ("p0", "p1", "p2", "ext")}
        self.level = {name: 0 for name in self.bits}
        self.release = TREF

    def restart(self, n, frequency, phase, deviation, counts=()):
        period = 1 / frequency
        edge = self.release
        self.drst += [edge - TREF + 1e-9, edge + 1e-9]
        bits, ext = bits_for(n)
        for name, level in zip(("p0", "p1", "p2", "ext"), bits + [ext]):
            if level != self.level[name]:
                self.bits[name].append(edge - TREF + 1e-9)
                self.level[name] = level
        rise = edge - phase * period
        fb = [edge + (n + deviation) * period]
        for count in counts:
            fb.append(fb[-1] + count * period)
        stop = fb[-1] + 1.5 * period
        while rise < stop:
            self.clk += [rise, rise + period / 2]
            rise += period
        self.fb += [time for time in fb for time in (time, time + period)]
        self.release = edge + TREF * np.ceil((stop + 2e-9 - edge) / TREF + 1)

    def data(self):
        stop = self.release
        self.ref = list(np.arange(2, 2 * round(stop / TREF)) * TREF / 2)
        waves = {"ref": toggles(self.ref), "drst": toggles(self.drst), "clk": toggles(self.clk),
                 "fb": toggles(self.fb), **{name: toggles(times) for name, times in self.bits.items()}}
        grid = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()] + [[stop]]))
        found = {}
        for name, points in waves.items():
            t, v = np.array(points).T
            found[name] = (grid, VDD * np.interp(grid, t, v))
        return found


def write(path, data):
    columns = []
    for name in restart_measure.NAMES:
        columns += list(data[name])
    np.savetxt(path, np.array(columns).T)


def chain(deviation=0.3, top_counts=None, skip=None):
    """Eleven restarts at each listed clock and at a 2.4 GHz top, phases spread over the period."""
    plan = Plan()
    for frequency in list(restart_measure.CLOCKS.values()) + [2.4e9]:
        for r, n in enumerate(restart_measure.RATIOS):
            if (frequency, n) == skip:
                continue
            phase = ((4 * r) % 11 + 0.5) / 11
            counts = (n,) if frequency > 2e9 else ()
            if frequency > 2e9 and top_counts is not None:
                counts = (top_counts(n),)
            plan.restart(n, frequency, phase, deviation, counts)
    return plan.data()


def bounded(cycles, n=10, frequency=2.7e9, counts=2):
    """DRST rises at 1 ns with REF low, FB rises once as the cells are set, then after the count."""
    period = 1 / frequency
    fb = [1.8e-9, 1e-9 + (cycles + n) * period]
    for _ in range(counts):
        fb.append(fb[-1] + n * period)
    bits, ext = bits_for(n)
    clk = [0.5 * period + k * period / 2 for k in range(int((fb[-1] + 2 * period) / (period / 2)))]
    waves = {"ref": [(0.0, 0)], "drst": toggles([1e-9]), "clk": toggles(clk),
             "fb": toggles([t for time in [1.2e-9] + fb for t in (time, time + period)][1:], start=1),
             "p0": [(0.0, bits[0])], "p1": [(0.0, bits[1])], "p2": [(0.0, bits[2])], "ext": [(0.0, ext)]}
    stop = fb[-1] + 3 * period
    grid = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()] + [[stop]]))
    return {name: (grid, VDD * np.interp(grid, *np.array(points + [(stop, points[-1][1])]).T))
            for name, points in waves.items()}


# ------------------------------------------------------------------------------
# Restarts
# ------------------------------------------------------------------------------

def test_deviation_of_one_restart():
    plan = Plan()
    plan.restart(13, 1e9, 0.7, 0.3)
    (record,) = restart_measure.restarts(plan.data(), VDD)
    assert record["ratio"] == 13
    assert record["period"] == pytest.approx(1e-9, rel=1e-3)
    assert record["phase"] == pytest.approx(0.7, abs=0.01)
    assert record["deviation"] == pytest.approx(0.3, abs=0.01)


def test_early_restart_reads_negative():
    plan = Plan()
    plan.restart(20, 500e6, 0.2, -0.6)
    (record,) = restart_measure.restarts(plan.data(), VDD)
    assert record["ratio"] == 20
    assert record["deviation"] == pytest.approx(-0.6, abs=0.01)


def test_missing_fb_reads_late():
    plan = Plan()
    plan.restart(10, 1e9, 0.5, 0.2)
    data = plan.data()
    t, _ = data["fb"]
    data["fb"] = (t, np.zeros_like(t))
    (record,) = restart_measure.restarts(data, VDD)
    assert record["deviation"] == restart_measure.MISSING


@pytest.mark.parametrize("order", [(-0.4, 0.7), (0.7, -0.4)])
def test_worst_early_and_late_in_either_order(order):
    plan = Plan()
    for k in range(8):
        plan.restart(10 + k, 1e9, (k + 0.5) / 8, order[k % 2])
    records = restart_measure.restarts(plan.data(), VDD)
    run = restart_measure.restart_figures(records, 1e9)
    assert run["min"] == pytest.approx(-0.4, abs=0.01)
    assert run["max"] == pytest.approx(0.7, abs=0.01)
    assert not run["ok"]


def test_wrong_clock_fails():
    plan = Plan()
    plan.restart(10, 1e9, 0.5, 0.2)
    with pytest.raises(MeasureError):
        restart_measure.restart_figures(restart_measure.restarts(plan.data(), VDD), 500e6)


def test_counts_at_the_top():
    def plan(count):
        made = Plan()
        for r, n in enumerate(restart_measure.RATIOS):
            made.restart(n, 2.4e9, (r + 0.5) / 11, 1.4, (count(n),))
        return restart_measure.restarts(made.data(), VDD)
    assert restart_measure.counts_hold(plan(lambda n: n))
    assert not restart_measure.counts_hold(plan(lambda n: n + 1 if n == 15 else n))
    assert not restart_measure.counts_hold(plan(lambda n: n), after=2)


@pytest.mark.parametrize("spread, covered", [(0.1, 1), (1.0, 8)])
def test_phase_coverage(spread, covered):
    plan = Plan()
    for k in range(8):
        plan.restart(10 + k, 1e9, 0.01 + spread * k / 8, 0.2)
    assert restart_measure.phases_covered(restart_measure.restarts(plan.data(), VDD)) == covered


# ------------------------------------------------------------------------------
# Release and the whole bench
# ------------------------------------------------------------------------------

def test_bounded_release_count():
    cycles, held = restart_measure.bounded_release(bounded(32), VDD)
    assert cycles == pytest.approx(32, abs=0.05)
    assert held


@pytest.mark.parametrize("cycles", [20, 45])
def test_bounded_release_out_of_window(cycles):
    found, held = restart_measure.bounded_release(bounded(cycles), VDD)
    assert found == pytest.approx(cycles, abs=0.05)
    assert not held


def test_bounded_release_without_fb():
    data = bounded(32)
    t, v = data["fb"]
    data["fb"] = (t, np.where(t < 3e-9, v, VDD))
    assert restart_measure.bounded_release(data, VDD) == (restart_measure.MISSING, False)


def test_whole_bench(tmp_path):
    write(tmp_path / "restart", chain())
    write(tmp_path / "bounded", bounded(33))
    found = dict(restart_measure.figures(tmp_path, VDD))
    assert found["restart_ok"] == 1
    assert found["restart_1050_max"] == pytest.approx(0.3, abs=0.01)
    assert found["restart_top_mhz"] == pytest.approx(2400, rel=1e-3)
    assert found["restart_count_ok"] == 1
    assert found["restart_release_ok"] == 1


def test_whole_bench_misses(tmp_path):
    write(tmp_path / "restart", chain(deviation=1.2, top_counts=lambda n: n - 1))
    write(tmp_path / "bounded", bounded(50))
    found = dict(restart_measure.figures(tmp_path, VDD))
    assert found["restart_ok"] == 0
    assert found["restart_error_max"] == pytest.approx(1.2, abs=0.01)
    assert found["restart_count_ok"] == 0
    assert found["release_pulse_ok"] == 0
    assert found["restart_release_ok"] == 0


def test_a_ratio_left_out_fails(tmp_path):
    write(tmp_path / "restart", chain(skip=(750e6, 14)))
    write(tmp_path / "bounded", bounded(33))
    found = dict(restart_measure.figures(tmp_path, VDD))
    assert found["restart_ok"] == 0


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(MeasureError):
        restart_measure.figures(CASES / "restart_garbled", VDD)
    with pytest.raises(MeasureError):
        restart_measure.figures(tmp_path, VDD)
