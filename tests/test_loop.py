# ------------------------------------------------------------------------------
# test_loop.py    divider settings and loop figures on known waveforms
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from pitvane import loop, measure, runs

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("n, bits, ext", [(20, [0, 0, 1, 0], 0), (16, [0, 0, 0, 0], 0), (10, [0, 1, 0, 0], 1), (15, [1, 1, 1, 0], 1)])
def test_divider_bits(n, bits, ext):
    assert runs.divider_bits(n) == (bits, ext)


def test_divider_has_no_setting_below_eight():
    with pytest.raises(runs.LoopError):
        runs.divider_bits(7)


def test_mid_window_at_nominal_supply():
    assert runs.mid_window(1.2) == pytest.approx(0.525)


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------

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
    return data, vdd


def window(data, vdd, count=11):
    return measure.crossings(*data["ref"], vdd / 2)[2:2 + count]


@pytest.mark.parametrize("skew", [30e-12, -45e-12])
def test_window_figures_of_a_locked_run(skew):
    data, vdd = locked(skew)
    found = runs.window_figures(data, vdd, window(data, vdd))
    assert found["phase_error_ps"] == pytest.approx(abs(skew) * 1e12, abs=1.0)
    assert found["ratio"] == pytest.approx(20.0, abs=2e-3)
    assert found["power_mw"] == pytest.approx(3.0, rel=1e-6)


def test_window_figures_see_a_wrong_count():
    data, vdd = locked(0.0, clk_hz=0.95e9)
    assert runs.window_figures(data, vdd, window(data, vdd))["ratio"] == pytest.approx(19.0, abs=2e-3)


def test_window_figures_fail_without_divided_edges():
    data, vdd = locked(0.0)
    t, _ = data["fb"]
    data["fb"] = (t, np.zeros(t.size))
    with pytest.raises(measure.MeasureError):
        runs.window_figures(data, vdd, window(data, vdd))


# ------------------------------------------------------------------------------
# Reference step
# ------------------------------------------------------------------------------

def test_reference_edges_step_after_the_locked_cycles():
    edges = loop.reference_edges(100e-9)
    steps = np.diff(edges)
    assert edges.size == loop.LOCKED + 1 + loop.AFTER
    assert steps[loop.LOCKED - 1] == pytest.approx(20e-9)
    assert steps[loop.LOCKED] == pytest.approx(20e-9 + loop.STEP)
    assert steps[loop.LOCKED + 1] == pytest.approx(20e-9)


def decay(scale, count=loop.AFTER):
    """Phase error after a step: -scale ns at the stepped edge, decaying with 200 ns."""
    return -scale * 1e-9 * np.exp(-np.arange(count) * 20e-9 / 200e-9)


def test_step_disagreement_of_equal_responses_is_zero():
    assert loop.step_disagreement(decay(1.0), decay(1.0)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 0.8), (0.8, 1.0)])
def test_step_disagreement_is_the_largest_difference_either_way(first, second):
    assert loop.step_disagreement(decay(first), decay(second)) == pytest.approx(20.0, rel=1e-6)


def test_step_disagreement_compares_the_shorter_run():
    longer = np.concatenate([decay(1.0), np.full(10, 5e-9)])
    assert loop.step_disagreement(longer, decay(1.0)) == pytest.approx(0.0, abs=1e-9)


def test_step_disagreement_needs_enough_edges():
    with pytest.raises(loop.LoopError):
        loop.step_disagreement(decay(1.0, 10), decay(1.0, 10))


def test_step_disagreement_fails_on_a_gap():
    broken = decay(1.0)
    broken[3] = np.nan
    with pytest.raises(loop.LoopError):
        loop.step_disagreement(broken, decay(1.0))


def test_correction_sign_follows_vctrl():
    ref = loop.reference_edges(100e-9)
    t = np.linspace(0, ref[-1], 2000)
    rising = {"vctrl": (t, 0.5 + 1e-3 * (t > ref[loop.LOCKED + 1]))}
    falling = {"vctrl": (t, 0.5 - 1e-3 * (t > ref[loop.LOCKED + 1]))}
    assert loop.correction_sign(rising, ref) == 1
    assert loop.correction_sign(falling, ref) == 0


# ------------------------------------------------------------------------------
# REF driver and filter start
# ------------------------------------------------------------------------------

def write_waves(path, t, ref, source):
    columns = [t, ref] + [t, np.zeros(t.size)] * (len(loop.WAVES) - 1)
    np.savetxt(path, np.column_stack(columns))
    np.savetxt(str(path) + ".src", np.column_stack([t, source]))


def test_driver_delay_of_a_known_shift(tmp_path):
    t = np.arange(0, 100e-9, 2e-12)
    source = smooth(clock(t, 50e6, 5e-9, 1.2))
    ref = smooth(clock(t, 50e6, 5e-9 + 55e-12, 1.2))
    write_waves(tmp_path / "run.txt", t, ref, source)
    assert loop.driver_delay(tmp_path / "run.txt", 1.2) == pytest.approx(55e-12, abs=1e-12)


def test_driver_delay_fails_when_ref_never_arrives(tmp_path):
    t = np.arange(0, 100e-9, 2e-12)
    write_waves(tmp_path / "run.txt", t, np.zeros(t.size), smooth(clock(t, 50e6, 5e-9, 1.2)))
    with pytest.raises(loop.LoopError):
        loop.driver_delay(tmp_path / "run.txt", 1.2)


def test_driver_delay_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.driver_delay(tmp_path / "none.txt", 1.2)


def test_filter_start_sets_every_capacitor_of_the_filter():
    lines = runs.filter_start(0.5)
    assert "v(xpll.vctrl)=0.5" in lines
    assert lines.count(".1)=0.5") == 65


ENVIRON = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


@pytest.mark.parametrize("solver", ["sparse", "klu"])
def test_loop_deck_names_its_solver(solver):
    deck = runs.pll_deck(ENVIRON, 1.2, 3, 20, 1e-7, "run.txt", control=0.5, solver=solver)
    assert f"\n.options {solver}\n" in deck and deck.count(".options") == 1


def test_loop_deck_solves_on_sparse_unless_asked():
    assert "\n.options sparse\n" in runs.pll_deck(ENVIRON, 1.2, 3, 20, 1e-7, "run.txt", control=0.5)


def test_loop_deck_fails_on_an_unknown_solver():
    with pytest.raises(runs.LoopError):
        runs.pll_deck(ENVIRON, 1.2, 3, 20, 1e-7, "run.txt", control=0.5, solver="gear")


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def divided(clk_hz, wander, count=80):
    """CLK edges and every 20th as FB, 500 ps late and later by wander each period."""
    clk = 0.3e-9 + np.arange(count) / clk_hz
    fb = clk[5::20] + 500e-12 + wander * np.arange(clk[5::20].size)
    return fb, clk


@pytest.mark.parametrize("clk_hz", [0.998e9, 1.0004e9])
def test_ring_frequency_ignores_the_wander_of_fb(clk_hz):
    fb, clk = divided(clk_hz, 10e-12)
    assert loop.ring_frequency(fb, clk, 10e-9, 70e-9) == pytest.approx(clk_hz, rel=1e-9)
    assert 20 * measure.frequency(measure.edges_between(fb, 10e-9, 70e-9)) != pytest.approx(clk_hz, rel=1e-4)


def test_ring_frequency_needs_two_fb_edges():
    fb, clk = divided(1e9, 0.0)
    with pytest.raises(loop.LoopError):
        loop.ring_frequency(fb, clk, 10e-9, 20e-9)


def test_ring_frequency_fails_on_a_lost_clk_edge():
    fb, clk = divided(1e9, 0.0)
    with pytest.raises(loop.LoopError):
        loop.ring_frequency(fb, clk[::2], 0.0, 70e-9)


def fake_ring(monkeypatch, lock, slope):
    """trim_run on a ring whose ln(f) falls by slope a volt and crosses the target at lock."""
    tried = []

    def trim_run(environ, folder, vdd, band, control, index, solvers):
        tried.append(control)
        return loop.TARGET_HZ * math.exp(slope * (control - lock)), np.array([1e-7]), 60e-12

    monkeypatch.setattr(loop, "trim_run", trim_run)
    return tried


def test_trim_takes_one_newton_step_on_an_exact_slope(monkeypatch):
    tried = fake_ring(monkeypatch, 0.512, -5.0)
    control, _, _, error, count = loop.trim({}, None, 1.2, 3, 0.525, -5.0, ["sparse"])
    assert count == 2 and control == pytest.approx(0.512, abs=1e-9) and abs(error) < 1e-9
    assert tried[0] == 0.525


def test_trim_moves_vctrl_up_when_the_ring_runs_fast(monkeypatch):
    tried = fake_ring(monkeypatch, 0.540, -5.0)
    control, _, _, _, _ = loop.trim({}, None, 1.2, 3, 0.525, -2.5, ["sparse"])
    assert tried[1] > tried[0] and control == pytest.approx(0.540, abs=1e-4)


def test_trim_fails_on_a_slope_of_the_wrong_sign(monkeypatch):
    fake_ring(monkeypatch, 0.512, -5.0)
    with pytest.raises(loop.LoopError):
        loop.trim({}, None, 1.2, 3, 0.525, 5.0, ["sparse"])


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def fake_simulator(monkeypatch, failing, start=0.5):
    """simulate that fails on the named solvers, VCTRL starting at start, and records every run."""
    runs_seen = []

    def simulate(deck, folder, name, environ):
        solver = deck.split("\n.options ")[1].split("\n")[0]
        runs_seen.append((name, solver))
        (folder / f"{name}.sp").write_text(deck)
        (folder / f"{name}.log").write_text(solver)
        if solver in failing:
            raise runs.LoopError(f"ngspice failed in {name}")

    def read_wrdata(path, names):
        t = np.array([0.0, 1e-9])
        return {"path": path, "vctrl": (t, np.full(2, start))}

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop.measure, "read_wrdata", read_wrdata)
    return runs_seen


FB = np.array([5e-9, 25e-9, 45e-9])


def test_transistor_run_starts_on_the_first_fb_edge_after_settling(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, [])
    data, first = loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, ["klu", "sparse"])
    assert first == pytest.approx(25e-9) and data["path"].name == "transistor.txt"
    stop = loop.reference_edges(25e-9)[-1] + loop.TAIL
    assert f".tran 5p {stop:.12g} " in (tmp_path / "transistor.sp").read_text()


def test_a_failed_solver_is_dropped_for_every_later_run(monkeypatch, tmp_path):
    seen = fake_simulator(monkeypatch, ["klu"])
    solvers = ["klu", "sparse"]
    loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, solvers)
    loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, solvers)
    assert seen == [("transistor", "klu"), ("transistor", "sparse"), ("transistor", "sparse")]
    assert solvers == ["sparse"] and (tmp_path / "transistor_klu.log").read_text() == "klu"


def test_a_run_that_no_solver_solves_fails(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, ["klu", "sparse"])
    with pytest.raises(runs.LoopError):
        loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, ["klu", "sparse"])


@pytest.mark.parametrize("start", [0.5 + 2e-3, 0.5 - 2e-3, 0.86])
def test_a_run_that_starts_away_from_its_vctrl_fails(monkeypatch, tmp_path, start):
    seen = fake_simulator(monkeypatch, [], start=start)
    with pytest.raises(runs.LoopError):
        loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, ["klu", "sparse"])
    assert seen == [("transistor", "klu"), ("transistor", "sparse")]


def test_a_start_within_the_limit_stands(monkeypatch, tmp_path):
    seen = fake_simulator(monkeypatch, [], start=0.5 + 0.5e-3)
    loop.transistor_run(ENVIRON, tmp_path, 1.2, 3, 0.5, FB, 60e-12, ["klu", "sparse"])
    assert seen == [("transistor", "klu")]
