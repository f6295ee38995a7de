# ------------------------------------------------------------------------------
# test_run_time.py    run-time table from sign-off run folders
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_time


def run(folder, seconds):
    """A run folder whose first and last files are seconds apart."""
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", 1000.0), ("run.log", 1000.0 + seconds)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))


def test_minutes_of_a_run(tmp_path):
    run(tmp_path / "r", 150)
    assert run_time.run_minutes(tmp_path / "r") == pytest.approx(2.5)


def test_samples_and_temperatures_add_to_their_corner(tmp_path):
    run(tmp_path / "spec" / "pfdcp" / "slow", 60)
    run(tmp_path / "spec" / "pfdcp" / "slow_sample_1", 120)
    run(tmp_path / "spec" / "osc" / "fast_temp_-40", 30)
    times = run_time.bench_times(tmp_path / "spec")
    assert times["pfdcp"]["slow"] == (pytest.approx(3.0), 2)
    assert times["osc"] == {"fast": (pytest.approx(0.5), 1)}


@pytest.mark.parametrize("first, second", [(60, 600), (600, 60)])
def test_longest_bench_first_in_either_order(tmp_path, first, second):
    run(tmp_path / "spec" / "alpha" / "tt", first)
    run(tmp_path / "spec" / "beta" / "tt", second)
    lines = run_time.table(run_time.bench_times(tmp_path / "spec"), {})
    names = [line.split("- ")[1] for line in lines if line.startswith("   * - ")][1:3]
    assert names == (["beta", "alpha"] if second > first else ["alpha", "beta"])
    assert lines[-1] == f"     - {(first + second) / 60:.1f}"


def test_fault_runs_are_listed(tmp_path):
    run(tmp_path / "spec" / "model" / "tt", 60)
    run(tmp_path / "faults" / "pump" / "run" / "spec" / "model" / "tt", 120)
    lines = run_time.table(run_time.bench_times(tmp_path / "spec"), run_time.fault_times(tmp_path))
    assert "   * - model under fault pump" in lines
    assert lines[-1] == "     - 3.0"


def test_bad_input_fails(tmp_path):
    with pytest.raises(run_time.RunTimeError):
        run_time.bench_times(tmp_path / "missing")
    run(tmp_path / "spec" / "osc" / "typical", 60)
    with pytest.raises(run_time.RunTimeError):
        run_time.bench_times(tmp_path / "spec")
    (tmp_path / "lone").mkdir()
    (tmp_path / "lone" / "run.sp").write_text("x")
    with pytest.raises(run_time.RunTimeError):
        run_time.run_minutes(tmp_path / "lone")


def test_splice_needs_markers(tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text("head\n.. runtime-begin\nold\n.. runtime-end\ntail\n")
    assert "new" in run_time.splice(document, ["new"]) and "old" not in run_time.splice(document, ["new"])
    document.write_text("no markers\n")
    with pytest.raises(run_time.RunTimeError):
        run_time.splice(document, ["new"])
