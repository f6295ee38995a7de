# ------------------------------------------------------------------------------
# model_fit.py    fit of the behavioural model to the block netlists
# ------------------------------------------------------------------------------

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pitvane import measure

REF_HZ      = 50e6
BANDS       = 4
DEGREE      = 4         # of log frequency against VBP, per band
TUNE_STEP   = 20e-12    # 50 steps a cycle at 1 GHz
TUNE_LONG   = 80e-9     # longest tuning run, at the slow end of a band
SUPPLY_STOP = 24e-9
INJECT      = 200e-9    # test current for the replica and stage resistances


class FitError(RuntimeError):
    pass


def window(vdd):
    return 0.35, vdd - 0.50


def mid_window(vdd):
    return (vdd - 0.15) / 2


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
    return (f".include \"{environ['SIGNOFF_HEADER']}\"\n"
            f".include \"{environ['SIGNOFF_NETLIST']}\"\n")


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
    lines += ["XBU vctrl vbpu vbnu vdd 0 biasgen", "XPU hi lo lo hi outu vbnu vdd 0 chargepump", "VOU outu vctrl 0",
              "XBD vctrl vbpd vbnd vdd 0 biasgen", "XPD lo hi hi lo outd vbnd vdd 0 chargepump", "VOD outd vctrl 0"]

    # replica resistance from a test current each way
    # preset switched on, at the swept voltage
    lines += ["XPS hi vctrl_ps vbpps vdd 0 preset", "VPS vctrl_ps vctrl 0", "XBPS vctrl vbpps vbnps vdd 0 biasgen"]

    for name, current in (("rp", INJECT), ("rn", -INJECT)):
        lines += [f"XB{name} vctrl vbp{name} vbn{name} vdd 0 biasgen", f"I{name} 0 vbp{name} {current:g}"]

    # one stage switched fully, all its tail current through OUTN
    for name, current in (("sp", INJECT), ("sn", -INJECT)):
        lines += [f"XB{name} vctrl vbp{name} vbn{name} vdd 0 biasgen",
                  f"XS{name} hi lo p{name} o{name} o{name} vbn{name} lo lo vdd t{name} vco_stage",
                  f"VT{name} t{name} 0 0", f"I{name} 0 o{name} {current:g}"]

    lines += [".control", "set num_threads=1", f"dc VC {grid[0]:g} {grid[-1] + 1e-6:g} {grid[1] - grid[0]:g}",
              "wrdata dc.txt i(vou) i(vod) v(vbprp) v(vbprn) v(vbnrp) v(osp) v(osn) i(vtsp) v(vbpu) i(vps)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def fit_dc(environ, folder, vdd):
    grid = dc_grid(vdd)
    simulate(dc_deck(environ, vdd, grid), folder, "fit_dc", environ)
    control, data = read_table(Path(folder) / "dc.txt", ["up", "down", "vbp_p", "vbp_n", "vbn", "out_p", "out_n", "tail", "vbp", "preset"])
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
        "preset": -data["preset"],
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


def tuning_deck(environ, vdd, band, control, stop):
    lines = [f"* Pitvane model fit, band {band} at VCTRL = {control:g} V", header(environ),
             f"VDD vdd 0 {vdd:g}", f"VC vctrl 0 {control:g}", f"VHI hi 0 {vdd:g}", "VLO lo 0 0"]
    lines += ring_lines("r", band, "vctrl")

    # The ring starts from its outputs apart, because it rests at balance otherwise
    lines += [f".ic v(pr)={vdd:g} v(nr)={vdd - 0.3:g}", ".control", "set num_threads=1",
              f"tran 5p {stop:.4g} 0 {TUNE_STEP:g}", "wrdata tune.txt v(pr)-v(nr)", ".endc", ".end", ""]
    return "\n".join(lines)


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

    Each run lasts sixteen periods of a guess from the point before, since the slow end of a band runs
    ten times slower than its fast end. A run that shows no steady ring is repeated once at the
    longest length.
    """
    place = Path(folder) / f"tune{band}"
    place.mkdir(exist_ok=True)
    found, guess = [], 1e9
    for control in grid:
        for stop in (min(TUNE_LONG, 2e-9 + 16 / guess), TUNE_LONG):
            simulate(tuning_deck(environ, vdd, band, control, stop), place, f"fit_tune_{control:g}", environ)
            frequency = ring_frequency(*measure.read_wrdata(place / "tune.txt", ["ring"])["ring"])
            if np.isfinite(frequency) or stop >= TUNE_LONG:
                break
        found.append(frequency)
        if np.isfinite(frequency):
            guess = 0.6 * frequency
    return found


def fit_tuning(environ, folder, vdd):
    grid = tuning_grid(vdd)

    # two processes at most, one thread each; a fast band beside a slow one
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {band: pool.submit(tune_band, environ, folder, vdd, band, grid) for band in (0, 3, 1, 2)}
        results = {band: run.result() for band, run in runs.items()}
    return {"vctrl": grid, "hz": np.array([results[band] for band in range(BANDS)])}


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
    lines += [".control", "set num_threads=1", f"tran 5p {SUPPLY_STOP:g} 0 {TUNE_STEP / 2:g}",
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
    lines += [".control", "set num_threads=1", "tran 1p 50n 0 5p", "wrdata pfd.txt v(up) v(dn)", ".endc", ".end", ""]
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
    if not (40e-12 < found["c1"] < 160e-12 and 1e-12 < found["cp"] < 4e-12):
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


def evaluate(coefficients, centre, span, x):
    """The fitted value at x, with the tangent of ln(y) outside the fitted range, as the Verilog-A has it."""
    u = (np.asarray(x, float) - centre) / span
    inside = np.clip(u, -1, 1)
    value = np.polynomial.polynomial.polyval(inside, coefficients)
    slope = np.polynomial.polynomial.polyval(inside, np.polynomial.polynomial.polyder(coefficients))
    return np.exp(value + slope * (u - inside))


def fit(environ, folder):
    """Every parameter of the model at the corner of environ, from short runs of the block netlists.

    Returns a dict that holds the tuning table, the pump, replica and stage curves, the fitted
    coefficients of the three Verilog-A models, the supply sensitivity and the ring's loads.
    """
    vdd = float(environ["SIGNOFF_VDD"])
    low, high = window(vdd)
    found = {"corner": environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": float(environ.get("SIGNOFF_TEMP", "nan")),
             "window": [low, high], "mid": mid_window(vdd)}

    dc = fit_dc(environ, folder, vdd)
    tuning = fit_tuning(environ, folder, vdd)

    # The table is read against VBP as the bias generator sets it at DC. The
    # running ring pulls the mean of VBP some mV lower, and that shift is part of
    # the measured frequency, so an oscillator model fed by the transistor bias
    # generator lands on the transistor ring's frequency.
    tuning["vbp"] = np.interp(tuning["vctrl"], dc["vctrl"], dc["vbp"])
    found["dc"], found["tuning"] = dc, tuning

    # oscillator table against the mean VBP of each run
    centre = float(np.mean(tuning["vbp"][[0, -1]]))
    span = float(np.ptp(tuning["vbp"]) / 2)
    osc = {"vcentre": centre, "vspan": span, "vdd0": vdd, "fref": REF_HZ}
    errors = []
    for band in range(BANDS):
        coefficients, error = log_polynomial(tuning["vbp"], tuning["hz"][band], centre, span, DEGREE)
        errors.append(error)
        osc.update({f"c{band}{k}": float(value) for k, value in enumerate([*coefficients, 0.0])})
    found["osc"], found["tuning_fit_error"] = osc, max(errors)

    # pump halves and bias current against VCTRL, replica resistance against the bias current
    inside = (dc["vctrl"] >= low - 0.05) & (dc["vctrl"] <= high + 0.05)
    control = dc["vctrl"][inside]
    centre, span = float(np.mean(control[[0, -1]])), float(np.ptp(control) / 2)
    pump = {"vcentre": centre, "vspan": span, "vdd0": vdd}
    for prefix, name in (("s", "pump_up"), ("k", "pump_down")):
        coefficients, error = log_polynomial(control, dc[name][inside], centre, span, 5)
        pump.update({f"{prefix}{k}": float(value) for k, value in enumerate(coefficients)})
        errors.append(error)
    filt = {"vcentre": centre, "vspan": span, "vdd0": vdd,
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

    # preset as a Thevenin source: I = (V - ratio * VDD) / r
    slope, offset = np.polyfit(control, dc["preset"][inside], 1)
    if slope <= 0:
        raise FitError("the preset draws no current that grows with VCTRL")
    found["preset"] = {"ratio": float(-offset / slope / vdd), "r": float(1 / slope)}

    # figures at mid-window
    mid = mid_window(vdd)
    pick = lambda name: float(np.interp(mid, dc["vctrl"], dc[name]))
    found["pump_ua"] = (pick("pump_up") + pick("pump_down")) / 2 * 1e6
    found["r_ohm"] = pick("r_ohm")
    found["x"] = found["pump_ua"] * 1e-6 / pick("id")
    found["y"] = found["r_ohm"] * pick("gm")

    # supply sensitivity at 1.0 GHz in the band nearest it at mid-window
    band = nearest_band(found, 20)[0]
    vbp = lock_point(found, band, 20 * REF_HZ)
    supply = fit_supply(environ, folder, vdd, band, float(np.interp(vbp, tuning["vbp"], tuning["vctrl"])))
    osc["sens"] = supply["supply_sens"]
    found["supply"] = {"band": band, "vbp": vbp, **supply}

    found["loads"] = fit_loads(environ, folder, vdd, mid, pick("vbp"), pick("vbn"))
    found["pfd"] = fit_pfd(environ, folder, vdd)
    return found


def band_frequency(found, band, vbp):
    osc = found["osc"]
    return evaluate([osc[f"c{band}{k}"] for k in range(DEGREE + 1)], osc["vcentre"], osc["vspan"], vbp)


def mid_frequencies(found, control=None):
    """Each band's frequency at mid-window, or at the control voltage given."""
    control = found["mid"] if control is None else control
    vbp = float(np.interp(control, found["tuning"]["vctrl"], found["tuning"]["vbp"]))
    return np.array([float(band_frequency(found, band, vbp)) for band in range(BANDS)])


def search_point(found):
    """VCTRL at which the band search counts: where the fitted preset holds it, else mid-window."""
    return found["preset"]["ratio"] * found["vdd"] if "preset" in found else found["mid"]


def nearest_band(found, n, resolution=1 / 256):
    """Bands that the search can pick for N: the nearest where the preset holds VCTRL, and any other within one count of it."""
    distance = np.abs(mid_frequencies(found, search_point(found)) - n * REF_HZ) / (n * REF_HZ)
    return [band for band in np.argsort(distance) if distance[band] <= distance.min() + resolution]


def lock_point(found, band, target):
    """VBP at which the fitted band runs at target, by bisection on the fitted curve (frequency falls as VBP rises)."""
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


def gain(found, band, vbp, step=1e-4):
    """dF/dVBP of the fitted band, Hz/V (negative)."""
    return float((band_frequency(found, band, vbp + step) - band_frequency(found, band, vbp - step)) / (2 * step))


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
        "loads_ff": {node: value * 1e15 for node, value in found["loads"].items()},
        "osc": found["osc"], "pump": found["pump"], "filter": found["filter"],
        "preset": found["preset"], "pfd_reset_ps": found["pfd"]["reset"] * 1e12,
        "fit_error": {"tuning": found["tuning_fit_error"], "dc": found["dc_fit_error"]},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return record
