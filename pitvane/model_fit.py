# ------------------------------------------------------------------------------
# model_fit.py    fit of the behavioural model to the block netlists
# ------------------------------------------------------------------------------

import json
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pitvane import measure, runs
from pitvane.runs import REF_HZ, mid_window

BANDS       = 4
DEGREE      = 4         # of log frequency against VCTRL, per band
TUNE_STEP   = 20e-12    # 50 steps a cycle at 1 GHz, and never finer
# 60 steps a cycle of the guess move the band frequencies by under 0.1 %
# from 80, and the bandwidth and peaking at tt by under 0.2 %.
TUNE_CYCLES = 60        # steps a cycle of the guess, which lies below the frequency
TUNE_LONG   = 300e-9    # longest tuning run, at the slow end of a band
PROP_STEP   = 10e-3     # unit of VBP's offsets from its DC value, with VBN held
PROP_POINTS = 3         # across the lock span, for the answer to VBP
SUPPLY_STOP = 24e-9
INJECT      = 200e-9    # test current for the replica and stage resistances

# Preset ladder
CODES              = 64
CURRENT_CODES      = (0, 63)        # codes whose current is swept against VCTRL
LADDER_CODE        = 0              # whose ladder nodes give every tap
MID_CODE           = 32             # mid-window, where the search counts
TAP_DEGREE         = 3
TAP_RESIDUE        = 0.25e-3        # farthest tap from the cubic
GAP                = 15e-3          # closest point to a tap in the resistance fit
HELD_TOLERANCE     = 2e-3
RESISTANCE_DEGREE  = 7
RESISTANCE_ERROR   = 0.03

# Divider restart. At 500 MHz FB follows its own CLK edge within one period
# at every corner, so the edge is known.
RESTART_HZ     = 500e6
RESTART_N      = 10
RESTART_START  = 2e-9
RESTART_SLOT   = 12             # CLK periods from one fall of DRST to the next
RESTART_LEADS  = (0.1e-9, 0.0, -0.07e-9, -0.14e-9, -0.21e-9, -0.28e-9)
# The first restart after the supply ramp lands two periods early with the
# bounded count, so one slot before the measured ones is not read
RESTART_WARM   = 1
SETUP_BRACKET  = 0.2e-9
DELAY_SPREAD   = 30e-12


class FitError(RuntimeError):
    pass


def window(vdd):
    return 0.35, vdd - 0.50


def tuning_grid(vdd):
    """Control voltages of the tuning table, past both ends of the window.

    The top end stops 50 mV past the window, where the slowest band already runs near 100 MHz.
    """
    low, high = window(vdd)
    return np.round(np.linspace(low - 0.10, high + 0.05, 8), 4)


def dc_grid(vdd):
    low, high = window(vdd)
    return np.round(np.arange(low - 0.15, high + 0.15 + 1e-9, 0.01), 4)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def header(environ):
    lines = [environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], *runs.PARTS]
    return "".join(f".include \"{path}\"\n" for path in lines)


def simulate(deck, folder, name, environ):
    """One ngspice run in folder; a run that fails or prints an error raises FitError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environ)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "aborted" in text or "Timestep too small" in text:
        raise FitError(f"ngspice failed in {path}; see {log}")
    return text


def read_table(path, columns):
    """An ngspice wrdata file of one sweep: the first column, then one value for each of columns."""
    data = measure.read_wrdata(path, columns)
    return data[columns[0]][0], {name: values for name, (_, values) in data.items()}


# ------------------------------------------------------------------------------
# Pumps, replica resistance and delay stage at DC
# ------------------------------------------------------------------------------

def dc_deck(environ, vdd, grid):
    """Both pump halves, the VBP replica with a test current either way, and one delay stage switched fully.

    Every block takes VBN from its own bias generator, which sees the swept control voltage, so each
    current follows the window as it does in the loop. The stage's load gates are tied to OUTN, which
    makes both load devices one diode at the full tail current, the gm of the loop equations.
    """
    lines = [f"* Pitvane model fit, pumps and bias at DC", header(environ),
             f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {grid[0]:g}", f"VHI hi 0 {vdd:g}", "VLO lo 0 0",
             ".options rshunt=1e12 reltol=1e-5 vntol=1e-9"]

    # source half on, sink half on; each output sits at VCTRL through its own ammeter
    for name, inputs in (("u", "hi lo lo hi"), ("d", "lo hi hi lo")):
        bias = f"pd{name} vcp{name} vcn{name} nd{name}"
        lines += [f"XB{name} vctrl vbp{name} vbn{name} vdd 0 biasgen", f"XR{name} vbn{name} {bias} vdd 0 pumpref",
                  f"XP{name} {inputs} out{name} {bias} vdd 0 chargepump", f"VO{name} out{name} vctrl 0"]

    # preset switched on at both ends of the ladder, at the swept voltage, each VBP on its own bias generator
    for code in CURRENT_CODES:
        bits = " ".join("hi" if level else "lo" for level in code_levels(code))
        lines += [f"XPS{code} hi lo {bits} vps{code} vbpps{code} tapps{code} vdd 0 preset", f"VPS{code} vps{code} vctrl 0",
                  f"VPB{code} vbpps{code} vbpb{code} 0", f"XBPS{code} vctrl vbpb{code} vbnps{code} vdd 0 biasgen"]

    # replica resistance from a test current each way
    for name, current in (("rp", INJECT), ("rn", -INJECT)):
        lines += [f"XB{name} vctrl vbp{name} vbn{name} vdd 0 biasgen", f"I{name} 0 vbp{name} {current:g}"]

    # one stage switched fully, all its tail current through OUTN
    for name, current in (("sp", INJECT), ("sn", -INJECT)):
        lines += [f"XB{name} vctrl vbp{name} vbn{name} vdd 0 biasgen",
                  f"XS{name} hi lo p{name} o{name} o{name} vbn{name} lo lo vdd t{name} vco_stage",
                  f"VT{name} t{name} 0 0", f"I{name} 0 o{name} {current:g}"]

    vectors = ("i(vou) i(vod) v(vbprp) v(vbprn) v(vbnrp) v(osp) v(osn) i(vtsp) v(vbpu) "
               + " ".join(f"i(vps{code})" for code in CURRENT_CODES) + f" i(vpb{LADDER_CODE}) v(vbpb{LADDER_CODE}) "
               + " ".join(f"v(xps{LADDER_CODE}.l{code})" for code in range(CODES)))
    lines += [f".save {vectors}", ".control", "set num_threads=1",
              f"dc VC {grid[0]:g} {grid[-1] + 1e-6:g} {grid[1] - grid[0]:g}", f"wrdata dc.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def fit_dc(environ, folder, vdd):
    grid = dc_grid(vdd)
    simulate(dc_deck(environ, vdd, grid), folder, "fit_dc", environ)
    codes = [f"preset{code}" for code in CURRENT_CODES]
    control, data = read_table(Path(folder) / "dc.txt", ["up", "down", "vbp_p", "vbp_n", "vbn", "out_p", "out_n", "tail", "vbp",
                                                         *codes, "preset_vbp", "preset_vbp_level",
                                                         *[f"ladder{code}" for code in range(CODES)]])
    if control.size != grid.size:
        raise FitError(f"the DC sweep gave {control.size} points, expected {grid.size}")
    return {
        "vctrl": control,
        "vbp": (data["vbp_p"] + data["vbp_n"]) / 2,
        "vbn": data["vbn"],
        # ngspice gives the current into the ammeter's positive node: the source half pushes it there
        "pump_up": data["up"],
        "pump_down": -data["down"],
        "r_ohm": (data["vbp_p"] - data["vbp_n"]) / (2 * INJECT),
        "id": np.abs(data["tail"]),
        "gm": 2 * INJECT / (data["out_p"] - data["out_n"]),
        # current into the preset's VCTRL and VBP pins
        "preset": {code: -data[f"preset{code}"] for code in CURRENT_CODES},
        "preset_vbp": -data["preset_vbp"],
        "preset_vbp_level": data["preset_vbp_level"],
        "ladder": np.array([data[f"ladder{code}"] for code in range(CODES)]),
    }


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def ring_lines(name, band, control, supply="vdd", high="hi"):
    """One oscillator with its buffer as load, band bits tied to the rails."""
    bits = [high if band & 1 else "lo", high if band >> 1 else "lo"]
    return [f"XV{name} {control} vbp{name} vbn{name} {bits[0]} {bits[1]} p{name} n{name} {supply} 0 vco",
            f"XD{name} p{name} n{name} c{name} {supply} 0 d2s",
            f"XW{name}p p{name} 0 cparasitic c=4f", f"XW{name}n n{name} 0 cparasitic c=4f"]


def run_length(guess, long=False):
    """Stop time and largest step of a ring run: sixteen periods of guess at TUNE_CYCLES steps each, or the longest run."""
    if long:
        return TUNE_LONG, max(TUNE_STEP, TUNE_LONG / (16 * TUNE_CYCLES))
    stop = min(TUNE_LONG, 2e-9 + 16 / guess)
    return stop, max(TUNE_STEP, min(1 / (TUNE_CYCLES * guess), stop / (16 * TUNE_CYCLES)))


def tuning_deck(environ, vdd, band, control, stop, step=TUNE_STEP, vbp=None):
    """One ring and its buffer at VCTRL = control; with vbp given, VBP is forced there and VBN alone
    follows VCTRL. vbp is a level, or a list of (time, level) for a PWL source.
    """
    lines = [f"* Pitvane model fit, band {band} at VCTRL = {control:g} V", header(environ),
             f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {control:g}", f"VHI hi 0 {vdd:g}", "VLO lo 0 0"]
    lines += ring_lines("r", band, "vctrl")
    if isinstance(vbp, (list, tuple)):
        lines.append("VP vbpr 0 PWL(" + " ".join(f"{at:.6g} {level:.6g}" for at, level in vbp) + ")")
    elif vbp is not None:
        lines.append(f"VP vbpr 0 {vbp:.6g}")

    # The ring starts from its outputs apart, because it rests at balance otherwise
    lines += [f".ic v(pr)={vdd:g} v(nr)={vdd - 0.3:g}", ".save v(pr) v(nr)", ".control", "set num_threads=1",
              f"tran 5p {stop:.4g} 0 {step:.4g}", "wrdata tune.txt v(pr)-v(nr)", ".endc", ".end", ""]
    return "\n".join(lines)


# The rising side reaches past the 50 mV that three pumps lifted VBP on the
# loop bench's 1 ns step at fast. Rings at 10 and 30 mV either way gave the
# model 26 % against the transistor step there, these 22 %.
PROP_RINGS = {"m3": -3 * PROP_STEP, "m1": -PROP_STEP, "p2": 2 * PROP_STEP, "p6": 6 * PROP_STEP}

# One run holds VBP at each offset in turn. A ring started from its operating
# point drifts by up to 0.3 % over its first twenty periods, while a step of
# VBP from a running ring settles within two, so every offset is read after a
# step. Periods are those of the guess.
PROP_SETTLE = 20        # before the first offset is read
PROP_SKIP   = 2         # after each step
PROP_READ   = 4         # read at each offset


def kick_curve(offsets, logs):
    """Gain g = d ln(f) / dVBP at VBP's DC value and bend c of ln(f) = ln(f0) + g k (1 + c k), k being VBP's offset.

    offsets are four offsets of VBP and logs ln(f) at each, fitted by a cubic. The answer is steeper
    below the DC value and flattens above it, where the loads turn off, so c is negative.
    """
    offsets, logs = np.asarray(offsets, float), np.asarray(logs, float)
    if offsets.size != 4 or logs.size != 4 or not np.all(np.isfinite(logs)):
        raise FitError(f"ln(f) at VBP offsets {offsets} is {logs}")
    _, gain, square, _ = np.polynomial.polynomial.polyfit(offsets, logs, 3)
    if not gain < 0:
        raise FitError(f"a gain to VBP of {gain:g} /V does not fall as VBP rises")
    return float(gain), float(square / gain)


def ring_frequency(t, wave):
    """Mean frequency over the second half of a run, or nan when the ring does not run there.

    The ring's period settles over about ten cycles after the start, as its bias settles.
    """
    try:
        edges = measure.crossings(t, wave, 0.0)
        edges = edges[edges >= t[-1] / 2]
        return measure.frequency(edges) if edges.size >= 3 else float("nan")
    except measure.MeasureError:
        return float("nan")


def tune_band(environ, folder, vdd, band, grid):
    """Frequency at each control voltage, from the fast end up.

    Each run lasts sixteen periods of a guess from the point before, at TUNE_CYCLES steps a period,
    since the slow end of a band runs ten times slower than its fast end. A run that shows no
    steady ring is repeated once at the longest length.
    """
    place = Path(folder) / f"tune{band}"
    place.mkdir(exist_ok=True)
    found, guess = [], 1e9
    for control in grid:
        for long in (False, True):
            stop, step = run_length(guess, long)
            simulate(tuning_deck(environ, vdd, band, control, stop, step), place, f"fit_tune_{control:g}", environ)
            frequency = ring_frequency(*measure.read_wrdata(place / "tune.txt", ["ring"])["ring"])
            if np.isfinite(frequency):
                break
        found.append(frequency)
        if np.isfinite(frequency):
            guess = 0.6 * frequency
    return found


def prop_schedule(guess, levels):
    """VBP's PWL points and the read window of each level, for one run that holds the levels in turn.

    The first level is held PROP_SETTLE periods of guess and then read for PROP_READ; every later
    level is stepped to in 20 ps, left for PROP_SKIP periods and read for PROP_READ.
    """
    period = 1 / guess
    ends = [2e-9 + (PROP_SETTLE + PROP_READ) * period]
    for _ in levels[1:]:
        ends.append(ends[-1] + (PROP_SKIP + PROP_READ) * period)
    points = [(0.0, levels[0])]
    for end, before, after in zip(ends, levels, levels[1:]):
        points += [(end, before), (end + 20e-12, after)]
    return points, [(end - PROP_READ * period, end) for end in ends]


def window_frequencies(t, wave, windows):
    """Mean frequency inside each (start, end) window from its first to its last rising crossing, nan where
    fewer than three fall inside."""
    try:
        edges = measure.crossings(t, wave, 0.0)
    except measure.MeasureError:
        return [float("nan")] * len(windows)
    found = []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges <= end)]
        found.append(measure.frequency(inside) if inside.size >= 3 and end <= t[-1] else float("nan"))
    return found


def prop_point(environ, folder, vdd, band, control, vbp, guess):
    """Gain and bend of one band's answer to VBP with VBN held (kick_curve), at one control voltage
    and DC level of VBP, from the frequency expected there."""
    place = Path(folder) / f"prop{band}_{control:g}"
    place.mkdir(exist_ok=True)
    guess = 0.8 * guess
    points, windows = prop_schedule(guess, [vbp + offset for offset in PROP_RINGS.values()])
    step = max(TUNE_STEP, 1 / (TUNE_CYCLES * guess))
    stop = windows[-1][1] + 0.5 / guess
    simulate(tuning_deck(environ, vdd, band, control, stop, step, points), place, "fit_prop", environ)
    hz = window_frequencies(*measure.read_wrdata(place / "tune.txt", ["ring"])["ring"], windows)
    if not all(np.isfinite(value) and value > 0 for value in hz):
        raise FitError(f"a ring of band {band} stopped with VBP forced at VCTRL = {control:g} V")
    return kick_curve(list(PROP_RINGS.values()), [math.log(value) for value in hz])


def fit_tuning(environ, folder, vdd):
    grid = tuning_grid(vdd)

    # two processes at most, one thread each; a fast band beside a slow one
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {band: pool.submit(tune_band, environ, folder, vdd, band, grid) for band in (0, 3, 1, 2)}
        results = {band: run.result() for band, run in runs.items()}
    return {"vctrl": grid, "hz": np.array([results[band] for band in range(BANDS)])}


def prop_grid(vdd):
    """Points across the lock span, 50 mV inside the window, where every lock point lies.

    At the top of the window the fast corner's ring runs faster, not slower, with VBP 30 mV
    above its DC value.
    """
    low, high = window(vdd)
    return np.round(np.linspace(low + 0.05, high - 0.05, PROP_POINTS), 4)


def fit_prop(environ, folder, vdd, tuning, dc, bands=range(BANDS)):
    """Gain and bend (kick_curve) of each band given to VBP with VBN held, at PROP_POINTS across the lock span.

    The rows of bands not given hold nan.
    """
    grid = prop_grid(vdd)
    levels = np.interp(grid, dc["vctrl"], dc["vbp"])
    logs = np.log(np.where(np.isfinite(tuning["hz"]), tuning["hz"], 1e6))
    guesses = [np.exp(np.interp(grid, tuning["vctrl"], row)) for row in logs]
    # two processes at most, one point of one band each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {band: [pool.submit(prop_point, environ, folder, vdd, band, *point)
                       for point in zip(grid, levels, guesses[band])]
                for band in (0, 3, 1, 2) if band in bands}
        results = {band: [run.result() for run in points] for band, points in runs.items()}
    empty = [(np.nan, np.nan)] * grid.size
    return {"vctrl": grid, "gain": np.array([[g for g, _ in results.get(band, empty)] for band in range(BANDS)]),
            "bend": np.array([[b for _, b in results.get(band, empty)] for band in range(BANDS)])}


# ------------------------------------------------------------------------------
# Supply sensitivity and ring loads
# ------------------------------------------------------------------------------

def supply_deck(environ, vdd, band, control):
    """The ring at the corner supply and 5 % either side, VDD - VCTRL held as C1 holds it."""
    lines = [f"* Pitvane model fit, supply sensitivity of band {band}", header(environ), "VLO lo 0 0"]
    names = []
    for name, scale in (("m", 0.95), ("z", 1.0), ("p", 1.05)):
        supply = vdd * scale
        lines += [f"VDD{name} vdd{name} 0 {supply:g}", f"VC{name} c{name} 0 {supply - (vdd - control):g}",
                  f"VHI{name} hi{name} 0 {supply:g}"]
        lines += ring_lines(name, band, f"c{name}", f"vdd{name}", f"hi{name}")
        lines.append(f".ic v(p{name})={supply:g} v(n{name})={supply - 0.3:g}")
        names.append(name)
    vectors = " ".join(f"v(p{name})-v(n{name})" for name in names)
    lines += [".save " + " ".join(f"v(p{name}) v(n{name})" for name in names), ".control", "set num_threads=1",
              f"tran 5p {SUPPLY_STOP:g} 0 {TUNE_STEP / 2:g}",
              f"wrdata supply.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_supply(environ, folder, vdd, band, control):
    simulate(supply_deck(environ, vdd, band, control), folder, "fit_supply", environ)
    data = measure.read_wrdata(Path(folder) / "supply.txt", ["m", "z", "p"])
    low, mid, high = (ring_frequency(*data[name]) for name in ("m", "z", "p"))
    if not np.all(np.isfinite([low, mid, high])):
        raise FitError("the ring stopped in the supply sensitivity run")

    # (df/f)/(dVDD/VDD), the larger side with its sign
    sides = [(high - mid) / mid / 0.05, (mid - low) / mid / 0.05]
    return {"supply_sens": max(sides, key=abs), "hz": mid}


def loads_deck(environ, vdd, control, vbp, vbn, node):
    """Capacitance on VBP or VBN of the oscillator less that of its bias generator alone, by .ac."""
    lines = [f"* Pitvane model fit, ring load on {node}", header(environ), f"VDD vdd 0 {vdd:g}",
             f"VC vctrl 0 {control:g}", "VLO lo 0 0"]
    for name, cell in (("o", f"vctrl vbpo vbno lo lo po no vdd 0 vco"), ("b", "vctrl vbpb vbnb vdd 0 biasgen")):
        lines.append(f"X{name} {cell}")
        for kind, level in (("vbp", vbp), ("vbn", vbn)):
            ac = " ac 1" if kind == node else ""
            lines.append(f"V{kind}{name} {kind}{name} 0 {level:g}{ac}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              f"let cap = (imag(-i(v{node}o)) - imag(-i(v{node}b))) / (2 * pi * 1e6)",
              f"echo \"cap = $&cap\"", ".endc", ".end", ""]
    return "\n".join(lines)


def pfd_deck(environ, vdd):
    """The transistor PFD with REF and FB rising together, so both outputs pulse for its reset time."""
    edge = 50e-12
    pulse = f"PULSE(0 {vdd:g} 5n {edge:g} {edge:g} {10e-9 - edge:g} 20n)"
    lines = [f"* Pitvane model fit, PFD reset pulse", header(environ), f"VDD vdd 0 {vdd:g}",
             f"VREF ref 0 {pulse}", f"VFB fb 0 {pulse}", "VHOLD hold 0 0",
             "XPFD ref fb hold up upb dn dnb vdd 0 pfd"]
    lines += [f"XW{name} {name} 0 cparasitic c=20f" for name in ("up", "upb", "dn", "dnb")]
    lines += [".save v(up) v(dn)", ".control", "set num_threads=1", "tran 1p 50n 0 10p", "wrdata pfd.txt v(up) v(dn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def fit_pfd(environ, folder, vdd):
    """Width of the PFD's UP and DN pulses when REF and FB rise together, the mean of the last two."""
    simulate(pfd_deck(environ, vdd), folder, "fit_pfd", environ)
    data = measure.read_wrdata(Path(folder) / "pfd.txt", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(*data[name], vdd / 2)
        falls = measure.crossings(*data[name], vdd / 2, rising=False)
        if rises.size < 2 or falls.size < 2:
            raise FitError(f"the PFD's {name.upper()} gave no pulse with REF and FB together")
        widths.append(falls[-1] - rises[-1])
    if not 50e-12 < np.mean(widths) < 1e-9:
        raise FitError(f"a PFD reset pulse of {np.mean(widths) * 1e12:.0f} ps is not credible")
    return {"reset": float(np.mean(widths))}


def filter_deck(environ, vdd, control, vbp, node):
    """C1 or Cp of the filter block at the corner, by .ac from one of its nodes with the others held."""
    lines = [f"* Pitvane model fit, filter capacitance on {node}", header(environ), f"VDD vdd 0 {vdd:g}",
             f"VCT vct 0 {control:g}{' ac 1' if node == 'VCT' else ''}",
             f"VBP vbp 0 {vbp:g}{' ac 1' if node == 'VBP' else ''}",
             "XF vct vbp vdd filter", ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
             f"let cap = imag(-i({node.lower()})) / (2 * pi * 1e6)", "echo \"cap = $&cap\"", ".endc", ".end", ""]
    return "\n".join(lines)


def printed_cap(text, what):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith("cap =")]
    if len(values) != 1:
        raise FitError(f"no capacitance printed for {what}")
    return float(values[0])


def fit_filter(environ, folder, vdd, control, vbp):
    found = {}
    for name, node in (("c1", "VCT"), ("cp", "VBP")):
        text = simulate(filter_deck(environ, vdd, control, vbp, node), folder, f"fit_filter_{name}", environ)
        found[name] = printed_cap(text, name)
    if not (40e-12 < found["c1"] < 200e-12 and 0.3e-12 < found["cp"] < 4e-12):
        raise FitError(f"filter capacitors of {found['c1']:g} F and {found['cp']:g} F are not credible")
    return found


def fit_loads(environ, folder, vdd, control, vbp, vbn):
    found = {}
    for node in ("vbp", "vbn"):
        text = simulate(loads_deck(environ, vdd, control, vbp, vbn, node), folder, f"fit_load_{node}", environ)
        values = [line.split("=")[1] for line in text.splitlines() if line.startswith("cap =")]
        if len(values) != 1:
            raise FitError(f"no ring load printed for {node}")
        found[node] = float(values[0])
        if not 10e-15 < found[node] < 10e-12:
            raise FitError(f"ring load on {node} of {found[node]:g} F is not credible")
    return found


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def log_polynomial(x, y, centre, span, degree):
    """Coefficients, lowest first, of ln(y) against (x - centre) / span; points that are not finite are left out."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    keep = np.isfinite(y) & (y > 0)
    if np.count_nonzero(keep) < degree + 2:
        raise FitError(f"{np.count_nonzero(keep)} usable points for a fit of degree {degree}")
    u = (x[keep] - centre) / span
    coefficients = np.polynomial.polynomial.polyfit(u, np.log(y[keep]), degree)
    error = np.exp(np.polynomial.polynomial.polyval(u, coefficients)) / y[keep] - 1
    return coefficients, float(np.max(np.abs(error)))


def log_minimax(x, y, centre, span, degree, rounds=300):
    """As log_polynomial, but the coefficients keep the largest error of ln(y) least (Lawson's reweighting).

    Least squares leaves its largest error where a curve bends sharply, which a minimax fit spreads
    over the whole range.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    keep = np.isfinite(y) & (y > 0)
    if np.count_nonzero(keep) < degree + 2:
        raise FitError(f"{np.count_nonzero(keep)} usable points for a fit of degree {degree}")
    u = (x[keep] - centre) / span
    basis, target = np.vander(u, degree + 1, increasing=True), np.log(y[keep])
    weight = np.full(u.size, 1 / u.size)
    best, least = None, np.inf
    for _ in range(rounds):
        root = np.sqrt(weight)
        coefficients = np.linalg.lstsq(basis * root[:, None], target * root, rcond=None)[0]
        residue = np.abs(basis @ coefficients - target)
        if residue.max() < least:
            best, least = coefficients, residue.max()

        # an exact fit leaves only rounding to weigh by
        if least < 1e-12:
            break
        weight = weight * residue / np.sum(weight * residue)
    error = np.exp(basis @ best - target) - 1
    return best, float(np.max(np.abs(error)))


def evaluate(coefficients, centre, span, x):
    """The fitted value at x, with the tangent of ln(y) outside the fitted range, as the Verilog-A has it."""
    u = (np.asarray(x, float) - centre) / span
    inside = np.clip(u, -1, 1)
    value = np.polynomial.polynomial.polyval(inside, coefficients)
    slope = np.polynomial.polynomial.polyval(inside, np.polynomial.polynomial.polyder(coefficients))
    return np.exp(value + slope * (u - inside))


def fit(environ, folder, only=None, supply=True):
    """Every parameter of the model at the corner of environ, from short runs of the block netlists.

    Returns a dict that holds the tuning table, the pump, replica and stage curves, the fitted
    coefficients of the three Verilog-A models, the supply sensitivity and the ring's loads. The gain
    to VBP is measured in the bands that the search can pick for some N from 10 to 20, or for N = only
    alone. With supply false the supply sensitivity is not measured and reads 0.
    """
    vdd = float(environ["SIGNOFF_VDD"])
    low, high = window(vdd)
    found = {"corner": environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": float(environ.get("SIGNOFF_TEMP", "nan")),
             "window": [low, high], "mid": mid_window(vdd)}

    dc = fit_dc(environ, folder, vdd)
    found["preset"] = fit_preset(dc, low, high, vdd)
    found["restart"] = fit_restart(environ, folder, vdd)
    tuning = fit_tuning(environ, folder, vdd)
    tuning["vbp"] = np.interp(tuning["vctrl"], dc["vctrl"], dc["vbp"])
    found["dc"], found["tuning"] = dc, tuning

    # oscillator table against VCTRL at DC, with VBP's offset from VCTRL
    centre = float(np.mean(tuning["vctrl"][[0, -1]]))
    span = float(np.ptp(tuning["vctrl"]) / 2)
    osc = {"vcentre": centre, "vspan": span, "vdd0": vdd, "fref": REF_HZ}
    errors = []
    for band in range(BANDS):
        coefficients, error = log_polynomial(tuning["vctrl"], tuning["hz"][band], centre, span, DEGREE)
        errors.append(error)
        osc.update({f"c{band}{k}": float(value) for k, value in enumerate([*coefficients, 0.0])})
    osc.update(offset_fit(dc, low, high, centre, span))
    found["osc"], found["tuning_fit_error"] = osc, max(errors)

    # gain to VBP alone as a share of the gain to VCTRL, and its bend, in the bands that the search
    # can pick; a band never picked takes those of the nearest band measured
    divides = range(10, 21) if only is None else [only]
    measured = sorted({int(band) for n in divides for band in nearest_band(found, n)})
    prop = fit_prop(environ, folder, vdd, tuning, dc, measured)
    found["prop"] = prop
    for band in range(BANDS):
        source = min(measured, key=lambda picked: (abs(picked - band), picked))
        coefficients = [osc[f"c{source}{k}"] for k in range(DEGREE + 1)]
        share = share_fit(coefficients, centre, span, prop["vctrl"], prop["gain"][source])
        osc.update({f"g{band}{k}": float(value) for k, value in enumerate(share)})
        osc[f"k{band}"] = float(np.median(prop["bend"][source]))

    # pump halves and bias current against VCTRL, replica resistance against the bias current
    inside = (dc["vctrl"] >= low - 0.05) & (dc["vctrl"] <= high + 0.05)
    control = dc["vctrl"][inside]
    centre, span = float(np.mean(control[[0, -1]])), float(np.ptp(control) / 2)
    pump = {"vcentre": centre, "vspan": span, "vdd0": vdd}
    for prefix, name in (("s", "pump_up"), ("k", "pump_down")):
        coefficients, error = log_polynomial(control, dc[name][inside], centre, span, 5)
        pump.update({f"{prefix}{k}": float(value) for k, value in enumerate(coefficients)})
        errors.append(error)
    filt = {"vcentre": centre, "vspan": span, "vdd0": vdd, **offset_fit(dc, low, high, centre, span),
            **fit_filter(environ, folder, vdd, mid_window(vdd), float(np.interp(mid_window(vdd), dc["vctrl"], dc["vbp"])))}
    coefficients, error = log_polynomial(control, dc["id"][inside], centre, span, 5)
    filt.update({f"d{k}": float(value) for k, value in enumerate(coefficients)})
    errors.append(error)
    bias = np.log(dc["id"][inside])
    filt.update({"lcentre": float(np.mean(bias[[0, -1]])), "lspan": float(np.ptp(bias) / 2)})
    coefficients, error = log_polynomial(bias, dc["r_ohm"][inside], filt["lcentre"], filt["lspan"], 4)
    filt.update({f"r{k}": float(value) for k, value in enumerate([*coefficients, 0.0])})
    errors.append(error)
    found["pump"], found["filter"] = pump, filt
    found["dc_fit_error"] = max(errors[BANDS:])

    # figures at mid-window
    mid = mid_window(vdd)
    pick = lambda name: float(np.interp(mid, dc["vctrl"], dc[name]))
    found["pump_ua"] = (pick("pump_up") + pick("pump_down")) / 2 * 1e6
    found["r_ohm"] = pick("r_ohm")
    found["x"] = found["pump_ua"] * 1e-6 / pick("id")
    found["y"] = found["r_ohm"] * pick("gm")

    # supply sensitivity at 1.0 GHz in the band nearest it at mid-window
    osc["sens"] = 0.0
    if supply:
        band = nearest_band(found, 20)[0]
        control = lock_point(found, band, 20 * REF_HZ)
        measured = fit_supply(environ, folder, vdd, band, control)
        osc["sens"] = measured["supply_sens"]
        found["supply"] = {"band": band, "vctrl": control, **measured}

    found["loads"] = fit_loads(environ, folder, vdd, mid, pick("vbp"), pick("vbn"))
    found["pfd"] = fit_pfd(environ, folder, vdd)
    return found


def held_voltage(volts, current):
    """VCTRL at which the preset's current crosses zero, rising, by interpolation."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    if volts.size < 4 or volts.shape != current.shape or not np.all(np.isfinite(current)):
        raise FitError("the preset's current needs four finite points inside the window")
    rising = np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))
    if rising.size != 1 or np.count_nonzero(current[:-1] * current[1:] < 0) != 1:
        raise FitError("the preset's current does not cross zero once, rising, inside the window")
    k = rising[0]
    return float(volts[k] - current[k] * (volts[k + 1] - volts[k]) / (current[k + 1] - current[k]))


def fit_preset(dc, low, high, vdd):
    """The preset as the tap of its code behind a resistance, I = (V - tap) / R(V, code), and a weak path to VBP.

    Every tap is read from the ladder of the preset at LADDER_CODE where its current crosses zero,
    so that no current loads the ladder, and the taps, shares of VDD, are a cubic in the code. The
    switches conduct less as VCTRL or the tap rises towards VDD, so ln R is fitted against VCTRL at
    both ends of the ladder (CURRENT_CODES), leaving out points within GAP of the tap, and the model
    takes it between them in proportion to the code. A straight Thevenin line would miss the held
    voltage by tens of mV. At the top code with slow devices and -40 C, the NMOS switches turn
    off across the tap, and ln R bends there more sharply than a quartic follows (8 % by least
    squares), so the fit is a minimax septic.
    """
    inside = (dc["vctrl"] >= low - 0.05) & (dc["vctrl"] <= high + 0.05)
    volts = dc["vctrl"][inside]
    held = {code: held_voltage(volts, dc["preset"][code][inside]) for code in CURRENT_CODES}
    taps = np.array([np.interp(held[LADDER_CODE], volts, row[inside]) for row in dc["ladder"]])
    if not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise FitError("the preset's taps do not rise with every code")
    scaled = np.arange(CODES) / (CODES - 1)
    shares = np.polynomial.polynomial.polyfit(scaled, taps / vdd, TAP_DEGREE)
    residue = float(np.max(np.abs(np.polynomial.polynomial.polyval(scaled, shares) * vdd - taps)))
    if residue > TAP_RESIDUE:
        raise FitError(f"a tap lies {residue * 1e3:.2f} mV off the cubic through the taps")

    # The pass gates carry no DC current, so each code holds VCTRL at its tap
    for code, voltage in held.items():
        if abs(voltage - taps[code]) > HELD_TOLERANCE:
            raise FitError(f"the preset holds VCTRL at {voltage:.4f} V at code {code}, its tap lies at {taps[code]:.4f} V")

    # resistance from the tap to VCTRL at each end of the ladder
    centre, span = float((volts[0] + volts[-1]) / 2), float((volts[-1] - volts[0]) / 2)
    curves, errors = {}, []
    for code in CURRENT_CODES:
        apart = np.abs(volts - taps[code]) > GAP
        current = dc["preset"][code][inside][apart]
        resistance = (volts[apart] - taps[code]) / current
        if np.any(resistance <= 0):
            raise FitError(f"the preset's current at code {code} flows against VCTRL's offset from its tap")
        curves[code], error = log_minimax(volts[apart], resistance, centre, span, RESISTANCE_DEGREE)
        errors.append(error)
    if max(errors) > RESISTANCE_ERROR:
        raise FitError(f"the preset's resistance lies up to {max(errors) * 100:.1f} % off its fit")

    # weak switch from TAP to VBP, a straight line inside the window; its offset is leakage
    window = (dc["vctrl"] >= low) & (dc["vctrl"] <= high)
    slope = np.polyfit(dc["preset_vbp_level"][window] - taps[LADDER_CODE], dc["preset_vbp"][window], 1)[0]
    if not slope > 0:
        raise FitError("the preset's path to VBP carries no current that grows with VBP")

    return {"ratio": float(taps[MID_CODE] / vdd), "taps": [float(value) for value in taps], "tap_residue": residue,
            **{f"t{k}": float(value) for k, value in enumerate(shares)},
            "vcentre": centre, "vspan": span, "vdd0": vdd,
            **{f"a{k}": float(value) for k, value in enumerate(curves[CURRENT_CODES[0]])},
            **{f"b{k}": float(value) for k, value in enumerate(curves[CURRENT_CODES[1]])},
            "resistance_error": max(errors), "rbp": float(1 / slope)}


def preset_tap(found, code):
    """VCTRL at which the fitted preset holds a code."""
    return found["preset"]["taps"][int(code)]


def nearest_code(found, control):
    """The preset code whose tap lies nearest a control voltage."""
    return int(np.argmin(np.abs(np.asarray(found["preset"]["taps"]) - control)))


def code_levels(code):
    """C0..C5 of a preset code."""
    if not 0 <= code < CODES:
        raise FitError(f"no preset code {code}")
    return [(code >> bit) & 1 for bit in range(6)]


# ------------------------------------------------------------------------------
# Divider restart
# ------------------------------------------------------------------------------

def restart_deck(environ, vdd):
    """The divider at N = RESTART_N on a clock through kit inverters, DRST falling once a slot at each of RESTART_LEADS
    ahead of a clock rise at the sources, and rising again before the next slot."""
    period = 1 / RESTART_HZ
    points = [(0.0, vdd)]
    for slot, lead in enumerate(RESTART_LEADS[:1] * RESTART_WARM + RESTART_LEADS):
        start = RESTART_START + slot * RESTART_SLOT * period
        fall = start + period - lead
        points += [(fall, vdd), (fall + 50e-12, 0), (start + (RESTART_SLOT - 0.3) * period, 0),
                   (start + (RESTART_SLOT - 0.3) * period + 50e-12, vdd)]
    stop = RESTART_START + (RESTART_WARM + len(RESTART_LEADS)) * RESTART_SLOT * period
    bits, ext = runs.divider_bits(RESTART_N)
    levels = {"p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3], "ext": ext}
    lines = [f"* Pitvane model fit, divider restart", runs.header(environ), f"VDD vdd 0 {vdd:g}",
             f"VDIV vddiv 0 pwl(0 0 1n {vdd:g})",
             f"VCLK clkin 0 PULSE(0 {vdd:g} {RESTART_START - 25e-12:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
             "VDRST drstin 0 PWL(" + " ".join(f"{at:.12g} {level:g}" for at, level in points) + ")",
             *[f"V{name} {name}in 0 {vdd * level:g}\nR{name} {name}in {name} 1k" for name, level in levels.items()],
             runs.driver("clk", "clkin", "clk", "vdd"), runs.driver("drst", "drstin", "drst", "vdd"),
             "XDIV clk p0 p1 p2 p3 ext drst fb vddiv 0 mmd",
             "* the clock gate's pins and the PFD's input",
             "CGATE clk 0 8f", "CFB fb 0 5f",
             "XWCLK clk 0 cparasitic c=6f", "XWFB fb 0 cparasitic c=4f", "XWDRST drst 0 cparasitic c=4f",
             ".save v(clk) v(drst) v(fb)",
             "* Plain trapezoidal steps stalled on a program input at tt; a little damping runs through",
             ".control", "set num_threads=1", "option method=trap xmu=0.45",
             f"tran 5p {stop:.6g} 0 {period / 25:.4g}", "wrdata restart.txt v(clk) v(drst) v(fb)", ".endc", ".end", ""]
    return "\n".join(lines)


def restart_timing(t, clock, drst, fb, vdd, n, period):
    """Delay from a CLK rise to the FB rise that it makes, and the synchroniser's setup, from restarts of the divider.

    The first FB rise after each fall of DRST follows CLK edge n - 1 after the edge that took the
    fall, by the delay, which must be under one period. An edge takes the fall when it comes
    setup or more after it, so the setup lies between the latest edge that missed a fall and the
    earliest that took one. Returns (delay, setup, spread of the delays).
    """
    rises = measure.crossings(t, clock, vdd / 2)
    falls = measure.crossings(t, drst, vdd / 2, rising=False)
    fb_rises = measure.crossings(t, fb, vdd / 2)
    delays, taken, missed = [], [], []
    for fall in falls:
        after = fb_rises[fb_rises > fall]
        if after.size == 0:
            raise FitError(f"FB never rose after DRST fell at {fall * 1e9:.3g} ns")
        last = np.flatnonzero(rises < after[0])
        if last.size == 0 or last[-1] < n:
            raise FitError(f"too few CLK edges before the FB rise at {after[0] * 1e9:.3g} ns")
        delay = after[0] - rises[last[-1]]
        first = last[-1] - (n - 1)
        if not 0 < delay < period or not -period < rises[first] - fall < 2 * period:
            raise FitError(f"the FB rise at {after[0] * 1e9:.3g} ns follows no CLK edge of a count of {n} from the fall")
        delays.append(delay)
        taken.append(rises[first] - fall)
        missed.append(rises[first - 1] - fall)
    if len(delays) < 3:
        raise FitError("fewer than three restarts of the divider")
    low, high = max(missed), min(taken)
    if not low < high or high - low > SETUP_BRACKET:
        raise FitError(f"the setup lies between {low * 1e12:.0f} and {high * 1e12:.0f} ps, which no restart brackets")
    return float(np.mean(delays)), float((low + high) / 2), float(np.ptp(delays))


def fit_restart(environ, folder, vdd):
    """The divider's CLK-to-FB delay and its synchroniser's setup (restart_timing), as the oscillator model takes them."""
    simulate(restart_deck(environ, vdd), folder, "fit_restart", environ)
    data = measure.read_wrdata(Path(folder) / "restart.txt", ["clk", "drst", "fb"])
    t = data["clk"][0]
    read = t >= RESTART_START + RESTART_WARM * RESTART_SLOT / RESTART_HZ
    delay, setup, spread = restart_timing(t[read], data["clk"][1][read], data["drst"][1][read], data["fb"][1][read],
                                          vdd, RESTART_N, 1 / RESTART_HZ)
    if spread > DELAY_SPREAD:
        raise FitError(f"the divider's CLK-to-FB delay spreads by {spread * 1e12:.0f} ps over its restarts")
    return {"delay": delay, "setup": setup}


def offset_fit(dc, low, high, centre, span):
    """o0..o2: VBP less VCTRL at DC inside the window, a quadratic in (VCTRL - centre) / span."""
    inside = (dc["vctrl"] >= low) & (dc["vctrl"] <= high)
    if np.count_nonzero(inside) < 4:
        raise FitError("too few DC points inside the window for VBP's offset")
    values = np.polynomial.polynomial.polyfit((dc["vctrl"][inside] - centre) / span,
                                              dc["vbp"][inside] - dc["vctrl"][inside], 2)
    return {f"o{k}": float(value) for k, value in enumerate(values)}


def log_slope(coefficients, centre, span, x):
    """d ln(y) / dx of a fit, constant outside the fitted range as the Verilog-A has it."""
    u = np.clip((np.asarray(x, float) - centre) / span, -1, 1)
    return np.polynomial.polynomial.polyval(u, np.polynomial.polynomial.polyder(coefficients)) / span


def share_fit(coefficients, centre, span, controls, gains):
    """g0..g2: the gain to VBP alone as a share of the fitted gain to VCTRL, a quadratic in the normalised VCTRL.

    The share of a symmetric-load ring varies less across a band than either gain alone, which
    bends up steeply at the top of the window.
    """
    shares = np.asarray(gains, float) / log_slope(coefficients, centre, span, controls)
    if not np.all(np.isfinite(shares)) or np.any(shares <= 0) or np.any(shares >= 1.5):
        raise FitError(f"the ring's gain to VBP is {', '.join(f'{v:.3f}' for v in shares)} of its gain to VCTRL")
    return np.polynomial.polynomial.polyfit((np.asarray(controls, float) - centre) / span, shares, 2)


def band_frequency(found, band, control):
    """The fitted band's frequency at DC at a control voltage."""
    osc = found["osc"]
    return evaluate([osc[f"c{band}{k}"] for k in range(DEGREE + 1)], osc["vcentre"], osc["vspan"], control)


def prop_gain(found, band, control):
    """dF/dVBP of the fitted band with VBN held, Hz/V (negative), at a control voltage."""
    osc = found["osc"]
    u = np.clip((control - osc["vcentre"]) / osc["vspan"], -1, 1)
    share = osc[f"g{band}0"] + u * (osc[f"g{band}1"] + u * osc[f"g{band}2"])
    coefficients = [osc[f"c{band}{k}"] for k in range(DEGREE + 1)]
    return float(share * log_slope(coefficients, osc["vcentre"], osc["vspan"], control) * band_frequency(found, band, control))


def vbp_offset(found, control):
    """VBP less VCTRL at DC, as the fitted oscillator reads it."""
    osc = found["osc"]
    u = np.clip((control - osc["vcentre"]) / osc["vspan"], -1, 1)
    return float(osc["o0"] + u * (osc["o1"] + u * osc["o2"]))


def mid_frequencies(found, control=None):
    """Each band's frequency at mid-window, or at the control voltage given."""
    control = found["mid"] if control is None else control
    return np.array([float(band_frequency(found, band, control)) for band in range(BANDS)])


def search_point(found):
    """VCTRL at which the band search counts: where the fitted preset holds it, else mid-window."""
    return found["preset"]["ratio"] * found["vdd"] if "preset" in found else found["mid"]


def nearest_band(found, n, resolution=1 / 256):
    """Bands that the search can pick for N: the nearest where the preset holds VCTRL, and any other within one count of it."""
    distance = np.abs(mid_frequencies(found, search_point(found)) - n * REF_HZ) / (n * REF_HZ)
    return [band for band in np.argsort(distance) if distance[band] <= distance.min() + resolution]


def lock_point(found, band, target):
    """VCTRL at which the fitted band runs at target, by bisection on the fitted curve (frequency falls as VCTRL rises)."""
    low, high = 0.0, found["vdd"]
    if not band_frequency(found, band, high) < target < band_frequency(found, band, low):
        raise FitError(f"band {band} cannot reach {target / 1e6:g} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if band_frequency(found, band, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain(found, band, control, step=1e-4):
    """dF/dVCTRL of the fitted band at DC, Hz/V (negative)."""
    return float((band_frequency(found, band, control + step) - band_frequency(found, band, control - step)) / (2 * step))


def write_json(found, path):
    """fit.json: the corner, the tuning table in MHz and the loop figures at mid-window."""
    tuning = found["tuning"]
    record = {
        "corner": found["corner"], "vdd": found["vdd"], "temp": found["temp"], "window": found["window"],
        "tuning": {"vctrl": [float(v) for v in tuning["vctrl"]], "vbp": [round(float(v), 5) for v in tuning["vbp"]],
                   "mhz": [[None if not np.isfinite(f) else round(float(f) / 1e6, 3) for f in row] for row in tuning["hz"]]},
        "mid_mhz": [round(float(f) / 1e6, 3) for f in mid_frequencies(found)],
        "search_vctrl": search_point(found),
        "search_mhz": [round(float(f) / 1e6, 3) for f in mid_frequencies(found, search_point(found))],
        "pump_ua": found["pump_ua"], "r_ohm": found["r_ohm"],
        "c1_pf": found["filter"]["c1"] * 1e12, "cp_pf": found["filter"]["cp"] * 1e12,
        "x": found["x"], "y": found["y"], "supply_sens": found["osc"]["sens"],
        "prop": {"vctrl": [float(v) for v in found["prop"]["vctrl"]],
                 "dlnf_dvbp": [[round(float(g), 4) for g in row] for row in found["prop"]["gain"]],
                 "bend_per_v": [[round(float(b), 3) for b in row] for row in found["prop"]["bend"]]},
        "loads_ff": {node: value * 1e15 for node, value in found["loads"].items()},
        "osc": found["osc"], "pump": found["pump"], "filter": found["filter"],
        "preset": found["preset"], "restart": found["restart"], "pfd_reset_ps": found["pfd"]["reset"] * 1e12,
        "fit_error": {"tuning": found["tuning_fit_error"], "dc": found["dc_fit_error"]},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return record
