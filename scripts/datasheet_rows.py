# ------------------------------------------------------------------------------
# datasheet_rows.py    row table of the datasheet from sign-off values
# ------------------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BEGIN = ".. rows-begin"
END   = ".. rows-end"

CORNERS = ("tt", "slow", "fast")

# Where each bench's figures come from
SOURCES = {
    "osc":     "extracted",
    "divider": "extracted",
    "bias":    "schematic",
    "ring":    "extracted",
    "loop":    "extracted",
    "pfdcp":   "schematic",
    "preset":  "schematic",
    "vcmp":    "schematic",
    "restart": "schematic",
    "model":   "model",
    "logic":   "RTL",
    "flow":    "routed logic",
}


class RowsError(Exception):
    pass


def load_config(path):
    """Rows of a configuration and of every file that it includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    rows = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(ROOT / name)
    return rows + config.get("spec", [])


def load_values(path):
    """Worst value of each row at each corner, from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no values file {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path} has no row, where and value columns")
        values = {}
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RowsError(f"{path}: value {record['value']!r} of {record['row']} is not a number")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise RowsError(f"{path} holds no values")
    return values


def worst(row, found):
    """The value of a corner's samples that lies furthest towards the row's bounds."""
    if "min" in row and "max" in row:
        centre = (row["min"] + row["max"]) / 2
        return max(found, key=lambda value: abs(value - centre))
    if "min" in row:
        return min(found)
    return max(found)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = ", ".join(parts) if parts else "none"
    return text + " (stretch)" if row.get("stretch") else text


def status(row, corner_values):
    if not corner_values:
        return "not measured"
    flat = [value for found in corner_values.values() for value in found]
    held = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in flat)
    if "min" not in row and "max" not in row:
        return "recorded"
    verdict = "met" if held else "missed"
    return verdict + (" (stretch)" if row.get("stretch") else "")


def number(value, digits=4):
    if value == 0 or 0.01 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.3g}"


def table(rows, values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 30 9 9 9 14 12 12",
        "",
        "   * - Row",
        "     - Figure",
        "     - tt",
        "     - slow",
        "     - fast",
        "     - Limit",
        "     - From",
        "     - Status",
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        corner_values = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = corner_values.get(corner)
            # a band of two bounds, such as a ratio, needs its last digits
            digits = 6 if "min" in row and "max" in row else 4
            cells.append(number(worst(row, found), digits) if found else "")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines += [
            f"   * - {row['name']}",
            f"     - {row.get('about', row['figure'])}{unit}",
            *[f"     - {cell}" for cell in cells],
            f"     - {limit_text(row)}",
            f"     - {SOURCES.get(bench, bench)}",
            f"     - {status(row, corner_values)}",
        ]
    return lines


def splice(document, lines, begin=BEGIN, end=END):
    text = Path(document).read_text()
    if begin not in text or end not in text:
        raise RowsError(f"{document} has no {begin} and {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main(arguments):
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        raise RowsError("usage: datasheet_rows.py DOCUMENT CONFIG VALUES [CONFIG VALUES ...]")
    document = arguments[0]
    lines = []
    for config, values_file in zip(arguments[1::2], arguments[2::2]):
        lines += table(load_config(config), load_values(values_file))[0 if not lines else 12:]
    Path(document).write_text(splice(document, lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RowsError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        sys.exit(1)
