# ------------------------------------------------------------------------------
# flow.py    logic through the stock OpenROAD flow, and its figures
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT              = Path(__file__).resolve().parent.parent
CONFIG            = ROOT / "flow" / "config.mk"
FIGURES_TCL       = ROOT / "flow" / "figures.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
DESIGN            = "pitvane_logic"
PLATFORM          = "ihp-sg13g2"
FLOW_SECONDS      = 1500
CORES             = 1
SCENES            = ("slow", "fast")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
MARKER     = re.compile(r"^\s*violation type:")
FIGURE     = re.compile(r"^figure (\w+) (\w+) (\S+)\s*$")
POWER      = re.compile(r"^Total(\s+\S+){4}\s+100\.0%\s*$")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

QUERY_NAMES = {
    "setup": SCENES, "hold": SCENES, "late": SCENES, "early": SCENES,
    "unrouted": ("all",), "cells": ("all",), "fill": ("all",), "area": ("all",),
}


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def route_violations(log_text, report_text):
    """DRC violations left by detailed routing: the log's last count, which the report's markers must equal."""
    counts = [int(match.group(1)) for line in log_text.splitlines() if (match := VIOLATIONS.search(line))]
    if not counts:
        raise FlowError("the detailed routing log gives no count of violations")
    markers = sum(1 for line in report_text.splitlines() if MARKER.match(line))
    if markers != counts[-1]:
        raise FlowError(f"the routing log ends at {counts[-1]} violations but its report holds {markers}")
    return counts[-1]


def query_figures(text):
    """figure lines of flow/figures.tcl as {(name, scene): value}; each expected once, nothing else."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise FlowError(f"unparsed figure line: {line!r}")
        name, scene, value = match.groups()
        if scene not in QUERY_NAMES.get(name, ()):
            raise FlowError(f"unknown figure {name} at {scene}")
        if (name, scene) in found:
            raise FlowError(f"figure {name} at {scene} printed twice")
        found[(name, scene)] = number(value, f"{name} at {scene}")
    missing = [f"{name} {scene}" for name, scenes in QUERY_NAMES.items() for scene in scenes
               if (name, scene) not in found]
    if missing:
        raise FlowError(f"figures missing from the query: {', '.join(missing)}")
    return found


def total_power(text):
    """Total power in W from report_power, which must hold exactly one Total row."""
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1 or not POWER.match(rows[0]):
        raise FlowError(f"report_power has {len(rows)} Total rows, or one in an unknown form")
    value = number(rows[0].split()[4], "total power")
    if value <= 0:
        raise FlowError("report_power gives no power")
    return value


def summarise(query, drc, power_w, lock_power_w):
    """The bench's figures, worst of both corners where a corner applies."""
    derate = min(min(query[("late", scene)] - 1, 1 - query[("early", scene)]) for scene in SCENES)
    unrouted = query[("unrouted", "all")]
    if unrouted != int(unrouted) or unrouted < 0:
        raise FlowError(f"unrouted nets counted as {unrouted}")
    figures = {
        "setup_slack_ns": min(query[("setup", scene)] for scene in SCENES),
        "hold_slack_ns":  min(query[("hold", scene)] for scene in SCENES),
        "violations":     drc + int(unrouted),
        "drc_violations": drc,
        "unrouted_nets":  int(unrouted),
        "derate_pct":     round(derate * 100, 3),
        "area_um2":       query[("area", "all")],
        "cells":          int(query[("cells", "all")]),
        "fill_cells":     int(query[("fill", "all")]),
        "power_mw":       power_w * 1e3,
        "power_lock_mw":  lock_power_w * 1e3,
    }
    for scene in SCENES:
        figures[f"setup_slack_{scene}_ns"] = query[("setup", scene)]
        figures[f"hold_slack_{scene}_ns"] = query[("hold", scene)]
    return figures


# ------------------------------------------------------------------------------
# Flow and query
# ------------------------------------------------------------------------------

def run_logged(command, log, environ):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environ,
                                  cwd=log.parent, timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} passed {FLOW_SECONDS} s, see {log}") from error
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited with {done.returncode}, see {log}")


# One thread, because two give the same routed layout for more CPU
def run_flow(work, environ):
    flow_home = Path(environ["FLOW_HOME"])
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    run_logged(command, work / "flow.log", environ)


def run_query(work, results, environ):
    environ = dict(environ, PITVANE_RESULTS=str(results), PITVANE_POWER=str(work / "power_typ.rpt"),
                   PITVANE_POWER_LOCK=str(work / "power_lock.rpt"),
                   PLATFORM_DIR=str(Path(environ["FLOW_HOME"]) / "platforms" / PLATFORM))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FIGURES_TCL)]
    run_logged(command, work / "figures.log", environ)
    try:
        return ((work / "figures.log").read_text(), (work / "power_typ.rpt").read_text(),
                (work / "power_lock.rpt").read_text())
    except OSError as error:
        raise FlowError(f"query output missing: {error}") from error


def main():
    # Yosys's abc hangs where TMPDIR is long
    environ = dict(os.environ, TMPDIR="/tmp")
    environ.setdefault("FLOW_HOME", DEFAULT_FLOW_HOME)
    if not (Path(environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"ORFS is not at {environ['FLOW_HOME']}")
    work = Path(environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"

    # ORFS would resume from an earlier run's results, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_flow(work, environ)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        drc = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    except OSError as error:
        raise FlowError(f"routing report missing: {error}") from error

    query_text, power_text, lock_power_text = run_query(work, results, environ)
    figures = summarise(query_figures(query_text), drc, total_power(power_text), total_power(lock_power_text))
    figures["flow_wall_min"] = wall / 60
    figures["flow_cpu_min"] = cpu / 60

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
