# ------------------------------------------------------------------------------
# runs.py    transistor decks and run helpers of the benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from pitvane import measure

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The drawn oscillator's extracted netlist is one flat subcircuit, so runs
# that hold the bias generator or a delay stage alone take them from their
# schematics. ngspice keeps a subcircuit's first definition, so the netlist's
# own copies win wherever it has them.
PARTS = [ROOT / "circuits" / "biasgen.spice", ROOT / "circuits" / "vco_stage.spice"]

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

DIVIDE     = 20
REF_HZ     = 50e6
TARGET_HZ  = DIVIDE * REF_HZ

# 25 steps a cycle at 1 GHz. The loop is judged on edges at 50 MHz, and 50
# steps a cycle would double the transistor run.
MAX_STEP   = 40e-12

# Source edge at half swing to REF at the PFD input, through two kit
# inverters; each run measures its own and the trim runs correct for it.
DRIVER_DELAY = 60e-12

WAVES = ["ref", "fb", "clk", "tclk", "vctrl", "supply"]

# Preset code 32 (mid-window) and tracking off
QUIET = {"c0": 0, "c1": 0, "c2": 0, "c3": 0, "c4": 0, "c5": 1, "track": 0}

# DRST is high for the first 2 ns of every run, as the logic holds it at
# reset: from a DC solution with DRST low, the divider's release latches came
# up holding its cells at slow and fast, and FB never rose. REF idles low
# until its first edge, so the top level's retiming passes DRST straight on.
DRST_FALL = 2e-9

# A symmetric ring rests at its balance point in a noiseless simulation, so
# each run starts with the ring's outputs apart. A run from the preset starts
# from these voltages alone (uic), and a run with VCTRL set solves its
# operating point with them held.
KICK = ".ic v({ring}outp)={vdd:g} v({ring}outn)={low:g}"


class LoopError(RuntimeError):
    pass


def mid_window(vdd):
    return (vdd - 0.15) / 2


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
        *(f".include \"{part}\"" for part in PARTS),
        f".include \"{os.path.expandvars(STDCELLS)}\"",
    ])


def driver(name, source, node, supply):
    """A kit inverter pair, so the input has a real edge and source impedance."""
    return (f"X{name}1 {name}_b {source} {supply} 0 sg13g2_inv_1\n"
            f"X{name}2 {node} {name}_b {supply} 0 sg13g2_inv_2\n")


def level_sources(vdd, levels):
    """Static control inputs through 1 kohm, about the output resistance of a kit inverter.

    A kit inverter pair on each of the eight static inputs cost 5 % of every transistor run.
    """
    lines = [f"V{name} {name}_in 0 {vdd * level:g}" for name, level in levels.items()]
    lines += [f"R{name} {name}_in {name} 1k" for name in levels]
    return "\n".join(lines)


def step_source(name, vdd, fall):
    """High until fall, then low; held high when fall is None and low when it is not after 0."""
    if fall is None or fall <= 0:
        level = vdd if fall is None else 0
        return f"V{name} {name}_in 0 {level:g}\n" + driver(name, f"{name}_in", name, "vdrive")
    return (f"V{name} {name}_in 0 PWL(0 {vdd:g} {fall:.12g} {vdd:g} {fall + 100e-12:.12g} 0)\n"
            + driver(name, f"{name}_in", name, "vdrive"))


def clock_source(name, vdd, edges):
    """A 50 % clock whose rising edges cross half swing at the given times, 50 ps edges; low when there are none."""
    if len(edges) == 0:
        return f"V{name} {name}_in 0 0\n" + driver(name, f"{name}_in", name, "vdrive")
    half, slope = 0.5 / REF_HZ, 25e-12
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - slope:.12g} 0", f"{edge + slope:.12g} {vdd:g}",
                   f"{edge + half - slope:.12g} {vdd:g}", f"{edge + half + slope:.12g} 0"]
    body = "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))
    return f"V{name} {name}_in 0 PWL(\n+ {body})\n" + driver(name, f"{name}_in", name, "vdrive")


def filter_start(control, prefix="xpll."):
    """Initial voltage on each filter capacitor's inner plate node as well as on VCTRL and VBP.

    The kit's MIM capacitor has a series resistor to an inner node, which uic
    would start at 0 V, pulling VCTRL to ground through 55 mohm.
    """
    text = (ROOT / "circuits" / "filter.spice").read_text()
    nodes = [f"v({prefix}vctrl)={control:g}", f"v({prefix}vbp)={control:g}"]
    for name, plus in re.findall(r"(?im)^(x\w+)\s+(\w+)\s+\w+\s+cap_cmim\b", text):
        if plus.lower() in ("vctrl", "vbp"):
            nodes.append(f"v({prefix}xfilter.{name.lower()}.1)={control:g}")
    if len(nodes) < 4:
        raise LoopError("no capacitor of the filter was found for its initial voltage")
    return "\n".join(".ic " + " ".join(nodes[k:k + 4]) for k in range(0, len(nodes), 4))


def pll_deck(environ, vdd, band, n, stop, waves, control=None, ref_edges=(), hold_fall=None, preset_fall=0.0,
             solver="sparse"):
    """The transistor loop. With control set, VCTRL and VBP start there with HOLD high and PRESET low,
    from an operating point with the ring's outputs held apart, which settles in about 30 ns against
    more than 100 ns from uic; otherwise PRESET holds VCTRL at mid-window until preset_fall, from uic."""
    bits, ext = divider_bits(n)
    levels = {"p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3], "ext": ext,
              "b0": band & 1, "b1": band >> 1, "tclk_en": 1, **QUIET}
    start = filter_start(control) if control is not None else ""

    # Sparse 1.3 unless asked otherwise, since KLU found no operating point
    # for the first trim run at fast with the bounded restart in the divider
    if solver not in ("sparse", "klu"):
        raise LoopError(f"no solver named {solver}")
    return f"""* Pitvane transistor loop at N = {n}
{header(environ)}
{pll_text()}

VDD vdd 0 {vdd:g}
Vdrive vdrive 0 {vdd:g}

{clock_source("ref", vdd, ref_edges)}
{level_sources(vdd, levels)}
{step_source("hold", vdd, hold_fall)}
{step_source("drst", vdd, DRST_FALL)}
{step_source("preset", vdd, preset_fall if control is None else 0)}

XPLL ref clk tclk fb p0 p1 p2 p3 ext b0 b1 c0 c1 c2 c3 c4 c5 preset track drst hold
+ tclk_en cmp vdd 0 pll
Ctile tclk 0 50f
Cfb fb 0 5f
Ccmp cmp 0 5f

{KICK.format(ring="xpll.", vdd=vdd, low=vdd - 0.3)}
.ic v(vdd)={vdd:g} v(vdrive)={vdd:g}
{start}

.options {solver}
.tran 5p {stop:.12g} 0 {MAX_STEP:g}{"" if control is not None else " uic"}
.save v(ref) v(fb) v(clk) v(tclk) v(xpll.vctrl) i(vdd) v(ref_in)

.control
set num_threads=1
run
wrdata {waves} v(ref) v(fb) v(clk) v(tclk) v(xpll.vctrl) i(vdd)
wrdata {waves}.src v(ref_in)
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
XDIV clk p0 p1 p2 p3 ext 0 fb vdd 0 mmd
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


def window_figures(data, vdd, window):
    """Phase error, ratio, power and spur over the reference edges of a window."""
    fb_edges = measure.crossings(*data["fb"], vdd / 2)
    clk_edges = measure.crossings(*data["clk"], vdd / 2)
    start, end = window[0], window[-1]
    return {
        "phase_error_ps": abs(measure.worst(measure.phase_errors(window, fb_edges))) * 1e12,
        "ratio": measure.cycle_ratio(clk_edges, window),
        "power_mw": measure.mean_power(*data["supply"], vdd, start, end) * 1e3,
        "spur_dbc": measure.spur_dbc(measure.edges_between(clk_edges, start, end), REF_HZ),
    }
