# ------------------------------------------------------------------------------
# test_monitor.py    monitor flags and verdicts on made-up event records
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pitvane import model, model_fit, monitor_measure
from pitvane.measure import MeasureError
from test_model import plan

NAMES = ["preset_d", "hold_d", "tclk_en_d", "lock_d", "ref_flag_d", "freq_flag_d", "lol_d", "busy_d"]
CODES = "!\"#$%&'("

# A made-up record in ngspice's form: a start, a hop, a loss of lock and a
# stop of REF, with FREQ_FLAG rising in and out of lock
QUIET_CHANGES = """\
$dumpvars
0!
0"
0#
0$
0%
0&
0'
0(
$end
#20
1!
1"
#625031
0!
#645031
0"
#1405031
1&
#2685030
0&
#6545021
1#
1$
#8205021
0$
#8965030
1&
#10245030
0&
#14005021
1$
#15005030
1&
0$
1'
#16005030
1%
0#
#16165030
0%
#16285030
0&
#17005030
1&
1$
#17645030
0&
"""


def record(folder, changes=QUIET_CHANGES, names=NAMES):
    """Write a record of the given changes under the given names, and return its path."""
    head = ["$timescale 1 ps $end"]
    head += [f"$var wire 1 {CODES[index]} {name} $end" for index, name in enumerate(names)]
    path = folder / "logic.vcd"
    path.write_text("\n".join(head) + "\n$enddefinitions $end\n" + changes)
    return path


def quiet(folder):
    found = monitor_measure.read_vcd(record(folder), NAMES)
    return {name[:-2]: trace for name, trace in found.items()}


# ------------------------------------------------------------------------------
# Event record
# ------------------------------------------------------------------------------

def test_record_holds_each_change_in_seconds(tmp_path):
    events = quiet(tmp_path)
    times, levels = events["lock"]
    assert times[1] == pytest.approx(6.545021e-6) and levels[1] == 1
    assert monitor_measure.level_at(events["lock"], 7e-6) == 1
    assert monitor_measure.level_at(events["lock"], 8.3e-6) == 0
    assert monitor_measure.level_at(events["preset"], 0.0) == 0


@pytest.mark.parametrize("scale, stamp", [("1 ps", 6540000), ("10 ns", 654), ("100 fs", 65400000)])
def test_each_timescale_gives_the_same_times(tmp_path, scale, stamp):
    text = (f"$timescale {scale} $end\n$var wire 1 $ lock_d $end\n$enddefinitions $end\n"
            f"$dumpvars\n0$\n$end\n#{stamp}\n1$\n")
    (tmp_path / "coarse.vcd").write_text(text)
    times, levels = monitor_measure.read_vcd(tmp_path / "coarse.vcd", ["lock_d"])["lock_d"]
    assert times == pytest.approx([0, 6.54e-6]) and list(levels) == [0, 1]


def test_rises_and_falls_of_a_flag(tmp_path):
    events = quiet(tmp_path)
    assert monitor_measure.rises(events["freq_flag"], 0, 20e-6) == pytest.approx([1.405031e-6, 8.96503e-6,
                                                                                15.00503e-6, 17.00503e-6])
    assert monitor_measure.falls(events["freq_flag"], 0, 20e-6) == pytest.approx([2.68503e-6, 10.24503e-6,
                                                                                16.28503e-6, 17.64503e-6])
    assert monitor_measure.rises(events["freq_flag"], 8.96503e-6, 16e-6) == pytest.approx([15.00503e-6])


def test_a_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        monitor_measure.read_vcd(record(tmp_path, QUIET_CHANGES.replace("0(", "1?", 1)), NAMES)


def test_a_record_without_a_signal_fails(tmp_path):
    changes = QUIET_CHANGES.replace("0(\n", "", 1)
    with pytest.raises(MeasureError, match="busy_d"):
        monitor_measure.read_vcd(record(tmp_path, changes, NAMES[:-1]), NAMES)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        monitor_measure.read_vcd(tmp_path / "no_such_record.vcd", NAMES)


def test_an_unknown_level_inside_the_span_fails(tmp_path):
    changes = QUIET_CHANGES.replace("#8965030\n1&", "#8965030\nx$\n1&", 1)
    found = monitor_measure.read_vcd(record(tmp_path, changes), NAMES)
    events = {name[:-2]: trace for name, trace in found.items()}
    assert monitor_measure.rises(events["lock"], 0, 8.5e-6).size == 1
    with pytest.raises(MeasureError):
        monitor_measure.flag_counts(events, 1e-7, 18e-6)


# ------------------------------------------------------------------------------
# Quiet run
# ------------------------------------------------------------------------------

def test_flags_in_and_out_of_lock_are_counted_apart(tmp_path):
    # REF_FLAG once, LOL once, FREQ_FLAG twice with LOCK high on one side, twice with LOCK low
    assert monitor_measure.flag_counts(quiet(tmp_path), 1e-7, 18e-6) == (4, 2)
    assert monitor_measure.flag_counts(quiet(tmp_path), 8.2e-6, 14e-6) == (0, 1)


def test_a_flag_rising_as_lock_falls_counts_in_lock(tmp_path):
    events = quiet(tmp_path)
    events["lock"] = (np.array([0, 6e-6, 9e-6]), np.array([0, 1, 0]))
    events["freq_flag"] = (np.array([0, 9e-6]), np.array([0, 1]))
    assert monitor_measure.flag_counts(events, 1e-7, 18e-6)[0] == 3
    events["lock"] = (np.array([0, 6e-6, 8.9e-6]), np.array([0, 1, 0]))
    assert monitor_measure.flag_counts(events, 1e-7, 18e-6)[0] == 2


def test_time_in_lock_sums_each_stretch(tmp_path):
    # LOCK high for 1.66, 1.000009 and 0.99497 us
    assert monitor_measure.time_high(quiet(tmp_path)["lock"], 1e-7, 18e-6) == pytest.approx(3.654979e-6, abs=1e-12)
    assert monitor_measure.time_high(quiet(tmp_path)["lock"], 7e-6, 7.5e-6) == pytest.approx(0.5e-6)


def test_a_record_without_lock_fails(tmp_path):
    events = quiet(tmp_path)
    del events["lock"]
    with pytest.raises(MeasureError):
        monitor_measure.flag_counts(events, 1e-7, 18e-6)


# ------------------------------------------------------------------------------
# Band forced wrong
# ------------------------------------------------------------------------------

def trace(*changes):
    """A trace from (time, level) pairs, low from zero until the first."""
    return np.array([0.0] + [at for at, _ in changes]), np.array([0] + [level for _, level in changes])


def window_events(flag_at=None, lock_at=6.5e-6):
    flag = trace((flag_at, 1)) if flag_at else trace()
    return {"lock": trace((lock_at, 1), (flag_at + 20e-9, 0)) if flag_at else trace((lock_at, 1)),
            "freq_flag": flag, "lol": trace((flag_at + 20e-9, 1)) if flag_at else trace(),
            "busy": trace((flag_at + 20e-9, 1)) if flag_at else trace()}


def test_flag_within_the_limit_passes_with_its_delay():
    failures, figures = monitor_measure.window_verdict(window_events(9.2e-6), 8.2e-6, 2.64e-6, 11e-6)
    assert failures == []
    assert figures["freq_flag_us"] == pytest.approx(1.0) and figures["lol_us"] == pytest.approx(1.02)


@pytest.mark.parametrize("events, message", [(window_events(10.9e-6), "did not rise within 2.64 us"),
                                             (window_events(), "did not rise"),
                                             (window_events(9.2e-6, lock_at=8.3e-6), "LOCK was low"),
                                             (window_events(8e-6), "already high")])
def test_a_late_missing_or_unlocked_flag_fails(events, message):
    failures, _ = monitor_measure.window_verdict(events, 8.2e-6, 2.64e-6, 11e-6)
    assert any(message in failure for failure in failures)


def test_a_run_shorter_than_the_limit_fails():
    with pytest.raises(MeasureError):
        monitor_measure.window_verdict(window_events(9.2e-6), 8.2e-6, 2.64e-6, 10e-6)


@pytest.mark.parametrize("mids, used, farthest", [([520e6, 650e6, 810e6, 1010e6], 3, 0),
                                                  ([1010e6, 810e6, 650e6, 520e6], 0, 3)])
def test_fault_takes_the_band_farthest_from_the_target(mids, used, farthest):
    found = plan(mids)
    assert model_fit.nearest_band(found, 20) == [used]
    assert model.farthest_band(found, 20) == farthest


@pytest.mark.parametrize("band, gates", [(0, ["force_low", "force_low"]), (2, ["force_low", "force_high"]),
                                         (1, ["force_high", "force_low"])])
def test_forced_band_drives_each_bit_of_the_oscillator(band, gates):
    lines = model.band_force(band)
    assert any(line.startswith("Afault one lock_d ") for line in lines)
    for bit, gate in enumerate(gates):
        line = next(line for line in lines if line.startswith(f"Aforce{bit} "))
        assert line.endswith(f"osc_b{bit}_d {gate}")
        assert ("~fault_d" in line) == (gate == "force_low")


# ------------------------------------------------------------------------------
# Reference lost and back
# ------------------------------------------------------------------------------

STOP, RESUME, END = 8.195e-6, 10.205e-6, 18.2e-6
PRESET, LOCKED    = 0.526, 0.543
FLAG              = 8.37e-6


def refloss(**changes):
    """A reference loss that meets every condition, with some traces or waveforms replaced."""
    events = {"lock": trace((6.5e-6, 1), (FLAG, 0), (16.2e-6, 1)),
              "tclk_en": trace((6.5e-6, 1), (FLAG, 0), (16.2e-6, 1)),
              "ref_flag": trace((FLAG, 1), (10.3e-6, 0)),
              "preset": trace((20e-12, 1), (0.62e-6, 0), (FLAG, 1), (10.9e-6, 0)),
              "hold": trace((20e-12, 1), (0.64e-6, 0), (FLAG, 1), (10.92e-6, 0))}
    t = np.linspace(0, END, 18201)
    vctrl = np.where((t > FLAG) & (t < 10.9e-6), PRESET + (LOCKED - PRESET) * np.exp(-(t - FLAG) / 38e-9), LOCKED)
    cycles = 50e6 * t
    events.update({name: value for name, value in changes.items() if name in events})
    return dict(events=events, vctrl=(t, changes.get("vctrl", vctrl)), fb_cycles=(t, changes.get("cycles", cycles)),
                stop=STOP, resume=RESUME, end=END, preset=PRESET, tolerance=2e-3, settle=0.32e-6, period=20e-9)


def test_reference_loss_that_meets_every_condition():
    failures, figures = monitor_measure.refloss_verdict(**refloss())
    assert failures == []
    assert figures["flag_ns"] == pytest.approx(175, abs=0.01)
    assert figures["relock_us"] == pytest.approx(5.995)
    assert figures["fb_window_count"] == pytest.approx(64)
    assert figures["vctrl_error_mv"] < 0.01


t_grid = np.linspace(0, END, 18201)


@pytest.mark.parametrize("changes, message", [
    ({"ref_flag": trace()}, "REF_FLAG did not rise"),
    ({"tclk_en": trace((6.5e-6, 1), (FLAG, 0), (9e-6, 1), (9.1e-6, 0), (16.2e-6, 1))}, "TCLK_EN was not low"),
    ({"preset": trace((20e-12, 1), (0.62e-6, 0), (FLAG, 1), (9e-6, 0))}, "PRESET was not high"),
    ({"hold": trace((20e-12, 1), (0.64e-6, 0))}, "HOLD was not high"),
    ({"vctrl": np.where((t_grid > 9e-6) & (t_grid < 10.2e-6), PRESET + 3e-3, PRESET)}, "VCTRL lay 3 mV"),
    ({"vctrl": np.where((t_grid > 9e-6) & (t_grid < 10.2e-6), PRESET - 3e-3, PRESET)}, "VCTRL lay 3 mV"),
    ({"lock": trace((6.5e-6, 1), (FLAG, 0))}, "LOCK did not rise"),
    ({"tclk_en": trace((6.5e-6, 1), (FLAG, 0), (16.0e-6, 1))}, "TCLK_EN rose 200 ns before LOCK"),
    ({"tclk_en": trace((6.5e-6, 1), (FLAG, 0))}, "TCLK_EN did not rise after LOCK"),
    ({"cycles": 50e6 * t_grid + np.where(t_grid > 14e-6, (t_grid - 14e-6) * 50e6 * 2 / 64, 0)}, "outside 64 +- 1"),
    ({"lock": trace((FLAG, 0), (16.2e-6, 1))}, "LOCK and TCLK_EN were not both high"),
])
def test_reference_loss_fails_on_each_broken_condition(changes, message):
    failures, _ = monitor_measure.refloss_verdict(**refloss(**changes))
    assert len(failures) == 1 and message in failures[0], failures


def test_fb_count_reads_the_window_before_tclk_en_rose():
    # FB runs 2/64 fast from 14 us and 2/64 slow after TCLK_EN rose, which the window must not see
    cycles = 50e6 * t_grid + np.where(t_grid > 14e-6, (t_grid - 14e-6) * 50e6 * 2 / 64, 0)
    cycles -= np.where(t_grid > 16.2e-6, (t_grid - 16.2e-6) * 50e6 * 4 / 64, 0)
    _, figures = monitor_measure.refloss_verdict(**refloss(cycles=cycles))
    assert figures["fb_window_count"] == pytest.approx(66, abs=1e-6)


@pytest.mark.parametrize("changes", [{"vctrl": np.where(t_grid > 9e-6, np.nan, PRESET)}, {"stop": 10.3e-6},
                                     {"end": 20e-6}])
def test_a_garbled_or_short_reference_loss_fails(changes):
    arguments = refloss()
    arguments.update({key: value for key, value in changes.items() if key != "vctrl"})
    if "vctrl" in changes:
        arguments["vctrl"] = (t_grid, changes["vctrl"])
    with pytest.raises(MeasureError):
        monitor_measure.refloss_verdict(**arguments)


def test_a_reference_loss_without_its_traces_fails():
    arguments = refloss()
    del arguments["events"]["hold"]
    with pytest.raises(MeasureError):
        monitor_measure.refloss_verdict(**arguments)
