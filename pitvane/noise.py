# ------------------------------------------------------------------------------
# noise.py    random-jitter budget from .noise and impulse sensitivity
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pitvane import measure, model, model_fit
from pitvane import noise_measure
from pitvane.model_fit import REF_HZ, FitError

DIVIDE    = 20
CARRIER   = DIVIDE * REF_HZ
LOW_HZ    = 10e3        # integration band of the random-jitter row
HIGH_HZ   = 25e6
REPORT_HZ = 1e6
TABLE_HZ  = (10e3, 100e3, 1e6, 10e6, 25e6)

# Kicks on OUTP, trapezoids of 5 ps edges and 5 ps top, one every KICK_GAP
# cycles and a thirtieth, so each kick's phase shift settles before the next.
# Kicks of 2 and 4 fC left a second-order error of 11 % just after the
# falling crossing, these 5 %. Steps of 5 ps cost twice the CPU of 10 ps.
KICKS       = 30
KICK_GAP    = 5
KICK_CHARGE = 1e-15
KICK_EDGE   = 5e-12
KICK_START  = 20e-9
KICK_STEP   = 10e-12     # 100 steps a cycle, the same in every kick run

# Inner ring nodes, named as in the vco schematic, and the held states
RING_INNER  = ("a1p", "a1n", "a2p", "a2n")
STAGES      = 3
STATES      = 12
HOLD_OHM    = 1.0
CAP_HZ      = 100e6      # OUTP's capacitance, for Gamma's qmax
FIT_LOW     = 10e3       # white and flicker fit of the held spectra
FIT_HIGH    = 100e6

SOURCES = ("ring", "resistor", "pumps", "pfd_divider", "bias")


class NoiseBudgetError(RuntimeError):
    pass


def spectra_lines(nodes, first, source="vc", vector="onoise_spectrum"):
    """Control lines that write each node's noise after its own analysis, the analyses numbered from first.

    vector is the output noise, or inoise_spectrum for the noise referred to source.
    """
    lines = []
    for k, (node, name) in enumerate(nodes):
        lines += [f"noise v({node}) {source} dec 8 1k 1g", f"setplot noise{2 * (first + k) - 1}",
                  f"wrdata {name} {vector}"]
    return lines


def read_spectrum(path):
    """Frequency and single-sided spectrum (unit^2/Hz) of an ngspice noise table, which holds densities."""
    try:
        frequency, data = model_fit.read_table(path, ["density"])
    except measure.MeasureError as error:
        raise noise_measure.NoiseError(f"no noise table: {error}") from None
    if frequency.size < 3:
        raise noise_measure.NoiseError(f"{path} holds {frequency.size} noise points")
    return frequency, data["density"] ** 2


# ------------------------------------------------------------------------------
# Ring kicks
# ------------------------------------------------------------------------------

def kick_times(period):
    gap = (KICK_GAP + 1 / KICKS) * period
    return KICK_START + gap * np.arange(KICKS) + period / 4


def kick_source(times, charge):
    """Current into OUTP, a trapezoid of charge at each time; zero charge keeps the same breakpoints."""
    height = charge / (2 * KICK_EDGE)
    points = ["0 0"]
    for at in times:
        start = at - 1.5 * KICK_EDGE
        points += [f"{start:.12g} 0", f"{start + KICK_EDGE:.12g} {height:.6g}",
                   f"{start + 2 * KICK_EDGE:.12g} {height:.6g}", f"{start + 3 * KICK_EDGE:.12g} 0"]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "Ikick 0 pr PWL(\n+ " + "\n+ ".join(rows) + ")"


def check_inner_nodes(environ):
    """The vco cell of the netlist must hold the ring's inner nodes by their schematic names, since the
    budget holds them at the cycle's states."""
    try:
        text = Path(environ["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise NoiseBudgetError(f"cannot read the netlist: {error}") from None
    cell = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", text)
    if cell is None:
        raise NoiseBudgetError("the netlist holds no vco cell")
    nets = set(re.findall(r"[\w.]+", re.sub(r"(?m)\s*;.*$|^\*.*$", "", cell.group(0).lower())))
    missing = [node.upper() for node in RING_INNER if node not in nets]
    if missing:
        raise NoiseBudgetError(f"the vco cell has no net {', '.join(missing)}; "
                               "its ring nodes must keep their schematic names")


def kick_deck(environ, vdd, band, control, times, charge, stop, waves):
    inner = " ".join(f"v(xvr.{node})" for node in RING_INNER)
    return "\n".join([
        f"* Pitvane noise budget, ring kicks of {charge * 1e15:g} fC, band {band} at VCTRL = {control:.5g} V",
        model_fit.header(environ),
        f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {control:.6g}", f"VHI hi 0 {vdd:g}", "VLO lo 0 0",
        *model_fit.ring_lines("r", band, "vctrl"),
        "XF vctrl vbpr vdd filter",
        kick_source(times, charge),
        "",
        "* The ring starts from its outputs apart, because it rests at balance otherwise",
        f".ic v(pr)={vdd:g} v(nr)={vdd - 0.3:g}",
        f".save v(pr) v(nr) {inner} v(vbpr) v(vbnr)",
        ".control", "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {KICK_STEP:g}",
        f"wrdata {waves} v(pr)-v(nr) v(pr) v(nr) {inner} v(vbpr) v(vbnr)",
        ".endc", ".end", ""])


RING_COLUMNS = ["diff", "pr", "nr", *RING_INNER, "vbp", "vbn"]


def kicks(environ, folder, vdd, band, control):
    """Impulse sensitivity at OUTP from runs of no kicks and kicks of one and two KICK_CHARGE.

    Returns the sensitivities (phases, rad/C), the frequency, the run without kicks and notes.
    """
    period = 1 / CARRIER
    times = kick_times(period)
    stop = times[-1] + (KICK_GAP + 1) * period
    charges = {"none": 0.0, "one": KICK_CHARGE, "two": 2 * KICK_CHARGE}

    def one(name):
        waves = f"kick_{name}.txt"
        model_fit.simulate(kick_deck(environ, vdd, band, control, times, charges[name], stop, waves),
                           folder, f"kick_{name}", environ)
        return measure.read_wrdata(Path(folder) / waves, RING_COLUMNS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(charges, pool.map(one, charges)))

    def edges(data):
        t, v = data["diff"]
        both = np.sort(np.concatenate([measure.crossings(t, v, 0.0), measure.crossings(t, v, 0.0, rising=False)]))
        return both[both > KICK_START / 2]

    quiet = edges(runs["none"])
    t, diff = runs["none"]["diff"]
    rises = measure.crossings(t, diff, 0.0)
    frequency = measure.frequency(rises[rises > KICK_START / 2])
    phases = noise_measure.kick_phases(rises, times)
    shifts = {name: noise_measure.kick_shifts(quiet, edges(runs[name]), times, 3 * KICK_EDGE) for name in ("one", "two")}
    linearity = noise_measure.linearity_error(shifts["one"], shifts["two"], 2.0)
    gamma = noise_measure.sensitivity(shifts["one"], KICK_CHARGE, frequency)
    notes = [f"ring at {frequency / 1e6:.2f} MHz in band {band} at VCTRL = {control:.4f} V",
             f"kicks of {KICK_CHARGE * 1e15:g} and {2 * KICK_CHARGE * 1e15:g} fC, largest shift "
             f"{np.max(np.abs(shifts['one'])) * 1e12:.3f} ps, linearity error {linearity * 100:.2f} %"]
    return (phases, gamma), frequency, runs["none"], linearity, notes


def ring_states(run, frequency):
    """Voltages of the ring's six nodes and of VBP and VBN at STATES phases of the last whole cycle."""
    t, diff = run["diff"]
    rises = measure.crossings(t, diff, 0.0)
    if rises.size < 3:
        raise noise_measure.NoiseError("the run without kicks has fewer than three rising edges")
    start, end = rises[-2], rises[-1]
    phases = (np.arange(STATES) + 0.5) / STATES
    at = start + phases * (end - start)
    nodes = {name: np.interp(at, *run[name]) for name in ("pr", "nr", *RING_INNER)}
    window = (t >= start) & (t <= end)
    bias = {name: float(np.mean(run[name][1][window])) for name in ("vbp", "vbn")}
    return phases, nodes, bias


# ------------------------------------------------------------------------------
# Ring devices at held states
# ------------------------------------------------------------------------------

def ring_noise_deck(environ, vdd, band, control, nodes, bias):
    """The ring and its buffer with its six nodes held through noiseless 1 ohm resistors at each state in turn.

    VBP and VBN are held too, so the bias generator's noise stays out of these figures.
    """
    names = {"pr": "pr", "nr": "nr", **{node: f"xvr.{node}" for node in RING_INNER}}
    lines = [f"* Pitvane noise budget, ring devices at {STATES} states of the cycle",
             model_fit.header(environ),
             f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {control:.6g} ac 1", f"VHI hi 0 {vdd:g}", "VLO lo 0 0",
             *model_fit.ring_lines("r", band, "vctrl")]
    for key, node in names.items():
        lines += [f"VH{key} h{key} 0 {nodes[key][0]:.6g}", f"RH{key} h{key} {node} {HOLD_OHM:g} noisy=0"]
    for key in ("vbp", "vbn"):
        lines += [f"VH{key} h{key} 0 {bias[key]:.6g}", f"RH{key} h{key} {key}r {HOLD_OHM:g} noisy=0"]
    lines += ["ICAP 0 pr dc 0", ".options sparse", ".control", "set num_threads=1",
              "alter icap acmag = 1", "alter vc acmag = 0", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
              f"let cap = imag(1 / v(pr)) / (2 * pi * {CAP_HZ:g})", "echo \"cap = $&cap\"",
              "alter icap acmag = 0", "alter vc acmag = 1"]
    count = 0
    for state in range(STATES):
        lines += [f"alter vh{key} dc = {nodes[key][state]:.6g}" for key in names]
        outputs = [("pr", f"ring_{state}_p.txt"), ("nr", f"ring_{state}_n.txt"), ("pr,nr", f"ring_{state}_d.txt")]
        lines += spectra_lines(outputs, count + 1)
        count += len(outputs)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_noise(environ, folder, vdd, band, control, states):
    """White and flicker noise currents at OUTP and OUTN and their cross spectrum at each held state,
    and the capacitance of OUTP at the first state."""
    phases, nodes, bias = states
    log = model_fit.simulate(ring_noise_deck(environ, vdd, band, control, nodes, bias), folder, "ring_noise", environ)
    printed = re.findall(r"(?m)^cap = (\S+)\s*$", log)
    if len(printed) != 1 or not 1e-15 < float(printed[0]) < 10e-12:
        raise noise_measure.NoiseError(f"no credible capacitance of OUTP printed: {printed}")
    table = {name: [] for name in ("white_p", "white_n", "white_pn", "flicker_p", "flicker_n")}
    for state in range(STATES):
        frequency, p = read_spectrum(Path(folder) / f"ring_{state}_p.txt")
        _, n = read_spectrum(Path(folder) / f"ring_{state}_n.txt")
        _, d = read_spectrum(Path(folder) / f"ring_{state}_d.txt")
        p, n, d = p / HOLD_OHM ** 2, n / HOLD_OHM ** 2, d / HOLD_OHM ** 2
        white_p, flicker_p = noise_measure.white_and_flicker(frequency, p, FIT_LOW, FIT_HIGH)
        white_n, flicker_n = noise_measure.white_and_flicker(frequency, n, FIT_LOW, FIT_HIGH)
        white_d, _ = noise_measure.white_and_flicker(frequency, d, FIT_LOW, FIT_HIGH)
        table["white_p"].append(white_p)
        table["white_n"].append(white_n)
        table["white_pn"].append(float(noise_measure.cross_spectrum(white_p, white_n, white_d)))
        table["flicker_p"].append(flicker_p)
        table["flicker_n"].append(flicker_n)
    return (phases, {name: np.array(values) for name, values in table.items()}), float(printed[0])


# ------------------------------------------------------------------------------
# Bias generator and VBP replica
# ------------------------------------------------------------------------------

def bias_deck(environ, vdd, band, control, kv, kp):
    """The oscillator with the filter at the lock point, read as the frequency deviation y = Kn VBN + Kp VBP.

    Kn follows from the DC gain Kv = Kp dVBP/dVCTRL + Kn dVBN/dVCTRL, with both slopes from an .ac
    run of the same deck. VBN is then free, and afterwards held through a noiseless 1 ohm resistor
    at its own operating point, which leaves only the VBP replica's noise on VBP. The ring's
    outputs are held apart, since a ring at balance has no stable small-signal solution.
    """
    return "\n".join([
        f"* Pitvane noise budget, bias generator and VBP replica at VCTRL = {control:.5g} V",
        model_fit.header(environ),
        f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {control:.6g}", f"VHI hi 0 {vdd:g}", "VLO lo 0 0",
        *model_fit.ring_lines("r", band, "vctrl"),
        "XF vctrl vbpr vdd filter",
        f"VHP hp 0 {vdd:g}", f"RHP hp pr {HOLD_OHM:g} noisy=0",
        f"VHN hn 0 {vdd - 0.3:g}", f"RHN hn nr {HOLD_OHM:g} noisy=0",
        "VHB hb 0 0", "RHB hb vbnr 1e15 noisy=0", "IVBP 0 vbpr dc 0",
        "",
        "* Frequency deviation in Hz, a readout only",
        "EKN yn 0 vbnr 0 1", f"EKP y yn vbpr 0 {kp:.6g}",
        ".options sparse",
        ".control", "set num_threads=1",
        "op", "let vbnop = v(vbnr)", "alter vhb dc = $&vbnop",
        "alter vc acmag = 1", "ac lin 1 1k 1k",
        "let rvbn = real(v(vbnr))", "let rvbp = real(v(vbpr))",
        f"let kn = ({kv:.6g} - {kp:.6g} * rvbp) / rvbn",
        "echo \"slopes vbn = $&rvbn vbp = $&rvbp kn = $&kn\"",
        "alter ekn gain = $&kn",
        *spectra_lines([("y", "bias_free.txt")], 1),
        f"alter rhb r = {HOLD_OHM:g}",
        *spectra_lines([("y", "bias_held.txt")], 2),
        "alter vc acmag = 0", "alter ivbp acmag = 1",
        *spectra_lines([("vbpr", "bias_vbp.txt")], 3, "ivbp", "inoise_spectrum"),
        ".endc", ".end", ""])


SLOPES = re.compile(r"^slopes vbn = (\S+) vbp = (\S+) kn = (\S+)\s*$", re.M)


def bias_noise(environ, folder, vdd, band, control, kv, kp):
    """Frequency noise of the bias generator less the replica's part (Hz^2/Hz), the replica's part alone,
    and the replica's noise current into VBP (A^2/Hz), the last two with VBN held."""
    log = model_fit.simulate(bias_deck(environ, vdd, band, control, kv, kp), folder, "bias_noise", environ)
    found = SLOPES.findall(log)
    if len(found) != 1:
        raise noise_measure.NoiseError("the bias deck printed no slopes of VBN and VBP")
    slopes = [float(value) for value in found[0]]
    frequency, free = read_spectrum(Path(folder) / "bias_free.txt")
    held_frequency, held = read_spectrum(Path(folder) / "bias_held.txt")
    _, vbp = read_spectrum(Path(folder) / "bias_vbp.txt")
    if held_frequency.shape != frequency.shape:
        raise noise_measure.NoiseError("the bias spectra do not share their frequencies")
    return (frequency, np.maximum(free - held, 0.0), held, vbp,
            {"dvbn": slopes[0], "dvbp": slopes[1], "kn": slopes[2]})


# ------------------------------------------------------------------------------
# Pumps
# ------------------------------------------------------------------------------

def pump_deck(environ, vdd, band, control, bias):
    """The pumps block with VCTRL and VBP held through noiseless 1 ohm resistors, both halves on, then off.

    VBN is held by an ideal source, so the bias generator's noise stays out.
    """
    lines = [f"* Pitvane noise budget, pumps at VCTRL = {control:.5g} V",
             model_fit.header(environ),
             f"VDD vdd 0 {vdd:g}", f"VBN vbn 0 {bias['vbn']:.6g} ac 1", f"VB0 b0 0 {vdd * (band & 1):g}", f"VB1 b1 0 {vdd * (band >> 1):g}",
             f"VUP up 0 {vdd:g}", "VUPB upb 0 0", f"VDN dn 0 {vdd:g}", "VDNB dnb 0 0",
             "XP up upb dn dnb vctrl vbp vbn b0 b1 vdd 0 pumps",
             f"VHC hc 0 {control:.6g}", f"RHC hc vctrl {HOLD_OHM:g} noisy=0",
             f"VHP hp 0 {bias['vbp']:.6g}", f"RHP hp vbp {HOLD_OHM:g} noisy=0",
             ".options sparse", ".control", "set num_threads=1"]
    count = 0
    for state, level in (("on", vdd), ("off", 0)):
        lines += [f"alter vup dc = {level:g}", f"alter vdn dc = {level:g}",
                  f"alter vupb dc = {vdd - level:g}", f"alter vdnb dc = {vdd - level:g}"]
        outputs = [("vctrl", f"pump_{state}_c.txt"), ("vbp", f"pump_{state}_p.txt"),
                   ("vctrl,vbp", f"pump_{state}_d.txt")]
        lines += spectra_lines(outputs, count + 1, "vbn")
        count += len(outputs)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise(environ, folder, vdd, band, control, bias, duty):
    """Noise currents of the pumps into VCTRL and VBP and their cross spectrum over the reference cycle (A^2/Hz).

    In lock both halves conduct for the detector's reset pulse, a share duty of each cycle, and the
    current sources always conduct, into OUT or into DUMP. The on state's white noise is weighted
    by that share and its flicker by the share's square, since the slow part of a gated noise is
    the noise times the mean of the gate. The off state's spectrum is taken as it is.
    """
    model_fit.simulate(pump_deck(environ, vdd, band, control, bias), folder, "pump_noise", environ)
    mixed = {}
    for part in ("c", "p", "d"):
        frequency, on = read_spectrum(Path(folder) / f"pump_on_{part}.txt")
        off_frequency, off = read_spectrum(Path(folder) / f"pump_off_{part}.txt")
        if not np.array_equal(frequency, off_frequency):
            raise noise_measure.NoiseError("the pump spectra do not share their frequencies")
        white, flicker = noise_measure.white_and_flicker(frequency, on / HOLD_OHM ** 2, FIT_LOW, FIT_HIGH)
        mixed[part] = duty * white + duty ** 2 * flicker / frequency + (1 - duty) * off / HOLD_OHM ** 2
    return frequency, mixed["c"], mixed["p"], noise_measure.cross_spectrum(mixed["c"], mixed["p"], mixed["d"])


# ------------------------------------------------------------------------------
# Detector and divider edges
# ------------------------------------------------------------------------------

NODE_NOISE = re.compile(r"^node (\S+) = (\S+)\s*$", re.M)
OP_LINE    = re.compile(r"^\s*([A-Za-z][\w.]*)\s*=\s*(\S+)\s*$", re.M)


def operating_point(environ, folder, name, lines):
    """Node voltages of a cell's operating point, as {node: volts}; device-internal nodes are left out."""
    deck = "\n".join([f"* Pitvane noise budget, {name} operating point", *lines, ".options sparse",
                      ".control", "set num_threads=1", "op", f"print all > {name}_op.txt", ".endc", ".end", ""])
    model_fit.simulate(deck, folder, f"{name}_op", environ)
    try:
        text = (Path(folder) / f"{name}_op.txt").read_text()
    except OSError as error:
        raise noise_measure.NoiseError(f"no operating point of the {name}: {error}") from None
    found = {node: float(value) for node, value in OP_LINE.findall(text) if not node.startswith("n.")}
    if not found:
        raise noise_measure.NoiseError(f"the {name}'s operating point holds no node")
    return found


def edge_sigma(environ, folder, name, lines, tran, stop, window, vdd):
    """Timing error (s rms) of a cell's edge: the integrated noise of each node that switches inside the
    edge's window, in the operating point before it, over that node's slew at its crossing, added in power.

    lines hold the cell and its static sources, tran the sources of the transient, which starts at
    half of stop. window gives (start, end) of the edge from the transient's waveforms.
    """
    settled = operating_point(environ, folder, name, [*lines, *tran["op"]])
    nodes = sorted(settled)
    saved = " ".join(f"v({node})" for node in nodes)
    model_fit.simulate("\n".join([
        f"* Pitvane noise budget, {name} edges", *lines, *tran["run"], f".save {saved}",
        ".control", "set num_threads=1", f"tran 1p {stop:.6g} {stop / 2:.6g} 2p uic",
        f"wrdata {name}_edges.txt {saved}", ".endc", ".end", ""]), folder, f"{name}_edges", environ)
    data = measure.read_wrdata(Path(folder) / f"{name}_edges.txt", nodes)
    start, end = window(data)

    switching, slews = [], []
    for node in (node for node in nodes if node not in tran["skip"]):
        t, v = data[node]
        both = np.sort(np.concatenate([measure.crossings(t, v, vdd / 2), measure.crossings(t, v, vdd / 2, rising=False)]))
        if np.any((both > start) & (both <= end)):
            switching.append(node)
            slews.append(noise_measure.slew(t, v, vdd / 2, start))
    if len(switching) < 2:
        raise noise_measure.NoiseError(f"fewer than two nodes of the {name} switch in its edge")

    nodeset = " ".join(f"v({node})={settled[node]:.6g}" for node in nodes)
    deck = [f"* Pitvane noise budget, {name} nodes before the edge", *lines, *tran["op"],
            f".nodeset {nodeset}", ".options sparse", ".control", "set num_threads=1"]
    for k, node in enumerate(switching):
        deck += [f"noise v({node}) {tran['input']} dec 5 1k 100g", f"setplot noise{2 * k + 2}",
                 "let total = onoise_total", f"echo \"node {node} = $&total\""]
    log = model_fit.simulate("\n".join([*deck, ".endc", ".end", ""]), folder, f"{name}_noise", environ)
    printed = {node: float(value) for node, value in NODE_NOISE.findall(log)}
    missing = [node for node in switching if node not in printed]
    if missing:
        raise noise_measure.NoiseError(f"no integrated noise printed for {', '.join(missing)} of the {name}")
    return noise_measure.edge_sigma([printed[node] for node in switching], slews), switching


def pfd_sigma(environ, folder, vdd):
    """UP and DN edges of the detector with REF and FB rising together, from its reset state."""
    lines = [model_fit.header(environ), f"VDD vdd 0 {vdd:g}", "XP ref fb hold up upb dn dnb vdd 0 pfd",
             *[f"XW{name} {name} 0 cparasitic c=20f" for name in ("up", "upb", "dn", "dnb")]]
    pulse = f"PULSE(0 {vdd:g} 5n 50p 50p {10e-9 - 50e-12:g} 20n)"
    tran = {"op": ["VREF ref 0 0 ac 1", "VFB fb 0 0", f"VHOLD hold 0 {vdd:g}"],
            "run": [f"VREF ref 0 {pulse}", f"VFB fb 0 {pulse}", f"VHOLD hold 0 PWL(0 {vdd:g} 2n {vdd:g} 2.05n 0)"],
            "skip": {"vdd", "ref", "fb", "hold"}, "input": "vref"}

    def window(data):
        start = measure.crossings(*data["ref"], vdd / 2)
        rises = [measure.crossings(*data[node], vdd / 2) for node in ("up", "dn")]
        if start.size < 1 or not all(edge.size for edge in rises):
            raise noise_measure.NoiseError("the detector gave no REF edge or no UP or DN pulse")
        return start[0], max(edge[0] for edge in rises)

    return edge_sigma(environ, folder, "pfd", lines, tran, 8e-9, window, vdd)


# The divider's first FB rise after power-up, near 19 ns at tt, switches the
# same nodes at the same slews as the next one 20 ns later, within 1e-5, so
# the run ends after it
DIVIDER_STOP = 24e-9


def divider_sigma(environ, folder, vdd, band):
    """The divider's FB edge at N = 20 from a 1 GHz clock, from its state with CLK low."""
    period = 1 / CARRIER
    lines = [model_fit.header(environ), model.code_sources(vdd, band, DIVIDE),
             "XM clk p0 p1 p2 p3 ext 0 fb vdd 0 mmd", "XWFB fb 0 cparasitic c=5f", f"VDD vdd 0 {vdd:g}"]
    tran = {"op": ["VCLK clk 0 0 ac 1"],
            "run": [f"VCLK clk 0 PULSE(0 {vdd:g} 0.2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})"],
            "skip": {"vdd", "clk", "p0", "p1", "p2", "p3", "ext", "b0", "b1"}, "input": "vclk"}

    def window(data):
        rises = measure.crossings(*data["fb"], vdd / 2)
        if rises.size < 1:
            raise noise_measure.NoiseError("the divider gave no FB edge")
        return rises[-1] - period, rises[-1]

    return edge_sigma(environ, folder, "divider", lines, tran, DIVIDER_STOP, window, vdd)


# ------------------------------------------------------------------------------
# Loop transfers from the model
# ------------------------------------------------------------------------------

def loop_transfers(found, folder, band, control):
    """The model's linear loop at the lock point: output phase in cycles per reference cycle over N, and
    per ampere into VBP and into VCTRL, at the model's own .ac frequencies."""
    waves = "loop.txt"
    base = model.linear_deck(found, DIVIDE, band, control, waves)
    drive, output = "Vref refph 0 dc 0 ac 1", f"wrdata {waves} vr(dph) vi(dph)"
    if drive not in base or output not in base:
        raise NoiseBudgetError("the model's linear deck no longer holds its reference drive and output")
    base = base.replace(output, f"wrdata {waves} vr(ph) vi(ph)")
    decks = {"ref": base,
             "vbp": base.replace(drive, "Vref refph 0 dc 0\nInoise vdd vbp dc 0 ac 1"),
             "vctrl": base.replace(drive, "Vref refph 0 dc 0\nInoise vdd vctrl dc 0 ac 1")}
    found_transfers, grid = {}, None
    for name, deck in decks.items():
        model.run(deck.replace(waves, f"loop_{name}.txt"), folder, f"loop_{name}")
        frequency, data = model_fit.read_table(Path(folder) / f"loop_{name}.txt", ["re", "im"])
        if grid is not None and not np.array_equal(grid, frequency):
            raise NoiseBudgetError("the loop transfers do not share their frequencies")
        grid = frequency
        found_transfers[name] = data["re"] + 1j * data["im"]
    # The linear pumps take the reference phase through their sinking half and
    # the divided phase through their sourcing half, so the fitted mismatch of
    # the halves scales the reference's gain. That leaves a floor of about
    # 1e-3 under 1 - H, far above the loop's own error at 10 kHz, so the
    # reference transfer is divided by the ratio of the halves.
    closed = found_transfers["ref"] / DIVIDE / pump_ratio(found, control)
    if abs(1 - closed[0]) > 1e-3:
        raise NoiseBudgetError(f"the model's closed loop is {abs(closed[0]):.5f} at {grid[0]:g} Hz, not 1")
    return grid, closed, found_transfers["vbp"], found_transfers["vctrl"]


def pump_ratio(found, control):
    """Sinking over sourcing current of the fitted pump at a control voltage, as the Verilog-A reads it."""
    pump = found["pump"]
    halves = [model_fit.evaluate([pump[f"{prefix}{k}"] for k in range(6)], pump["vcentre"], pump["vspan"], control)
              for prefix in ("k", "s")]
    return float(halves[0] / halves[1])


def on_frequencies(frequency, spectrum, grid):
    """A spectrum read on another frequency grid, on straight lines of the log-log plot."""
    spectrum = np.maximum(np.asarray(spectrum, float), 1e-300)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise noise_measure.NoiseError("a noise spectrum does not cover the loop's frequencies")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(spectrum)))


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

LEFT_OUT = {
    "ring": "Gamma is measured at OUTP only and taken half a cycle later for OUTN and alike for the "
            "inner stages, whose wire loads are lighter; noise at the tail nodes reaches the outputs "
            "through the held pair only; flicker at OUTP and OUTN is taken as uncorrelated, which "
            "overstates the tail's share",
    "resistor": "the replica's noise current is referred to VBP with VBN held and enters the fitted "
                "loop's VBP node, whose impedance is the fit's R, Cp and ring load",
    "pumps": "the held on and off states are weighted by the reset pulse's share of the cycle; the "
             "switching transients and the reference's correlation with the bias generator are left out",
    "pfd_divider": "each switching node's settled noise over its slew, before the edge; the larger "
                   "noise of a stage while it is in its high-gain region is left out, while the UPB "
                   "and DNB paths are counted with UP and DN",
    "bias": "VBN and VBP from the bias generator, less the replica's own part, through the ring's "
            "gains Kp (fitted) and Kn (from the fitted Kv and the DC slopes), shaped as oscillator "
            "noise; supply noise and the reference are left out",
}


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def lock(found):
    band = int(model_fit.nearest_band(found, DIVIDE)[0])
    control = model_fit.lock_point(found, band, CARRIER)
    return band, control


def budget(environ, folder, found):
    """Random jitter at 1.0 GHz from 10 kHz to 25 MHz, in total and by source, as model estimates.

    Runs its decks in folder/noise and writes there phase_noise.csv (dBc/Hz by source against
    frequency), isf.csv and noise_notes.txt. Returns the figures.
    """
    began = cpu_seconds()
    check_inner_nodes(environ)
    place = Path(folder) / "noise"
    place.mkdir(parents=True, exist_ok=True)
    vdd = found["vdd"]
    band, control = lock(found)
    kv, kp = model_fit.gain(found, band, control), model_fit.prop_gain(found, band, control)

    # ring: impulse sensitivity and device noise at held states
    isf, frequency, quiet, linearity, notes = kicks(environ, place, vdd, band, control)
    states = ring_states(quiet, frequency)
    held, capacitance = ring_noise(environ, place, vdd, band, control, states)
    white, flicker = noise_measure.ring_coefficients(isf, held, STAGES)

    # bias generator, replica, pumps, detector and divider
    bias_hz, bias_fm, replica_fm, replica, slopes = bias_noise(environ, place, vdd, band, control, kv, kp)
    duty = found["pfd"]["reset"] * REF_HZ
    pump_hz, pump_c, pump_p, pump_cp = pump_noise(environ, place, vdd, band, control, states[2], duty)
    pfd, pfd_nodes = pfd_sigma(environ, place, vdd)
    divider, divider_nodes = divider_sigma(environ, place, vdd, band)

    # everything through the fitted loop
    grid, closed, to_vbp, to_vctrl = loop_transfers(found, place, band, control)
    high_pass = np.abs(1 - closed) ** 2
    cycles = (2 * math.pi) ** 2
    ring_free = noise_measure.ssb((white + flicker / grid) / (2 * math.pi * grid) ** 2)
    timing = noise_measure.sampled_timing(math.hypot(pfd, divider), REF_HZ)
    pumps = (np.abs(to_vctrl) ** 2 * on_frequencies(pump_hz, pump_c, grid)
             + np.abs(to_vbp) ** 2 * on_frequencies(pump_hz, pump_p, grid)
             + 2 * np.real(to_vctrl * np.conj(to_vbp)) * np.interp(np.log(grid), np.log(pump_hz), pump_cp))
    level = {
        "ring": ring_free * high_pass,
        "resistor": noise_measure.ssb(cycles * np.abs(to_vbp) ** 2 * on_frequencies(bias_hz, replica, grid)),
        "pumps": noise_measure.ssb(cycles * np.maximum(pumps, 0.0)),
        "pfd_divider": noise_measure.ssb((2 * math.pi * CARRIER) ** 2 * np.abs(closed) ** 2 * timing),
        "bias": noise_measure.ssb(on_frequencies(bias_hz, bias_fm, grid) / grid ** 2 * high_pass),
    }
    total = sum(level.values())

    # The replica's noise read as frequency noise on VBP and shaped as the
    # oscillator's must agree with the same noise as a current into the
    # fitted loop's VBP, since both loops hold the same R, Cp and ring load.
    check = noise_measure.ssb(on_frequencies(bias_hz, replica_fm, grid) / grid ** 2 * high_pass)

    figures = {"random_jitter_ps": noise_measure.jitter(grid, total, LOW_HZ, HIGH_HZ, CARRIER) * 1e12}
    for name in SOURCES:
        figures[f"random_jitter_{name}_ps"] = noise_measure.jitter(grid, level[name], LOW_HZ, HIGH_HZ, CARRIER) * 1e12
    at = lambda values, offset=REPORT_HZ: float(np.exp(np.interp(math.log(offset), np.log(grid), np.log(values))))
    figures["phase_noise_1mhz_dbc"] = float(noise_measure.dbc(at(total)))
    figures["ring_free_1mhz_dbc"] = float(noise_measure.dbc(at(ring_free)))
    swing = float(np.ptp(quiet["pr"][1][quiet["pr"][0] > KICK_START]))
    gamma_rms, gamma_dc = (value * capacitance * swing for value in noise_measure.rms_and_mean(*isf))
    figures["isf_rms"], figures["isf_dc"] = gamma_rms, gamma_dc
    figures["kick_linearity_pct"] = linearity * 100

    # tables and notes
    write_tables(place, grid, level, total, ring_free, isf, capacitance * swing)
    shares = {name: figures[f"random_jitter_{name}_ps"] for name in SOURCES}
    notes += [
        f"lock point: N = {DIVIDE}, band {band}, VCTRL = {control:.4f} V, Kv = {kv / 1e9:.3f} GHz/V, "
        f"Kp = {kp / 1e9:.3f} GHz/V, Kn = {slopes['kn'] / 1e9:.3f} GHz/V "
        f"(dVBN/dVCTRL = {slopes['dvbn']:.3f}, dVBP/dVCTRL = {slopes['dvbp']:.3f})",
        f"Gamma at OUTP with qmax = {capacitance * 1e15:.1f} fF x {swing:.3f} V: rms {gamma_rms:.3f}, dc {gamma_dc:.4f}",
        f"ring devices: white {white:.4g} rad^2/s^2/Hz, flicker {flicker:.4g} rad^2/s^2, "
        f"corner {flicker / white if white else float('nan'):.3g} Hz",
        f"pumps: reset pulse {found['pfd']['reset'] * 1e12:.0f} ps, duty {duty:.4f}",
        f"replica noise as frequency noise on VBP: "
        f"{noise_measure.jitter(grid, check, LOW_HZ, HIGH_HZ, CARRIER) * 1e12:.3f} ps "
        f"(against {figures['random_jitter_resistor_ps']:.3f} ps through the fitted loop)",
        f"detector {pfd * 1e15:.1f} fs rms over {len(pfd_nodes)} nodes, divider {divider * 1e15:.1f} fs "
        f"rms over {len(divider_nodes)} nodes",
        *(f"{name}: {figures[f'random_jitter_{name}_ps']:.3f} ps; {LEFT_OUT[name]}" for name in SOURCES),
        f"largest source: {noise_measure.largest(shares)}",
        "phase noise (dBc/Hz) by source at " + ", ".join(f"{f / 1e3:g}" for f in TABLE_HZ) + " kHz:",
        *(f"  {name:<12}" + "".join(f"{float(noise_measure.dbc(at(level[name], f))):8.1f}" for f in TABLE_HZ)
          for name in SOURCES),
        f"  {'total':<12}" + "".join(f"{float(noise_measure.dbc(at(total, f))):8.1f}" for f in TABLE_HZ),
        f"budget CPU {cpu_seconds() - began:.0f} s, Python and ngspice together",
    ]
    (place / "noise_notes.txt").write_text("\n".join(notes) + "\n")
    return figures


def write_tables(place, grid, level, total, ring_free, isf, qmax):
    columns = [*SOURCES, "total", "ring_free"]
    curves = [level[name] for name in SOURCES] + [total, ring_free]
    values = np.column_stack([grid, *(noise_measure.dbc(curve) for curve in curves)])
    np.savetxt(place / "phase_noise.csv", values, delimiter=",", fmt="%.6g",
               header="frequency_hz," + ",".join(f"{name}_dbc" for name in columns), comments="")
    phases, gamma = isf
    order = np.argsort(phases)
    np.savetxt(place / "isf.csv", np.column_stack([phases[order], gamma[order] * qmax]), delimiter=",",
               fmt="%.6g", header="phase,gamma", comments="")


# ------------------------------------------------------------------------------
# Runs by hand
# ------------------------------------------------------------------------------

def fit_from_json(path):
    """The parts of a model fit that the budget reads, from the model bench's fit.json."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseBudgetError(f"cannot read the fit {path}: {error}") from None
    try:
        return {"corner": record["corner"], "vdd": record["vdd"], "temp": record["temp"], "window": record["window"],
                "mid": model_fit.mid_window(record["vdd"]), "osc": record["osc"], "filter": record["filter"],
                "pump": record["pump"], "preset": record["preset"], "restart": record["restart"],
                "loads": {node: value * 1e-15 for node, value in record["loads_ff"].items()},
                "pfd": {"reset": record["pfd_reset_ps"] * 1e-12}}
    except KeyError as error:
        raise NoiseBudgetError(f"the fit {path} has no {error}") from None


def main():
    """python3 -m pitvane.noise RUN OUT: the budget from a model bench's run folder (its fit.json, header
    and netlist) into OUT; with no arguments, inside signoff, the model's fit and then the budget."""
    if len(sys.argv) == 3:
        run, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
        found = fit_from_json(run / "fit.json")
        environ = {**os.environ, "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "SIGNOFF_VDD": f"{found['vdd']:g}", "SIGNOFF_TEMP": f"{found['temp']:g}",
                   "SIGNOFF_CORNER": found["corner"], "SPICE_USERINIT_DIR": str(run.parent.parent.parent / "spice")}
        os.environ["SPICE_USERINIT_DIR"] = environ["SPICE_USERINIT_DIR"]
    elif len(sys.argv) == 1:
        environ = dict(os.environ)
        out = Path(environ["SIGNOFF_DIR"])
        found = model.fit(environ, out, only=DIVIDE, supply=False)
    else:
        raise NoiseBudgetError("usage: python3 -m pitvane.noise [RUN OUT]")
    out.mkdir(parents=True, exist_ok=True)
    for name, value in budget(environ, out, found).items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseBudgetError, noise_measure.NoiseError, measure.MeasureError, model.ModelError, FitError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
