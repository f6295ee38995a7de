# ------------------------------------------------------------------------------
# test_datasheet_rows.py    datasheet row table from sign-off values
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_rows  # noqa: E402


def row_cells(lines, name):
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


# Known answers
def test_worst_sample_of_each_corner():
    values = datasheet_rows.load_values(CASES / "values_rows.csv")
    row = {"name": "static_phase_error", "figure": "pfdcp.phase_error_ps", "max": 60, "unit": "ps"}
    cells = row_cells(datasheet_rows.table([row], values), "static_phase_error")
    assert cells[1:4] == ["29.7", "38.8", ""]
    assert cells[5:] == ["schematic", "met"]


def test_worst_of_two_bounds_either_side():
    values = datasheet_rows.load_values(CASES / "values_rows.csv")
    row = {"name": "lock_corners_ratio", "figure": "loop.ratio", "min": 19.999, "max": 20.001}
    cells = row_cells(datasheet_rows.table([row], values), "lock_corners_ratio")
    assert cells[1:4] == ["20.0004", "19.9981", "20.0011"]
    assert cells[4] == "≥ 19.999, ≤ 20.001"
    assert cells[6] == "missed"


def test_worst_in_both_orders():
    row = {"max": 60}
    assert datasheet_rows.worst(row, [7.1, 38.8]) == datasheet_rows.worst(row, [38.8, 7.1]) == 38.8
    row = {"min": 1000}
    assert datasheet_rows.worst(row, [1451.7, 3361.1]) == datasheet_rows.worst(row, [3361.1, 1451.7]) == 1451.7


def test_row_without_values():
    row = {"name": "monitor_quiet", "figure": "model.false_flags", "max": 0}
    cells = row_cells(datasheet_rows.table([row], {}), "monitor_quiet")
    assert cells[1:4] == ["", "", ""] and cells[6] == "not measured"


# Inputs that must fail
def test_garbled_value_fails():
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.load_values(CASES / "values_garbled.csv")


def test_missing_values_fail():
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.load_values(CASES / "values_missing.csv")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("Title\n=====\n")
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.splice(document, ["   * - row"])
