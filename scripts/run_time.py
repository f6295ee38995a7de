# ------------------------------------------------------------------------------
# run_time.py    run-time table of the datasheet from a sign-off folder
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import datasheet_rows

BEGIN = ".. runtime-begin"
END   = ".. runtime-end"

CORNERS = ("tt", "slow", "fast")


class RunTimeError(Exception):
    pass


def run_minutes(folder):
    """Wall time of one run, from the first to the last file written in its folder."""
    times = [entry.stat().st_mtime for entry in Path(folder).rglob("*") if entry.is_file()]
    if len(times) < 2:
        raise RunTimeError(f"{folder} holds fewer than two files")
    return (max(times) - min(times)) / 60


def corner_of(run):
    """The corner a run folder belongs to: tt, slow_sample_3 and fast_temp_-40 give tt, slow, fast."""
    corner = run.split("_")[0]
    if corner not in CORNERS:
        raise RunTimeError(f"run folder {run} names no corner")
    return corner


def bench_times(spec):
    """Minutes and run count of each bench at each corner, under a folder laid out as spec/BENCH/RUN."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimeError(f"no folder {spec}")
    times = {}
    for bench in sorted(entry for entry in spec.iterdir() if entry.is_dir()):
        for run in sorted(entry for entry in bench.iterdir() if entry.is_dir()):
            minutes, count = times.setdefault(bench.name, {}).get(corner_of(run.name), (0.0, 0))
            times[bench.name][corner_of(run.name)] = (minutes + run_minutes(run), count + 1)
    if not times:
        raise RunTimeError(f"{spec} holds no bench runs")
    return times


def fault_times(folder):
    """bench_times of each planted fault's run, keyed by the fault's name."""
    faults = Path(folder) / "faults"
    if not faults.is_dir():
        return {}
    return {fault.name: bench_times(fault / "run" / "spec") for fault in sorted(faults.iterdir()) if fault.is_dir()}


def table(times, faults):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 15 15 15 15",
        "",
        "   * - Bench (runs a corner)",
        *[f"     - {corner}" for corner in CORNERS],
        "     - All (minutes)",
    ]
    named = [(bench, found) for bench, found in times.items()]
    named += [(f"{bench} under fault {fault}", found) for fault, benches in faults.items() for bench, found in benches.items()]
    total = 0.0
    for name, found in sorted(named, key=lambda item: -sum(minutes for minutes, _ in item[1].values())):
        cells = [f"{found[corner][0]:.1f} ({found[corner][1]})" if corner in found else "" for corner in CORNERS]
        whole = sum(minutes for minutes, _ in found.values())
        total += whole
        lines += [f"   * - {name}", *[f"     - {cell}".rstrip() for cell in cells], f"     - {whole:.1f}"]
    lines += ["   * - All benches", "     -", "     -", "     -", f"     - {total:.1f}"]
    return lines


def splice(document, lines):
    try:
        return datasheet_rows.splice(document, lines, BEGIN, END)
    except datasheet_rows.RowsError as error:
        raise RunTimeError(str(error))


def main(arguments):
    if len(arguments) != 2:
        raise RunTimeError("usage: run_time.py DOCUMENT SIGNOFF_FOLDER")
    document, folder = arguments
    lines = table(bench_times(Path(folder) / "spec"), fault_times(folder))
    Path(document).write_text(splice(document, lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunTimeError, OSError) as error:
        print(f"run_time: {error}", file=sys.stderr)
        sys.exit(1)
