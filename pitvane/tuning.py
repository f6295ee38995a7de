# ------------------------------------------------------------------------------
# tuning.py    tuning curves of the four bands
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from pitvane.runs import LoopError, header

WINDOW_LOW = 0.35
WINDOW_TOP = 0.50       # below VDD
STEP_V     = 0.01
GROUPS     = ((0, 1), (2, 3))   # two ngspice runs side by side

ROW = re.compile(r"^tune band=(\d) vctrl=([-+.\deE]+) mhz=([-+.\deE]+)\s*$", re.M)


class TuningError(RuntimeError):
    pass


def controls(vdd):
    count = int(round((vdd - WINDOW_TOP - WINDOW_LOW) / STEP_V))
    return [round(WINDOW_LOW + k * STEP_V, 4) for k in range(count + 1)]


def deck(environ, vdd, bands, points):
    """Oscillator and buffer with VCTRL held, one run for each point.

    Each transient is sized from the frequency of the point before it, which
    is the faster one by a few per cent, for 50 steps a cycle and about ten
    cycles.
    """
    lines = []
    for band in bands:
        lines += [f"alterparam lvb0={band & 1}", f"alterparam lvb1={band >> 1}", "let fest = 2.5e9", "let tfrom = 0"]
        for control in points:
            lines += [
                f"alterparam vc={control:g}",
                "reset",
                "let tstep = 0.02 / fest",
                "let tfrom = 1.5n + 2 / fest",
                "let tstop = tfrom + 10 / fest",
                "tran $&tstep $&tstop",
                f"let level = v(clk) - {vdd / 2:g}",
                "let npt = length(level)",
                "let before = level[0,npt-2]",
                "let after = level[1,npt-1]",
                "let tafter = time[1,npt-1]",
                "let tbefore = time[0,npt-2]",
                "let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom)",
                "let freq = 0",
                "if mean(edges) * length(edges) gt 2.5",
                "  meas tran tfirst when level=0 rise=1 td=$&tfrom",
                "  meas tran tlast when level=0 rise=last",
                "  let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)",
                "  let freq = (mean(edges) * length(edges) - 1) / (tlast - tfirst)",
                "  let fest = freq",
                "end",
                "let mhz = freq / 1e6",
                f"echo \"tune band={band} vctrl={control:g} mhz=$&mhz\"",
            ]
    body = "\n".join(lines)
    return f"""* Pitvane tuning curves, bands {' '.join(map(str, bands))}
{header(environ)}

.param vc = 0.5 lvb0 = 0 lvb1 = 0
VDD vdd 0 {vdd:g}
Vctrl vctrl 0 {{vc}}
Eb0 b0 0 vdd 0 {{lvb0}}
Eb1 b1 0 vdd 0 {{lvb1}}
Cp vbp vdd 2p

XVCO vctrl vbp vbn b0 b1 outp outn vdd 0 vco
XBUF outp outn clk vdd 0 d2s

* The divider would double each step, so CLK carries the inputs of the
* divider and the tile clock gate instead. The ring and its bias start from
* their operating point, with a kick that moves the ring off its balance.
Cclk clk 0 20f
Ikick outp outn pulse(0 100u 0.3n 50p 50p 200p)

.control
set num_threads=1
option method=trap
{body}
.endc
.end
"""


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    points = controls(vdd)

    # two runs at once, each with one thread
    runs = []
    for bands in GROUPS:
        name = "tune" + "".join(map(str, bands))
        (folder / f"{name}.sp").write_text(deck(environ, vdd, bands, points))
        log = open(folder / f"{name}.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT, env=environ)))
    found = {}
    for name, log, process in runs:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|aborted|Timestep too small", text):
            raise TuningError(f"ngspice failed in {name}.sp; see {name}.log")
        for band, control, mhz in ROW.findall(text):
            found[(int(band), float(control))] = float(mhz)

    expected = [(band, control) for bands in GROUPS for band in bands for control in points]
    missing = [key for key in expected if key not in found]
    if missing:
        raise TuningError(f"no frequency for {len(missing)} points, first band {missing[0][0]} at {missing[0][1]} V")

    rows = ["band,vctrl_v,frequency_mhz"]
    rows += [f"{band},{control:g},{found[(band, control)]:.2f}" for band, control in sorted(expected)]
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")
    print(f"points = {len(expected)}")


if __name__ == "__main__":
    try:
        main()
    except (TuningError, LoopError, KeyError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
