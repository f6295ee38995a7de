#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py    logic bench: compile, run and count under Icarus
# ------------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SECONDS = 300


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    top: str
    sources: list
    parameters: dict = field(default_factory=dict)


# The bench's code table comes from its own loop, so a new tuning table
# brings its codes along
CODES = Run("codes", "tb_codes", ["tb/tb_codes.sv", "tb/pitvane_loop.sv"])

RUNS = [
    Run("search", "tb_logic", ["tb/tb_logic.sv", "tb/pitvane_loop.sv"], {"tb_logic.TABLE_VALID": "0"}),
    Run("table",  "tb_logic", ["tb/tb_logic.sv", "tb/pitvane_loop.sv"], {"tb_logic.TABLE_VALID": "1"}),
    Run("cosim",  "tb_cosim", ["tb/tb_cosim.sv", "tb/pitvane_loop.sv", "model/pitvane_cosim.sv"]),
    Run("reset",  "tb_reset", ["tb/tb_reset.sv"]),
]


# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------

PLAN    = re.compile(r"^plan((?: \S+)+)\s*$")
RESULT  = re.compile(r"^case (\S+) failures = (\d+)\s*$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$")
CHECK   = re.compile(r"^check fail:")
CODE    = re.compile(r"^code_table = (66'h[0-9a-f]{17})\s*$")
DONE    = "bench done"


@dataclass
class Log:
    planned: list
    results: dict
    checks: int
    unknown: list
    done: bool


def parse_log(text):
    planned, results, unknown = [], {}, []
    checks, done = 0, False
    for line in text.splitlines():
        line = line.rstrip()
        if match := PLAN.match(line):
            planned += match.group(1).split()
        elif match := RESULT.match(line):
            if match.group(1) in results:
                raise BenchError(f"case {match.group(1)} reported twice")
            results[match.group(1)] = int(match.group(2))
        elif match := UNKNOWN.match(line):
            unknown.append(int(match.group(1)))
        elif CHECK.match(line):
            checks += 1
        elif line == DONE:
            done = True
    return Log(planned, results, checks, unknown, done)


def summarise(logs):
    """failures, cases and unknown_outputs over every run; a run that did not finish raises."""
    failures, cases, unknown = 0, 0, []
    seen = set()
    for name, log in logs.items():
        if not log.done:
            raise BenchError(f"run {name} ended before '{DONE}'")
        missing = [case for case in log.planned if case not in log.results]
        if missing:
            raise BenchError(f"run {name}: cases never reported: {' '.join(missing)}")
        extra = [case for case in log.results if case not in log.planned]
        if extra:
            raise BenchError(f"run {name}: cases reported but not planned: {' '.join(extra)}")
        repeated = seen.intersection(log.results)
        if repeated:
            raise BenchError(f"run {name}: case names used twice: {' '.join(sorted(repeated))}")
        seen.update(log.results)
        # a check that fails between two cases is counted too
        failures += max(log.checks, sum(log.results.values()))
        cases += len(log.results)
        unknown += log.unknown
    if len(unknown) != 1:
        raise BenchError(f"expected one unknown_outputs line, found {len(unknown)}")
    if cases == 0:
        raise BenchError("no case ran")
    return failures, cases, unknown[0]


def code_table(text):
    """The CODE_TABLE value that the codes run printed, as a Verilog literal."""
    found = [match.group(1) for line in text.splitlines() if (match := CODE.match(line.rstrip()))]
    if len(found) != 1:
        raise BenchError(f"expected one code_table line from the codes run, found {len(found)}")
    if DONE not in text.splitlines():
        raise BenchError(f"codes run ended before '{DONE}'")
    return found[0]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_run(run, work):
    image = work / f"{run.name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), "-s", run.top]
    for name, value in run.parameters.items():
        command += ["-P", f"{name}={value}"]
    command += [str(ROOT / source) for source in run.sources]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{run.name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for run {run.name}:\n{done.stderr}")
    return image


def simulate(run, image, work):
    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"run {run.name} passed {RUN_SECONDS} s") from error
    (work / f"{run.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} in run {run.name}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None if folder else tempfile.TemporaryDirectory(prefix="logic_bench_")
    work = Path(folder) if folder else Path(scratch.name)
    try:
        codes = code_table(simulate(CODES, compile_run(CODES, work), work))
        print(f"code table {codes}", file=sys.stderr)
        logs = {}
        for run in RUNS:
            if run.top == "tb_logic":
                run = dataclasses.replace(run, parameters={**run.parameters, "tb_logic.CODE_TABLE": codes})
            image = compile_run(run, work)
            text = simulate(run, image, work)
            for line in text.splitlines():
                if CHECK.match(line):
                    print(f"{run.name}: {line}", file=sys.stderr)
            logs[run.name] = parse_log(text)
        failures, cases, unknown = summarise(logs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            scratch.cleanup()
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
