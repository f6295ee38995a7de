# ------------------------------------------------------------------------------
# loop.py    transistor loop at N = 20, locked from the preset
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from pitvane import measure

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

DIVIDE    = 20
REF_HZ    = 50e6
TARGET_HZ = DIVIDE * REF_HZ
RELEASE   = 150e-9      # PRESET falls; HOLD falls just after the next FB edge
START_ERR = 2e-9        # FB lags REF by this much at the first edge after HOLD falls
SETTLE    = 2.6e-6      # after HOLD falls: pull-in from the preset band, then the slow zero
MEASURED  = 20          # reference cycles measured after settling
# 25 steps a cycle at 1 GHz. The loop is judged on edges at 50 MHz, and 50
# steps a cycle would take the run past an hour at each corner.
MAX_STEP  = 40e-12


# A symmetric ring rests at its balance point in a noiseless simulation, and
# ngspice finds no operating point for the loop, so each run starts from these
# node voltages with the ring's outputs apart (uic).
KICK = ".ic v({ring}outp)={vdd:g} v({ring}outn)={low:g}"


class LoopError(RuntimeError):
    pass


def mid_window(vdd):
    return (0.35 + vdd - 0.40) / 2


def divider_bits(n):
    """P0..P3 and EXT for a division ratio, as the divider's table gives them."""
    if 16 <= n <= 31:
        value, ext = n - 16, 0
    elif 8 <= n <= 15:
        value, ext = n - 8, 1
    else:
        raise LoopError(f"the divider has no setting for N = {n}")
    return [(value >> bit) & 1 for bit in range(4)], ext


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pll_text():
    """The top level without its .include lines, since the signoff netlist brings every block."""
    text = (ROOT / "circuits" / "pll.spice").read_text()
    return re.sub(r"(?im)^\.include\b.*$", "", text)


def header(environ):
    return "\n".join([
        f".include \"{environ['SIGNOFF_HEADER']}\"",
        f".include \"{environ['SIGNOFF_NETLIST']}\"",
        f".include \"{os.path.expandvars(STDCELLS)}\"",
    ])


def driver(name, source, node, supply):
    """A kit inverter pair, so the input has a real edge and source impedance."""
    return (f"X{name}1 {name}_b {source} {supply} 0 sg13g2_inv_1\n"
            f"X{name}2 {node} {name}_b {supply} 0 sg13g2_inv_2\n")


def control_sources(vdd, band, n, hold_release):
    bits, ext = divider_bits(n)
    levels = {"p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3], "ext": ext, "b0": band & 1, "b1": band >> 1}
    lines = [f"V{name} {name}_in 0 {vdd * level:g}" for name, level in levels.items()]
    lines += [driver(name, f"{name}_in", name, "vdrive") for name in levels]

    # PRESET and HOLD stand high until their release
    for name, release in (("preset", RELEASE), ("hold", hold_release)):
        lines.append(f"V{name} {name}_in 0 PWL(0 {vdd:g} {release:.12g} {vdd:g} {release + 100e-12:.12g} 0)")
    lines += [driver(name, f"{name}_in", name, "vdrive") for name in ("preset", "hold")]
    return "\n".join(lines)


def loop_deck(environ, vdd, band, hold_release, ref_delay, stop, waves):
    period = 1 / REF_HZ
    return f"""* Pitvane transistor loop at N = {DIVIDE}
{header(environ)}
{pll_text()}

VDD vdd 0 {vdd:g}
Vdrive vdrive 0 {vdd:g}

Vref ref_in 0 PULSE(0 {vdd:g} {ref_delay:g} 50p 50p {period / 2 - 50e-12:g} {period:g})
{driver("ref", "ref_in", "ref", "vdrive")}
{control_sources(vdd, band, DIVIDE, hold_release)}

XPLL ref clk fb p0 p1 p2 p3 ext b0 b1 preset hold vdd 0 pll
Cclk clk 0 50f
Cfb fb 0 5f

{KICK.format(ring="xpll.", vdd=vdd, low=vdd - 0.3)}
.ic v(vdd)={vdd:g} v(vdrive)={vdd:g}

.tran 5p {stop:g} 0 {MAX_STEP:g} uic
.save v(ref) v(fb) v(clk) v(xpll.vctrl) i(vdd)

.control
set num_threads=1
run
wrdata {waves} v(ref) v(fb) v(clk) v(xpll.vctrl) i(vdd)
.endc
.end
"""


def band_deck(environ, vdd, band, waves, control=None, step=MAX_STEP):
    """The oscillator, buffer and divider with VCTRL held, by default at mid-window as the band search sees them."""
    control = mid_window(vdd) if control is None else control
    bits, ext = divider_bits(DIVIDE)
    return f"""* Pitvane band {band} at VCTRL = {control:g} V
{header(environ)}

VDD vdd 0 {vdd:g}
Vctrl vctrl 0 {control:g}
Vb0 b0 0 {vdd * (band & 1):g}
Vb1 b1 0 {vdd * (band >> 1):g}
Vp0 p0 0 {vdd * bits[0]:g}
Vp1 p1 0 {vdd * bits[1]:g}
Vp2 p2 0 {vdd * bits[2]:g}
Vp3 p3 0 {vdd * bits[3]:g}
Vext ext 0 {vdd * ext:g}
Cp vbp vdd 2p

XVCO vctrl vbp vbn b0 b1 outp outn vdd 0 vco
XBUF outp outn clk vdd 0 d2s
XDIV clk p0 p1 p2 p3 ext fb vdd 0 mmd
Cclk clk 0 50f

{KICK.format(ring="", vdd=vdd, low=vdd - 0.3)}
.ic v(vdd)={vdd:g} v(vctrl)={control:g}

.tran 5p 70n 0 {step:g} uic
.save v(clk)

.control
set num_threads=1
run
wrdata {waves} v(clk)
.endc
.end
"""


def simulate(deck, folder, name, environ):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environ)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|aborted|Timestep too small", text):
        raise LoopError(f"ngspice failed in {path}; see {log}")


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def band_frequency(environ, folder, vdd, band, control=None, name=None, step=MAX_STEP):
    name = name or f"band{band}"
    waves = folder / f"{name}.txt"
    simulate(band_deck(environ, vdd, band, waves.name, control, step), folder, name, environ)
    t, clk = measure.read_wrdata(waves, ["clk"])["clk"]
    return measure.frequency(measure.edges_between(measure.crossings(t, clk, vdd / 2), 40e-9, 70e-9))


def pick_band(environ, folder, vdd):
    """The band whose mid-window frequency lies nearest the target, as the band search picks it."""
    found = {band: band_frequency(environ, folder, vdd, band) for band in range(4)}
    return min(found, key=lambda band: abs(found[band] - TARGET_HZ)), found


def start_times(environ, folder, vdd, band):
    """HOLD's release just after an FB edge, and REF's start so that its first edge leads the next FB edge by START_ERR.

    The run is deterministic, so FB keeps these edges in the locking run up to HOLD's release.
    """
    waves = folder / "preset.txt"
    simulate(loop_deck(environ, vdd, band, 1.0, 1.0, RELEASE + 100e-9, waves.name), folder, "preset", environ)
    data = measure.read_wrdata(waves, ["ref", "fb", "clk", "vctrl", "supply"])
    t, fb = data["fb"]
    after = measure.edges_between(measure.crossings(t, fb, vdd / 2), RELEASE + 1e-9, np.inf)
    if after.size < 2:
        raise LoopError("FB has fewer than two edges after the preset")

    # Half the source edge and the two inverters come before REF reaches the PFD
    return after[0] + 1e-9, after[1] - START_ERR - 25e-12 - 60e-12


def lock(environ, folder, vdd, band, hold_release, ref_delay):
    stop = RELEASE + SETTLE + (MEASURED + 1) / REF_HZ
    waves = folder / "loop.txt"
    simulate(loop_deck(environ, vdd, band, hold_release, ref_delay, stop, waves.name), folder, "loop", environ)
    return measure.read_wrdata(waves, ["ref", "fb", "clk", "vctrl", "supply"]), stop


def figures(data, vdd, stop, ref_delay):
    t, ref = data["ref"]
    ref_edges = measure.edges_between(measure.crossings(t, ref, vdd / 2), ref_delay, np.inf)
    fb_edges = measure.crossings(*data["fb"], vdd / 2)
    clk_edges = measure.crossings(*data["clk"], vdd / 2)

    window = ref_edges[ref_edges > stop - (MEASURED + 0.5) / REF_HZ][:MEASURED]
    if window.size < MEASURED:
        raise LoopError(f"only {window.size} reference edges in the measured window")
    errors = measure.phase_errors(window, fb_edges)
    start, end = window[0], window[-1]
    return {
        "phase_error_ps": abs(measure.worst(errors)) * 1e12,
        "ratio": measure.cycle_ratio(clk_edges, window),
        "power_mw": measure.mean_power(*data["supply"], vdd, start, end) * 1e3,
        "spur_dbc": measure.spur_dbc(measure.edges_between(clk_edges, start, end), REF_HZ),
        "first_error_ns": (fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))] - ref_edges[0]) * 1e9,
    }


def main():
    environ = dict(os.environ)
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = float(environ["SIGNOFF_VDD"])
    began = time.monotonic()

    band, bands = pick_band(environ, folder, vdd)
    hold_release, ref_delay = start_times(environ, folder, vdd, band)
    data, stop = lock(environ, folder, vdd, band, hold_release, ref_delay)
    found = figures(data, vdd, stop, ref_delay)

    # Only the figures go to standard output; the rest is for the log
    notes = [f"band {k}: {f / 1e6:.1f} MHz at mid-window" for k, f in bands.items()]
    notes += [f"preset band {band}", f"first phase error {found.pop('first_error_ns'):.3f} ns",
              f"run time {(time.monotonic() - began) / 60:.1f} minutes"]
    (folder / "loop_notes.txt").write_text("\n".join(notes) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
