# ------------------------------------------------------------------------------
# settle.py    settling run: fitted oscillator and preset, transistor loop, logic
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from pitvane import measure, model, runs

REF_PERIOD = 1 / runs.REF_HZ
FIRST_REF  = 5e-9
PCLK       = 10e-9
RESET_LOW  = 100e-9
WRITE_AT   = 200e-9
PROBE      = 0.75e-6    # past the sequencer's preset and release at about 0.65 us
SETTLE     = 5e-6       # after HOLD falls, as in the whole transistor lock; slow needs about 4.4 us
MEASURED   = 20         # reference cycles measured at the end
MAX_STEP   = 200e-12    # the fitted FB bounds its own step near each edge
WRITES     = 1e-6       # PCLK runs this long, past the CTRL write
IN_LOCK    = 100e-12    # largest phase error of an edge in lock
TAIL_FROM  = 1e-9       # the fitted tail stays below this phase error

# HOLD falls just after a REF edge, so FB leads the next REF edge by this
# much. No FB edge then comes between HOLD's fall and that REF edge, and the
# detector sees a clean START_ERR of phase error.
START_ERR  = 2e-9

WAVES = ["ref", "fb", "hold", "vctrl", "ph", "tclk_en", "lock"]
INPUTS = ["resetn", "refl", "fbl", "pclk", "write", "recal", "n4", "n3", "n2", "n1", "n0", "cmp"]
OUTPUTS = ["p3", "p2", "p1", "p0", "ext", "b1", "b0", "preset", "hold", "tclk_en", "lock",
           "ref_flag", "freq_flag", "cal_fail", "busy", "lol", "c5", "c4", "c3", "c2", "c1", "c0", "drst", "track"]

# The preset stays at code 32, so the logic's table holds 32 for every N
MID_CODES = [32] * 11

DETECTOR = """XPFD    ref fb hold up upb dn dnb vdd 0 pfd
XPUMPS  up upb dn dnb vctrl vbp vbn b0 b1 vdd 0 pumps
XWUP    up    0 cparasitic c=3f
XWUPB   upb   0 cparasitic c=3f
XWDN    dn    0 cparasitic c=3f
XWDNB   dnb   0 cparasitic c=3f"""

# The pumps' own nodes start from 0 V and pull VBP about 40 mV for the first
# 20 ns, so the probe keeps the pumps with their inputs at the detector's
# reset levels, and the full run starts the detector's outputs there.
RESET_OUTPUTS = ".ic v(up)=0 v(dn)=0 v(upb)={vdd:g} v(dnb)={vdd:g}"
IDLE_DETECTOR = "XPUMPS  0 vdd 0 vdd vctrl vbp vbn b0 b1 vdd 0 pumps"


def deck(environ, found, stop, waves, divided, idle=False):
    """Transistor PFD, pumps, filter and bias generator around the fitted oscillator, divider and
    preset, with the logic through d_cosim; divided is the divided phase at time 0, in cycles.

    With idle set, the PFD, which HOLD keeps in reset until it falls, is left out and the pumps'
    inputs rest at its reset levels. Such a run holds the loop open and serves only before HOLD
    falls.
    """
    vdd = found["vdd"]
    rises = FIRST_REF + REF_PERIOD * np.arange(int((stop - FIRST_REF) / REF_PERIOD) + 1)
    oscillator, control = model.osc_model_text(found, "xosc", divided)
    levels = {f"n{bit}": (runs.DIVIDE >> bit) & 1 for bit in range(5)}
    logic_in = " ".join(f"{name}_d" for name in INPUTS)
    logic_out = " ".join(f"{name}_d" for name in OUTPUTS)
    middle = found["preset"]["ratio"] * vdd
    detector = IDLE_DETECTOR if idle else DETECTOR
    return f"""* Pitvane settling run at N = {runs.DIVIDE}
{runs.header(environ)}
{oscillator}

VDD vdd 0 {vdd:g}
Vdrive vdrive 0 {vdd:g}

* REF through kit inverters to the detector and the logic
Vref ref_in 0 PWL({model.pwl_clock(rises, vdd, stop)})
{runs.driver("ref", "ref_in", "ref", "vdrive")}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

Vresetn resetn 0 PWL({model.pwl_levels([(RESET_LOW, 1)], vdd)})
Vpclk pclk 0 PWL({model.pwl_clock(PCLK / 4 + PCLK * np.arange(int(WRITES / PCLK)), vdd, stop, period=PCLK)})
Vwrite write 0 PWL({model.pwl_levels([(WRITE_AT, 1), (WRITE_AT + 100e-9, 0)], vdd)})
Vrecal recal 0 0
{chr(10).join(f"V{name} {name} 0 {vdd * level:g}" for name, level in levels.items())}

Asense [resetn ref fb pclk write recal n4 n3 n2 n1 n0] [{" ".join(f"{name}_d" for name in INPUTS[:-1])}] sense
Acmp cmp_d cmp_low
Alogic [{logic_in}] [{logic_out}] logic
Acodes [p3_d p2_d p1_d p0_d ext_d b1_d b0_d tclk_en_d lock_d] [p3 p2 p1 p0 ext b1 b0 tclk_en lock] rail
Actrl [preset_d hold_d] [preset_l hold_l] rail
{runs.driver("preset", "preset_l", "preset", "vdrive")}
{runs.driver("hold", "hold_l", "hold", "vdrive")}

.model cmp_low d_pulldown(load=0)
.model sense adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
.model rail dac_bridge(out_low=0 out_high={vdd:g} t_rise=50e-12 t_fall=50e-12)
.model logic d_cosim simulation="ivlng" sim_args=["design.vvp"] delay={model.GATE_DELAY:g}

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

{detector}
XFILTER vctrl vbp vdd filter
* The preset as fitted (code 32), not its 388-transistor ladder and decoder,
* which tripled this run's time; the transistor lock run holds the ladder.
Npre    preset vctrl vbp vdd 0 0 0 0 0 0 vdd ppreset
{model.card("ppreset", "pitvane_preset", model.preset_parameters(found))}
XBIAS   vctrl vbp vbn vdd 0 biasgen
XOSC    vctrl vbp vbn b0 b1 p0 p1 p2 p3 ext fb vdd 0 osc_model

XWCTRL vctrl 0 cparasitic c=15f
XWVBP  vbp   0 cparasitic c=15f
XWVBN  vbn   0 cparasitic c=15f
XWFB   fb    0 cparasitic c=4f

.ic v(vdd)={vdd:g} v(vdrive)={vdd:g}
{runs.filter_start(middle, prefix="")}
{"" if idle else RESET_OUTPUTS.format(vdd=vdd)}

.control
{control}
set num_threads=1
* Plain trapezoidal steps stalled (time step too small) 0.15 us after HOLD
* fell at one start phase at tt. A little damping ran past it, with a fifth
* fewer iterations.
option xmu=0.45
* XSPICE drops trtol to 1 for the whole circuit. The default of 7 took a
* quarter fewer steps and moved no FB edge by over 21 ps during the slips.
set xtrtol=7
tran 5p {stop:.9g} 0 {MAX_STEP:g} uic
wrdata {waves} v(ref) v(fb) v(hold) v(vctrl) v(xosc.ph) v(tclk_en) v(lock)
.endc
.end
"""


def run(environ, folder, found, stop, name, divided, idle=False):
    place = Path(folder) / name
    place.mkdir(exist_ok=True)
    model.compile_logic(found, place, table_valid=True, codes=MID_CODES)
    runs.simulate(deck(environ, found, stop, "waves.txt", divided, idle), place, name, environ)
    return measure.read_wrdata(place / "waves.txt", WAVES)


def release(data, vdd):
    """HOLD's fall after reset and the first REF edge after it.

    HOLD's driver starts from uic and may cross once within the first ns,
    so falls before the reset's release are not HOLD's.
    """
    falls = measure.crossings(*data["hold"], vdd / 2, rising=False)
    falls = falls[falls > RESET_LOW]
    if falls.size == 0:
        raise runs.LoopError("the sequencer never released HOLD")
    ref = measure.crossings(*data["ref"], vdd / 2)
    first = ref[ref > falls[0]]
    if first.size == 0:
        raise runs.LoopError("no REF edge after HOLD's release")
    return falls[0], first[0]


def shifted(divided, data, vdd, fall, first):
    """Divided phase at time 0 that puts an FB edge START_ERR before the reference edge first.

    Output cycles since FB's last edge before HOLD falls come from the output
    phase ph, and are carried on at the output frequency there, since the pumps
    act on it only from HOLD's fall. A change of the divided phase at time 0
    moves every later FB edge by the change over FB's frequency.
    """
    fb = measure.crossings(*data["fb"], vdd / 2)
    before = fb[fb < fall]
    if before.size == 0:
        raise runs.LoopError("FB never toggled before HOLD's release in the probe run")
    t, phase = data["ph"]
    cycles = runs.TARGET_HZ * t + phase
    output_hz = runs.TARGET_HZ + np.interp(fall - 1e-9, t[1:], np.diff(phase) / np.diff(t))
    counted = np.interp(fall, t, cycles) - np.interp(before[-1], t, cycles)

    wanted = first - START_ERR
    edges = np.round((counted + (wanted - fall) * output_hz) / runs.DIVIDE)
    predicted = fall + (edges * runs.DIVIDE - counted) / output_hz
    return divided + (predicted - wanted) * output_hz / runs.DIVIDE


def figures(data, vdd, fall, stop):
    """Phase error and output cycles per reference cycle over the last MEASURED reference cycles, and the settling.

    The settling figures read every reference edge after HOLD's fall: the last one more than
    IN_LOCK off, from the run's start, and the time constant of the error's tail below
    TAIL_FROM. A tail that no decay fits leaves its figure nan, with the reason on stderr, because
    the other figures of the run still stand.
    """
    ref = measure.crossings(*data["ref"], vdd / 2)
    window = ref[ref > stop - (MEASURED + 0.5) * REF_PERIOD][:MEASURED]
    if window.size < MEASURED:
        raise runs.LoopError(f"only {window.size} reference edges in the settled window")
    fb = measure.crossings(*data["fb"], vdd / 2)
    t, phase = data["ph"]
    # ph counts output cycles less the reference ramp DIVIDE * REF_HZ * t
    cycles = runs.TARGET_HZ * window + np.interp(window, t, phase)
    locked = measure.crossings(*data["lock"], vdd / 2)
    locked = locked[locked > fall]
    found = {
        "settle_phase_error_ps": abs(measure.worst(measure.phase_errors(window, fb))) * 1e12,
        "settle_ratio": (cycles[-1] - cycles[0]) / (window.size - 1),
        "settle_lock_flag_us": (locked[0] - fall) * 1e6 if locked.size else float("nan"),
    }

    # Every edge after the release, the slips included, but not one whose FB edge the run's end cuts off
    after = ref[(ref > fall) & (ref < data["ref"][0][-1] - REF_PERIOD / 2)]
    errors = measure.nearest_errors(after, fb)
    found["settle_lock_us"] = measure.last_outside(after, errors, IN_LOCK) * 1e6
    try:
        found["settle_tail_ns"] = measure.decay_time(after, errors, TAIL_FROM) * 1e9
    except measure.MeasureError as error:
        found["settle_tail_ns"] = float("nan")
        print(f"settle: no tail time constant: {error}", file=sys.stderr)
    return found


def settling_run(environ, folder, found):
    """The settling run from the preset with about START_ERR of phase error; returns its figures.

    The probe leaves out the PFD; the figures hold the start error measured.
    """
    vdd = found["vdd"]
    # The probe places FB against REF at HOLD's fall, before which the PFD is in reset
    probe = run(environ, folder, found, PROBE, "settle_probe", -0.25, idle=True)
    fall, first = release(probe, vdd)
    divided = shifted(-0.25, probe, vdd, fall, first)

    stop = fall + SETTLE + MEASURED * REF_PERIOD
    data = run(environ, folder, found, stop, "settle", divided)
    fall, first = release(data, vdd)
    fb = measure.crossings(*data["fb"], vdd / 2)
    start = fb[np.argmin(np.abs(fb - first + START_ERR))] - first
    found_figures = figures(data, vdd, fall, stop)
    found_figures["settle_start_error_ns"] = start * 1e9
    return found_figures
