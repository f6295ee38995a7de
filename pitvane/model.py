# ------------------------------------------------------------------------------
# model.py    behavioural loop, fitted per corner, and its figures
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pitvane import measure, model_fit, model_measure, monitor_measure, runs
from pitvane.model_fit import FitError
from pitvane.runs import REF_HZ

ROOT   = Path(__file__).resolve().parent.parent
OSDI   = ROOT / "build" / "model"
MODELS = ("pitvane_osc", "pitvane_filter", "pitvane_pump", "pitvane_preset")

REF_PERIOD = 1 / REF_HZ
FIRST_REF  = 5e-9       # first reference edge; FB then starts low, a quarter cycle from its edge
FB_EDGE    = 50e-12     # 10 to 90 % edge of the behavioural FB
STEP_RUN   = 1.2e-6     # after the reference step
STEP_EARLY = 10         # reference cycles in lock before the step
MAX_STEP   = 10e-12     # runs from lock, 100 steps a cycle at 1 GHz
SUPPLY_HZ  = 10e6
SUPPLY_AMP = 10e-3
TOLERANCE  = 500e-6

# Delay of each XSPICE gate; the detector's reset pulse is the fitted one
GATE_DELAY  = 20e-12


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def osdi_control():
    """pre_osdi lines for a deck's control block; the Verilog-A is compiled by make build."""
    missing = [name for name in MODELS if not (OSDI / f"{name}.osdi").is_file()]
    if missing:
        raise ModelError(f"{', '.join(missing)} not compiled in {OSDI}; run make build")
    return "\n".join(f"pre_osdi {OSDI / name}.osdi" for name in MODELS)


def card(name, kind, values):
    fields = [f"{key}={value:.10g}" for key, value in values.items()]
    rows = [" ".join(fields[k:k + 6]) for k in range(0, len(fields), 6)]
    return f".model {name} {kind}\n" + "\n".join(f"+ {row}" for row in rows)


PRESET_CARD = ["t0", "t1", "t2", "t3", "vcentre", "vspan", "vdd0", *[f"a{k}" for k in range(8)],
               *[f"b{k}" for k in range(8)], "rbp"]


def preset_parameters(found):
    return {name: found["preset"][name] for name in PRESET_CARD}


def oscillator_parameters(found, fnom):
    sharp = 2.2 / (2 * np.pi * REF_HZ * FB_EDGE)
    return {**found["osc"], "fnom": fnom, "sharp": sharp, **found["restart"]}


def cards(found, fnom):
    """Model cards of the fitted oscillator, filter, pumps and preset; fnom is the oscillator's phase reference."""
    return "\n".join([
        card("posc", "pitvane_osc", oscillator_parameters(found, fnom)),
        card("pfilter", "pitvane_filter", found["filter"]),
        card("ppump", "pitvane_pump", found["pump"]),
        card("ppumplow", "pitvane_pump", {**found["pump"], "low": 1}),
        card("ppreset", "pitvane_preset", preset_parameters(found)),
    ])


# Each gated input of a proportional output in pumps.spice, and the bands in which it passes
GATES = {"dn": (0, 1, 2, 3), "dn2": (0, 1, 2), "dn3": (0, 1)}


def pump_outputs(path=ROOT / "circuits" / "pumps.spice"):
    """Every pump output in pumps.spice as (node, input, halves): its output node, the DN input that its
    sinking side takes (DN2 and DN3 pass band gates) and its current in halves of a two-half cell.

    Every output must take its bias from the block's one pumpref on VBN, and the one on VCTRL must
    take DN itself.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the pump outputs: {error}") from error
    text = re.sub(r";.*", "", text)
    references = re.findall(r"(?im)^x\S+\s+vbn\s+(\S+\s+\S+\s+\S+\s+\S+)\s+\S+\s+\S+\s+pumpref\s*$", text)
    outputs = re.findall(r"(?im)^x\S+\s+(\S+)\s+(?:\S+\s+){3}(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+\S+\s+\S+"
                         r"\s+chargepump((?:\s+\S+=\S+)*)\s*$", text)
    if len(references) != 1:
        raise ModelError(f"{path} holds {len(references)} pump references on VBN, expected one")
    bias = references[0].lower().split()
    found = []
    for first, out, nodes, parameters in outputs:
        values = dict(item.lower().split("=", 1) for item in parameters.split())
        try:
            halves = int(values.pop("halves", "2"))
        except ValueError as error:
            raise ModelError(f"a pump output in {path} has halves={values.get('halves')}") from error
        if values or halves < 1 or nodes.lower().split() != bias or first.lower() not in GATES:
            raise ModelError(f"a pump output in {path} takes {first} with {parameters.strip() or 'no parameters'}"
                             f" and bias {nodes}, not one of {', '.join(GATES)} and the bias {' '.join(bias)}")
        found.append((out.lower(), first.lower(), halves))
    integrating = [item for item in found if item[0] == "vctrl"]
    if len(integrating) != 1 or integrating[0][1] != "dn" or not any(item[0] == "vbp" for item in found):
        raise ModelError(f"{path} holds no one ungated output on VCTRL or none on VBP")
    return found


def proportional_gated(path=ROOT / "circuits" / "pumps.spice"):
    """For each pump output on VBP, its DN input and its current as a share of the integrating pump's."""
    outputs = pump_outputs(path)
    unit = next(halves for node, _, halves in outputs if node == "vctrl")
    return [(first, halves / unit) for node, first, halves in outputs if node == "vbp"]


def proportional_count(band, path=ROOT / "circuits" / "pumps.spice"):
    """Proportional current on VBP in a band, in integrating pumps."""
    return sum(share for first, share in proportional_gated(path) if band in GATES[first])


# The model's gate of each input: its enable node and whether the pump runs with it low
ENABLES = {"dn": ("vdd", "ppump"), "dn2": ("b3n", "ppump"), "dn3": ("b1", "ppumplow")}


def proportional_pumps(inputs, path=ROOT / "circuits" / "pumps.spice"):
    """Model lines of the pumps on VBP, each with its share; B3N is low in band 3 alone, as the gate's NAND."""
    lines = ["Bband3 b3n 0 v = v(vdd) - v(b0) * v(b1) / v(vdd)"]
    for k, (first, share) in enumerate(proportional_gated(path), 1):
        enable, kind = ENABLES[first]
        lines.append(f"Nprop{k} {inputs} vbp vctrl vdd {enable} {kind} scale={share:g}")
    return "\n".join(lines)


def code_sources(vdd, band, n):
    bits, ext = runs.divider_bits(n)
    levels = {"b0": band & 1, "b1": band >> 1, "p0": bits[0], "p1": bits[1], "p2": bits[2], "p3": bits[3], "ext": ext}
    return "\n".join(f"V{name} {name} 0 {vdd * level:g}" for name, level in levels.items())


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def linear_deck(found, n, band, control, waves, supply=False):
    """The same Verilog-A in the phase domain: the pumps see the reference and divided phases in cycles.

    The small signal is a reference phase of one cycle, or with supply a sine of SUPPLY_AMP on VDD at
    SUPPLY_HZ alone, which reaches the loop through every model's supply dependence.
    """
    vdd = found["vdd"]
    drive = (f"VDD vdd 0 dc {vdd:g} ac {SUPPLY_AMP:g}\nVref refph 0 dc 0" if supply
             else f"VDD vdd 0 dc {vdd:g}\nVref refph 0 dc 0 ac 1")
    sweep = f"ac dec 10 {SUPPLY_HZ / 10:g} {SUPPLY_HZ * 10:g}" if supply else "ac dec 50 10k 200meg"
    output = "vr(ph) vi(ph)" if supply else "vr(dph) vi(dph)"
    return f"""* Pitvane linear loop, N = {n}, band {band}
{drive}
{code_sources(vdd, band, n)}

Nint  refph dph vctrl vctrl vdd vdd ppump
{proportional_pumps("refph dph")}
Nfilt vctrl vbp vdd pfilter
Nosc  vctrl vbp vdd 0 b0 b1 p0 p1 p2 p3 ext 0 ph dph fb posc
Cring vbp vdd {found["loads"]["vbp"]:.4g}

* The phases have no DC solution of their own; these tie them down.
Rph  ph  0 1e12
Rdph dph 0 1e12

{cards(found, n * REF_HZ)}

.nodeset v(vctrl)={control:g} v(vbp)={control + model_fit.vbp_offset(found, control):g}

.control
{osdi_control()}
set num_threads=1
{sweep}
wrdata {waves} {output}
.endc
.end
"""


def run(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "error:" in text or "Timestep too small" in text:
        raise ModelError(f"ngspice failed in {path}; see {log}")
    return text


def lock_parameters(found, n, band):
    """VCTRL, gains to VCTRL and to VBP alone, pump current and R where the fitted band locks at N."""
    control = model_fit.lock_point(found, band, n * REF_HZ)
    dc = found["dc"]
    return {
        "control": control,
        "kv": model_fit.gain(found, band, control),
        "kp": model_fit.prop_gain(found, band, control),
        "icp": float(np.interp(control, dc["vctrl"], (dc["pump_up"] + dc["pump_down"]) / 2)),
        "r": float(np.interp(control, dc["vctrl"], dc["r_ohm"])),
        "pumps": proportional_count(band),
    }


def damping(point, n, c1):
    """Second-order damping of the loop at a lock point: (R' C1 / 2) sqrt(Icp |Kv| / (N C1)).

    R' = m R Kp / Kv is the resistor that one pump and a single control voltage would need, because m
    pumps drive VBP, which moves alone, and the ring answers VBP with its gain Kp, not with Kv.
    """
    resistor = point["pumps"] * point["r"] * point["kp"] / point["kv"]
    return resistor * c1 / 2 * np.sqrt(point["icp"] * abs(point["kv"]) / (n * c1))


def linear_figures(found, folder, n, band):
    point = lock_parameters(found, n, band)
    waves = f"ac_n{n}_b{band}.txt"
    run(linear_deck(found, n, band, point["control"], waves), folder, f"ac_n{n}_b{band}")
    frequency, data = model_fit.read_table(Path(folder) / waves, ["re", "im"])
    closed = data["re"] + 1j * data["im"]
    return {
        "bandwidth_mhz": model_measure.bandwidth(frequency, closed) / 1e6,
        "peaking_db": model_measure.peaking_db(closed),
        "crossover_mhz": model_measure.crossover(frequency, closed) / 1e6,
        "damping": damping(point, n, found["filter"]["c1"]),
    }


CROSSOVER_MHZ = 3.0      # centre of the loop targets, to pick the worst band
DAMPING       = 1.225


def worst_of(bands):
    """Worst figures of several bands: largest bandwidth and peaking, crossover and damping farthest from the plan."""
    if not bands:
        raise ModelError("no band to take the worst of")
    return {
        "bandwidth_mhz": max(item["bandwidth_mhz"] for item in bands),
        "peaking_db": max(item["peaking_db"] for item in bands),
        "crossover_mhz": max((item["crossover_mhz"] for item in bands), key=lambda value: abs(value - CROSSOVER_MHZ)),
        "damping": max((item["damping"] for item in bands), key=lambda value: abs(value - DAMPING)),
    }


ROW_DIVIDES = (10, 20)
ALL_DIVIDES = range(10, 21)


def linear_rows(found, folder):
    """Worst figures of every band that the search can pick at N = 10 and 20, then the crossover and damping
    of every band that it can pick at every N."""
    figures, spread = {}, {}
    for n in ALL_DIVIDES:
        bands = {int(band): linear_figures(found, folder, n, band) for band in model_fit.nearest_band(found, n)}
        if n in ROW_DIVIDES:
            worst = worst_of(list(bands.values()))
            figures.update({f"bandwidth_n{n}_mhz": worst["bandwidth_mhz"], f"peaking_n{n}_db": worst["peaking_db"],
                            f"crossover_n{n}_mhz": worst["crossover_mhz"], f"damping_n{n}": worst["damping"]})
        for band, each in bands.items():
            spread.update({f"crossover_n{n}_b{band}_mhz": each["crossover_mhz"], f"damping_n{n}_b{band}": each["damping"]})
    return {**figures, **spread}


# ------------------------------------------------------------------------------
# Transient loop
# ------------------------------------------------------------------------------

def pwl_clock(rises, vdd, stop, period=REF_PERIOD, edge=50e-12):
    """A PWL clock of 50 % duty whose rising edges cross VDD/2 at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        for at, level in ((rise - edge / 2, 0), (rise + edge / 2, vdd), (rise + period / 2 - edge / 2, vdd),
                          (rise + period / 2 + edge / 2, 0)):
            if at > points[-1][0]:
                points.append((at, level))
    if stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    return " ".join(f"{at:.12g} {level:g}" for at, level in points)


def pwl_levels(changes, vdd, initial=0):
    """A PWL logic level that takes each (time, level) of changes with a 50 ps edge."""
    points, level = [(0.0, vdd * initial)], initial
    for at, new in changes:
        points += [(at, vdd * level), (at + 50e-12, vdd * new)]
        level = new
    return " ".join(f"{at:.12g} {value:g}" for at, value in points)


def digital_models(found):
    """XSPICE cards; the reset pulse of UP and DN is as wide as the transistor PFD's."""
    vdd = found["vdd"]
    reset = found["pfd"]["reset"] - 2 * GATE_DELAY
    return f"""
.model sense  adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
.model high   d_pullup(load=0)
.model low    d_pulldown(load=0)
.model flop   d_dff(clk_delay={GATE_DELAY:g} set_delay={GATE_DELAY:g} reset_delay={GATE_DELAY:g}
+ rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
.model meet   d_and(rise_delay={reset:g} fall_delay={GATE_DELAY:g})
.model either d_or(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})
.model level  dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
"""


def detector():
    """NAND tri-state PFD as two flip-flops and a delayed reset; HOLD keeps both in reset."""
    return """
Aone  one high
Azero zero low
Aup   one refd zero clear up upb flop
Adn   one fbd  zero clear dn dnb flop
Aboth [up dn] both meet
Aclr  [both holdd] clear either
Apump [up dn] [upa dna] level
"""


def analog_core(found, bands="b0 b1", codes="c0 c1 c2 c3 c4 c5", restart="drst_div"):
    """Pumps, filter, preset and oscillator; bands names the oscillator's own band inputs, codes the preset's
    C0..C5 and restart the divider's retimed DRST."""
    return "\n".join(["Nint  upa dna vctrl vctrl vdd vdd ppump", proportional_pumps("upa dna"),
                      "Nfilt vctrl vbp vdd pfilter", f"Npre  preset vctrl vbp vdd 0 {codes} ppreset",
                      f"Nosc  vctrl vbp vdd 0 {bands} p0 p1 p2 p3 ext {restart} ph dph fb posc",
                      f"Cring vbp vdd {found['loads']['vbp']:.4g}"])


def fixed_deck(found, n, band, control, ref_rises, stop, waves):
    """The loop from lock with fixed codes and no preset, given N, the band and the REF edges."""
    vdd = found["vdd"]
    return f"""* Pitvane behavioural loop from lock, N = {n}, band {band}
VDD vdd 0 {vdd:g}
{code_sources(vdd, band, n)}
Vpreset preset 0 0
Vref ref 0 PWL({pwl_clock(ref_rises, vdd, stop)})

Asense [ref fb] [refd fbd] sense
Ahold holdd low
{detector()}
{analog_core(found, codes="0 0 0 0 0 0", restart="0")}

{cards(found, n * REF_HZ)}
{digital_models(found)}

* In lock VCTRL and VBP rest at the lock point and FB rises with REF
.ic v(vdd)={vdd:g} v(vctrl)={control:.6g} v(vbp)={control + model_fit.vbp_offset(found, control):.6g} v(ph)=0 v(dph)={-REF_HZ * ref_rises[0]:.9g}

.control
{osdi_control()}
set num_threads=1
tran 1p {stop:.6g} 0 {MAX_STEP:g} uic
wrdata {waves} v(ref) v(fb) v(ph) v(vctrl)
.endc
.end
"""


def step_response(found, folder, band, n=20, step=1e-9, length=STEP_RUN):
    """Phase error of the model at each reference edge after a reference phase step, from lock.

    The loop runs in lock at N in the given band for ten reference cycles, then every later
    reference edge comes step seconds late. Returns (times, errors): each reference edge after the
    step and FB's nearest edge less it, in seconds, for about length seconds (1.2 us by default).
    """
    control = model_fit.lock_point(found, band, n * REF_HZ)
    rises = FIRST_REF + REF_PERIOD * np.arange(STEP_EARLY + int(np.ceil(length / REF_PERIOD)) + 1)
    stepped = rises + np.where(np.arange(rises.size) >= STEP_EARLY, step, 0.0)
    stop = stepped[-1] + REF_PERIOD / 4
    waves = "step.txt"
    run(fixed_deck(found, n, band, control, stepped, stop, waves), folder, "step")
    data = measure.read_wrdata(Path(folder) / waves, ["ref", "fb", "ph", "vctrl"])
    vdd = found["vdd"]
    ref = measure.crossings(*data["ref"], vdd / 2)
    fb = measure.crossings(*data["fb"], vdd / 2)
    after = ref[ref > stepped[STEP_EARLY] - REF_PERIOD / 4]
    return after, measure.phase_errors(after, fb)


def supply_jitter(found, folder, band, n=20):
    """Peak-to-peak output jitter from the supply sine, by .ac of the linear loop at lock.

    The output's phase modulation of amplitude A cycles is a time error of 2 A / f peak to peak.
    """
    control = model_fit.lock_point(found, band, n * REF_HZ)
    waves = f"supply_n{n}_b{band}.txt"
    run(linear_deck(found, n, band, control, waves, supply=True), folder, f"supply_n{n}_b{band}")
    frequency, data = model_fit.read_table(Path(folder) / waves, ["re", "im"])
    at = int(np.argmin(np.abs(frequency - SUPPLY_HZ)))
    if abs(frequency[at] / SUPPLY_HZ - 1) > 1e-6:
        raise ModelError(f"the supply analysis has no point at {SUPPLY_HZ:g} Hz")
    return float(2 * abs(data["re"][at] + 1j * data["im"][at]) / (n * REF_HZ))


# ------------------------------------------------------------------------------
# Loop with the logic
# ------------------------------------------------------------------------------

PCLK_PERIOD = 10e-9
RESET_LOW   = 100e-9
LOCK_WAIT   = 8e-6      # preset, closing and four in-window counts of 64 cycles
HOP_SWITCH  = 6.5e-6    # the row's 6 us and some cycles, so a miss still reads as a figure
HOP_BAND    = 3e-6
QUIET_TAIL  = 18e-6     # after the last hop, a relock and eight windows in lock for the flag count
SEARCH_WAIT = 48e-6     # six 256-cycle counts, then the lock
# FB's edges bound the step themselves, and the detector's events are
# breakpoints, so the step is left to the integrators' own error control.
# At 250 ps against 100 ps the hop and start figures at tt moved by under 2 %.
LOGIC_STEP  = 250e-12

LOGIC_OUTPUTS = ["p3", "p2", "p1", "p0", "ext", "b1", "b0", "preset", "hold", "tclk_en", "lock",
                 "ref_flag", "freq_flag", "cal_fail", "busy", "lol", "c5", "c4", "c3", "c2", "c1", "c0", "drst", "track"]

# Logic outputs kept as events. ngspice writes them after the run, which
# leaves the analog steps as they were.
EVENTS = ["preset", "hold", "tclk_en", "lock", "ref_flag", "freq_flag", "lol", "busy", "drst"]


def band_table(found):
    """BAND_TABLE for the logic: bits [2k+1:2k] hold the band the search picks for N = 10 + k."""
    table = 0
    for k, n in enumerate(range(10, 21)):
        table |= int(model_fit.nearest_band(found, n)[0]) << (2 * k)
    return table


def lock_code(found, n):
    """The preset code whose tap lies nearest N's lock point in the band the search picks, as a calibration finds it."""
    band = model_fit.nearest_band(found, n)[0]
    return model_fit.nearest_code(found, model_fit.lock_point(found, band, n * REF_HZ))


def code_table(codes):
    """CODE_TABLE for the logic from the codes of N = 10 to 20: bits [6k+5:6k] hold the code for N = 10 + k."""
    if len(codes) != 11 or any(not 0 <= code < 64 for code in codes):
        raise ModelError(f"a code table needs eleven codes from 0 to 63, not {codes}")
    return sum(int(code) << (6 * k) for k, code in enumerate(codes))


def compile_logic(found, folder, table_valid, codes=None):
    """design.vvp in folder, the logic wrapped for d_cosim with the band table of this fit and the codes of N = 10
    to 20, by default those of lock_code."""
    codes = [lock_code(found, n) for n in range(10, 21)] if codes is None else codes
    sources = [ROOT / "model" / "pitvane_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or len(sources) < 2:
        raise ModelError(f"the logic sources are missing: {', '.join(missing) or 'rtl/*.sv'}")
    command = ["iverilog", "-g2012", "-s", "pitvane_cosim", "-o", "design.vvp",
               "-P", f"pitvane_cosim.BAND_TABLE=22'd{band_table(found)}",
               "-P", f"pitvane_cosim.CODE_TABLE=66'd{code_table(codes)}",
               "-P", f"pitvane_cosim.TABLE_VALID={int(table_valid)}", *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stderr}")


def band_force(band):
    """Lines that hand the oscillator's band inputs (osc_b0, osc_b1) from the logic's B to band as LOCK first rises.

    LOCK rises one reference cycle into a monitor window, so the count that the loop loses before it
    pulls the ring back falls in one window, whatever the logic's latency.
    """
    return ["Afault one lock_d zero zero fault_d fault_b flop",
            *[f"Aforce{bit} [b{bit}_d fault_d] osc_b{bit}_d force_high" if band >> bit & 1
              else f"Aforce{bit} [b{bit}_d ~fault_d] osc_b{bit}_d force_low" for bit in range(2)],
            "Aoscband [osc_b0_d osc_b1_d] [osc_b0 osc_b1] rail",
            ".model force_high d_or(rise_delay=1e-12 fall_delay=1e-12)",
            ".model force_low d_and(rise_delay=1e-12 fall_delay=1e-12)"]


def logic_deck(found, writes, stop, waves, ref_gap=None, band_fault=None):
    """The loop from reset with the logic through d_cosim; writes is a list of (time, N) CTRL writes.

    With ref_gap as (start, end), REF has no rising edge from start to end and stays low. With
    band_fault set to a band, the oscillator alone runs in that band from LOCK's first rise
    (band_force), while the pumps' gates keep the logic's B0 and B1.
    """
    vdd = found["vdd"]
    rises = FIRST_REF + REF_PERIOD * np.arange(int((stop - FIRST_REF) / REF_PERIOD) + 1)
    if ref_gap:
        rises = rises[(rises < ref_gap[0]) | (rises >= ref_gap[1])]
    fault, bands = [], "b0 b1"
    if band_fault is not None:
        fault, bands = band_force(band_fault), "osc_b0 osc_b1"
    n_levels = {bit: [] for bit in range(5)}
    write_levels = []
    for at, n in writes:
        for bit in range(5):
            n_levels[bit].append((at - 50e-9, (n >> bit) & 1))
        write_levels += [(at, 1), (at + 100e-9, 0)]
    inputs = "resetn_d refd fbd pclk_d write_d recal_d n4_d n3_d n2_d n1_d n0_d"
    preset = model_fit.preset_tap(found, model_fit.MID_CODE)
    lines = [
        f"* Pitvane behavioural loop with the logic",
        f"VDD vdd 0 {vdd:g}",
        f"Vref ref 0 PWL({pwl_clock(rises, vdd, stop)})",
        f"Vresetn resetn 0 PWL({pwl_levels([(RESET_LOW, 1)], vdd)})",
        f"Vpclk pclk 0 PULSE(0 {vdd:g} {PCLK_PERIOD / 4:g} 50p 50p {PCLK_PERIOD / 2 - 50e-12:g} {PCLK_PERIOD:g})",
        f"Vwrite write 0 PWL({pwl_levels(write_levels, vdd)})",
        "Vrecal recal 0 0",
        *[f"Vn{bit} n{bit} 0 PWL({pwl_levels(n_levels[bit], vdd)})" for bit in range(5)],
        f"Asense [resetn ref fb pclk write recal n4 n3 n2 n1 n0] [{inputs}] sense",
        "Acmp cmp_d low",
        "Alogic [" + inputs + " cmp_d] [" + " ".join(f"{name}_d" for name in LOGIC_OUTPUTS) + "] logic",
        "Ahold hold_d holdd buffer",
        "Acodes [p3_d p2_d p1_d p0_d ext_d b1_d b0_d preset_d tclk_en_d lock_d cal_fail_d c5_d c4_d c3_d c2_d c1_d c0_d]"
        " [p3 p2 p1 p0 ext b1 b0 preset tclk_en lock cal_fail c5 c4 c3 c2 c1 c0] rail",
        "",
        "* The top level holds the divider with DRST AND NOT REF, so its fall follows REF's rise",
        "Aretime [drst_d ~refd] drst_div_d retime",
        "Arestart [drst_div_d] [drst_div] rail",
        *fault,
        detector(),
        analog_core(found, bands),
        cards(found, 20 * REF_HZ),
        digital_models(found),
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"design.vvp\"] delay={GATE_DELAY:g}",
        f".model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
        f".model retime d_and(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
        f".model rail dac_bridge(out_low=0 out_high={vdd:g} t_rise=50e-12 t_fall=50e-12)",
        "",
        "* PRESET holds VCTRL at mid-window from reset, and FB starts low",
        f".ic v(vdd)={vdd:g} v(vctrl)={preset:.6g} v(vbp)={preset + model_fit.vbp_offset(found, preset):.6g}"
        f" v(ph)=0 v(dph)={-REF_HZ * FIRST_REF:.9g}",
        "",
        ".control",
        osdi_control(),
        "set num_threads=1",
        "* Trapezoidal steps collapsed in one hop run with d_cosim behind the analog time.",
        "* The supply's branch current failed the default abstol 30 us into another.",
        "option method=gear abstol=1e-11",
        f"tran 1n {stop:.6g} 0 {LOGIC_STEP:g} uic",
        "linearize v(ph) v(tclk_en) v(lock) v(vctrl) v(b0) v(b1) v(preset) v(cal_fail)",
        f"wrdata {waves} v(ph) v(tclk_en) v(lock) v(vctrl) v(b0) v(b1) v(preset) v(cal_fail)",
        "eprvcd " + " ".join(f"{name}_d" for name in EVENTS) + " fbd > logic.vcd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), rises


def logic_run(found, folder, writes, stop, name, table_valid=True, ref_gap=None, band_fault=None):
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    compile_logic(found, place, table_valid)
    deck, rises = logic_deck(found, writes, stop, "waves.txt", ref_gap, band_fault)
    run(deck, place, name)
    events = monitor_measure.read_vcd(place / "logic.vcd", [f"{name}_d" for name in EVENTS] + ["fbd"])
    data = measure.read_wrdata(place / "waves.txt", ["ph", "tclk_en", "lock", "vctrl", "b0", "b1", "preset", "cal_fail"])
    t, phase = data["ph"]
    rises = rises[(rises >= t[0]) & (rises <= t[-1])]
    ends, frequency = model_measure.cycle_frequencies(t, phase, 20 * REF_HZ, rises)
    vdd = found["vdd"]

    # the gate's enable over the whole cycle
    starts = rises[:-1]
    enabled = np.array([np.all(data["tclk_en"][1][(t >= begin) & (t <= end)] > vdd / 2) for begin, end in zip(starts, ends)])
    return {"ends": ends, "frequency": frequency, "enabled": enabled, "t": t, "phase": phase,
            "tclk_en": data["tclk_en"][1], "lock": data["lock"][1] > vdd / 2, "lock_level": data["lock"][1],
            "cal_fail": data["cal_fail"][1] > vdd / 2,
            "vctrl": data["vctrl"][1], "rises": rises,
            "events": {name: events[f"{name}_d"] for name in EVENTS}, "fb": events["fbd"]}


def widest_in_band(found):
    """The two N of one band in the band table that lie farthest apart, lowest first."""
    bands = {n: int(model_fit.nearest_band(found, n)[0]) for n in range(10, 21)}
    pairs = [(low, high) for low in bands for high in bands if low < high and bands[low] == bands[high]]
    if not pairs:
        raise ModelError("no band holds two N in the band table")
    return max(pairs, key=lambda pair: pair[1] / pair[0])


def hop_plan(found):
    """The hops after lock at N = 20 as (N, window, row): 10 and back, the widest in-band hop both ways, then 18
    to 19, with hops between them that no row but the peak reads."""
    low, high = widest_in_band(found)
    plan = [(10, HOP_SWITCH, "switch"), (20, HOP_SWITCH, "switch")]
    if high != 20:
        plan.append((high, HOP_BAND, None))
    plan += [(low, HOP_BAND, "band"), (high, HOP_BAND, "band")]
    if high != 18:
        plan.append((18, HOP_BAND, None))
    plan.append((19, HOP_BAND, None))
    return plan, (low, high)


def rises_of(trace):
    times, levels = trace
    return times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]


def hop_landing(found, result, start, stop, n):
    """Landing of one hop at its release edge: (codes, share of frequency, restart error in s), or a note why not."""
    times, levels = result["events"]["hold"]
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1) & (times[1:] > start) & (times[1:] <= stop)]
    if falls.size == 0:
        return None, "HOLD never fell"
    release = result["rises"][np.argmin(np.abs(result["rises"] - falls[0]))]
    taps = found["preset"]["taps"]
    lock = model_fit.lock_point(found, model_fit.nearest_band(found, n)[0], n * REF_HZ)
    codes = model_measure.landing_codes(result["t"], result["vctrl"], release, lock, (taps[-1] - taps[0]) / (len(taps) - 1))
    share = model_measure.release_error(result["ends"], result["frequency"], release, n * REF_HZ, REF_PERIOD)
    error = model_measure.restart_error(rises_of(result["fb"]), result["rises"], release, REF_PERIOD)
    return (codes, share, error), None


def hop_rows(found, folder):
    """Hops from lock at N = 20 with the band and code tables loaded (hop_plan).

    Returns the worst figures, the in-band pair, and a line on each hop: its landing at the release
    edge in codes and in frequency, the first FB edge against REF, the time to 500 ppm and the peak.
    """
    plan, pair = hop_plan(found)
    writes = [(200e-9, 20)]
    at = 200e-9 + LOCK_WAIT
    hops = []
    previous = 20
    for n, length, kind in plan:
        writes.append((at, n))
        hops.append((at, at + length, n, previous, kind))
        at, previous = at + length, n
    result = logic_run(found, folder, writes, at + QUIET_TAIL, "hops")
    write_schedule(Path(folder) / "hops" / SCHEDULE, hops)

    figures = {"hop_band_us": 0.0, "hop_switch_us": 0.0, "hop_overshoot_pct": 0.0}
    hop_notes = []
    for start, stop, n, before, kind in hops:
        inside = (result["ends"] > start) & (result["ends"] <= stop)
        ends, frequency, enabled = result["ends"][inside], result["frequency"][inside], result["enabled"][inside]
        overshoot = model_measure.overshoot_pct(ends, frequency, enabled, max(n, before) * REF_HZ, start, stop)
        figures["hop_overshoot_pct"] = max(figures["hop_overshoot_pct"], overshoot)

        # A hop still unsettled at the end of its window, which is longer than the row allows,
        # reads as the window: a bound that fails the row rather than no figure at all
        try:
            settle = model_measure.settling_time(ends, frequency, enabled, n * REF_HZ, start, TOLERANCE)
            settled = f"500 ppm in {settle * 1e6:.3f} us"
        except model_measure.NotSettled:
            settle = stop - start
            settled = f"not within 500 ppm by {settle * 1e6:g} us"
        if kind:
            key = "hop_band_us" if kind == "band" else "hop_switch_us"
            figures[key] = max(figures[key], settle * 1e6)

        peak, _ = model_measure.hop_peak_pct(ends, frequency, enabled, [(start, stop, max(n, before) * REF_HZ)])
        landing, why = hop_landing(found, result, start, stop, n)
        landed = (f"landing {landing[0]:+.2f} codes and {landing[1] * 100:+.2f} % at the release, "
                  f"first FB {landing[2] * 1e9:+.2f} ns from REF" if landing else why)
        hop_notes.append(f"N = {before} to {n}: {landed}, {settled}, peak {peak:+.2f} %")

    windows = [(start, stop, max(n, before) * REF_HZ) for start, stop, n, before, _ in hops]
    figures["hop_peak_pct"] = model_measure.hop_peak_pct(result["ends"], result["frequency"], result["enabled"], windows)[0]

    # flags with REF present, from reset release and then through the hops
    events, end = result["events"], result["t"][-1]
    figures["false_flags"] = monitor_measure.flag_counts(events, RESET_LOW, end)[0]
    figures["hop_freq_flags"] = monitor_measure.flag_counts(events, hops[0][0], end)[1]
    hop_notes.append(f"flags counted over {(end - RESET_LOW) * 1e6:.4g} us, LOCK high for "
                     f"{monitor_measure.time_high(events['lock'], RESET_LOW, end) * 1e6:.4g} us of them")
    return figures, pair, hop_notes


# The hop run's schedule beside its waves, for scripts/plot_hop.py
SCHEDULE = "schedule.csv"


def write_schedule(path, hops):
    """One line a hop: its window in seconds, N after and before it, and the row it counts for."""
    lines = ["start_s,stop_s,n,before,row"]
    lines += [f"{start:.9g},{stop:.9g},{n},{before},{kind or ''}" for start, stop, n, before, kind in hops]
    Path(path).write_text("\n".join(lines) + "\n")


def hops(found, folder, notes):
    figures, pair, hop_notes = hop_rows(found, folder)
    notes.append(f"widest in-band hop N = {pair[0]} and {pair[1]}, bands "
                 + " ".join(str(model_fit.nearest_band(found, n)[0]) for n in range(10, 21)) + ", codes "
                 + " ".join(str(lock_code(found, n)) for n in range(10, 21)) + " for N = 10 to 20")
    for line in hop_notes[:-1]:
        print(f"model: {line}", file=sys.stderr)
    notes += hop_notes
    return figures


# ------------------------------------------------------------------------------
# Monitor self-test
# ------------------------------------------------------------------------------

# Both cases start from lock at N = 20, where the hop run takes its first hop
FAULT_AT = 200e-9 + LOCK_WAIT
WINDOW   = 64 * REF_PERIOD
# The first whole window after the fault ends within two windows of it, and
# its count reaches the REF domain three REF cycles after the FB edges
WINDOW_LIMIT = 2 * WINDOW + 4 * REF_PERIOD
REF_GAP      = 2e-6
# One integrating pump left on against the preset's fitted resistance pulls
# VCTRL 4.7 to 7.1 mV off it across the corners. The preset itself settles
# to within 0.1 mV in 16 REF cycles.
PRESET_TOLERANCE = 2e-3
PRESET_SETTLE    = 16 * REF_PERIOD


def farthest_band(found, n):
    """The band whose frequency at N's lock point lies farthest from the target, by ratio."""
    target = n * REF_HZ
    control = model_fit.lock_point(found, model_fit.nearest_band(found, n)[0], target)
    return max(range(4), key=lambda band: abs(np.log(model_fit.band_frequency(found, band, control) / target)))


def window_case(found, folder):
    """Lock at N = 20, then the oscillator alone runs in the farthest band; returns the failures and the figures.

    The bands overlap so widely that the loop pulls an adjacent band back to the target through VBP
    within a window, so only a band that needs a long slew of VCTRL pulls it off. Even that costs
    only about three counts at tt, so the band changes as LOCK rises (band_force), at the start of a
    window.
    """
    band = farthest_band(found, 20)
    end = FAULT_AT + WINDOW_LIMIT + 4 * REF_PERIOD
    result = logic_run(found, folder, [(200e-9, 20)], end, "window", band_fault=band)
    locked = monitor_measure.rises(result["events"]["lock"], RESET_LOW, end)
    if locked.size == 0:
        return ["LOCK never rose, so the band was never forced"], {"band": band}
    fault = locked[0] + GATE_DELAY
    failures, figures = monitor_measure.window_verdict(result["events"], fault, WINDOW_LIMIT, result["t"][-1])
    return failures, {"band": band, "fault_us": fault * 1e6, **figures}


def refloss_case(found, folder):
    """Lock at N = 20, REF held low for REF_GAP, then the relock; returns the failures and the figures."""
    gap = (FAULT_AT, FAULT_AT + REF_GAP)
    result = logic_run(found, folder, [(200e-9, 20)], gap[1] + LOCK_WAIT, "refloss", ref_gap=gap)
    rises = result["rises"]
    stop = rises[rises < gap[0]][-1] + REF_PERIOD / 2
    resume = rises[rises >= gap[1]][0]
    t = result["t"]
    cycles = (20 * REF_HZ * t + result["phase"]) / 20
    preset = model_fit.preset_tap(found, lock_code(found, 20))
    return monitor_measure.refloss_verdict(result["events"], (t, result["vctrl"]), (t, cycles), stop, resume, t[-1],
                                           preset, PRESET_TOLERANCE, PRESET_SETTLE, REF_PERIOD)


def monitor_rows(found, folder, notes):
    """The monitor's two trip cases, 1 for each whose every condition held; each failure goes to notes."""
    figures = {}
    for name, case, key in (("band forced wrong", window_case, "window_flag"),
                            ("reference lost", refloss_case, "refloss_flag")):
        failures, found_figures = case(found, folder)
        notes.append(f"{name}: " + ", ".join(f"{item} {value:.4g}" for item, value in found_figures.items()
                                             if value is not None))
        notes += [f"{name}: {failure}" for failure in failures]
        figures[key] = 0 if failures else 1
    return figures


def reachable(found):
    """Whether any fitted band runs at N times the reference with VCTRL inside the lock span, for N = 10 to 20."""
    low, high = found["window"]
    span = (low + 0.05, high - 0.05)
    reach = {}
    for n in range(10, 21):
        reach[n] = any(model_fit.band_frequency(found, band, span[1]) <= n * REF_HZ <= model_fit.band_frequency(found, band, span[0])
                       for band in range(model_fit.BANDS))
    return reach


def start_rows(found, folder):
    """Reset release to LOCK with the band search, at N = 20, the output edges that pass TCLK_EN before LOCK,
    and the N that the search fails although a band reaches them inside the lock span.

    Returns the figures and, when LOCK never came, a note; the gate is then counted to the end of the run.
    """
    result = logic_run(found, folder, [(200e-9, 20)], SEARCH_WAIT, "start", table_valid=False)
    verdicts = model_measure.search_verdicts((Path(folder) / "start" / "search.txt").read_text())
    wrong = model_measure.false_fails(verdicts, reachable(found))

    # LOCK and TCLK_EN rise together, so the count ends where LOCK crosses half supply, not at the
    # next sample of the waveform, which an output edge just after that crossing precedes
    t = result["t"]
    locked = measure.crossings(t, result["lock_level"], found["vdd"] / 2)
    end = locked[0] if locked.size else t[-1]
    _, edges = model_measure.edge_times(t, result["phase"], 20 * REF_HZ, RESET_LOW, end)
    figures = {"search_tclk_edges": model_measure.gated_edges(edges, t, result["tclk_en"], found["vdd"] / 2,
                                                              RESET_LOW, end),
               "search_false_fails": len(wrong), "start_locked": int(locked.size > 0)}
    notes = [f"the search fails N = {', '.join(map(str, wrong))}, which a band reaches inside the lock span"] if wrong else []
    if locked.size == 0:
        failed = " and CAL_FAIL set" if result["cal_fail"].any() else ""
        notes.append(f"no LOCK within {SEARCH_WAIT * 1e6:g} us of reset with the band search{failed}")
    else:
        figures["start_us"] = (locked[0] - RESET_LOW) * 1e6
    return figures, "; ".join(notes) or None


# ------------------------------------------------------------------------------
# Oscillator for the settling run
# ------------------------------------------------------------------------------

def osc_model_text(found, instance, divided=-0.25):
    """The fitted oscillator and divider as subcircuit osc_model, for a deck beside transistor blocks.

    Returns (netlist, control). netlist holds the subcircuit
        osc_model VCTRL VBP VBN B0 B1 P0 P1 P2 P3 EXT FB VDD VSS
    with its model card, and an .ic line that starts the phases of the instance named instance
    (for example "xosc"). The divided phase, counted less 50 MHz * t, starts at divided cycles, and FB
    rises whenever it passes a whole number (by default FB starts low and first rises at 5 ns). The
    subcircuit loads VBP and VBN with the ring's gate capacitance as fitted, reads its frequency from
    VCTRL, VBP, VDD and the band bits, divides by N from P0..P3 and EXT, and drives FB rail to rail with
    edges of about 50 ps. control holds the pre_osdi lines that the deck's .control block must
    carry before its analysis. The phases have no DC solution, so the deck must run with uic or
    keep the .ic line.
    """
    loads = found["loads"]
    netlist = f"""
.subckt osc_model VCTRL VBP VBN B0 B1 P0 P1 P2 P3 EXT FB VDD VSS
Nosc VCTRL VBP VDD VSS B0 B1 P0 P1 P2 P3 EXT VSS ph dph FB posc_sub
Cvbp VBP VDD {loads["vbp"]:.4g}
Cvbn VBN VSS {loads["vbn"]:.4g}
.ends osc_model

{card("posc_sub", "pitvane_osc", oscillator_parameters(found, 20 * REF_HZ))}

.ic v({instance}.ph)=0 v({instance}.dph)={divided:.9g}
"""
    return netlist, osdi_control()


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit(environ, folder, only=None, supply=True):
    """Every model parameter at the corner of environ, fitted from short runs of the block netlists.

    The returned dict is what the other functions of this module take as found; fit.json is written
    into folder beside the runs. only and supply are model_fit.fit's.
    """
    found = model_fit.fit(environ, folder, only, supply)
    model_fit.write_json(found, Path(folder) / "fit.json")
    return found
