# Pitvane

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %. The loop follows the self-biased technique: a
bias generator with a half-buffer replica derives VBP and VBN from the control
voltage, the filter resistor is the diode-load resistance of the VBP replica
fed by the proportional charge pumps, and Cp on VBP makes the loop third
order. Every analog block is transistors on sg13_lv devices, cap_cmim and
rppd, written by hand as SPICE subcircuits. The control logic is synthesisable
SystemVerilog, and a behavioural model of the loop, fitted to the transistor
blocks at each corner, runs in ngspice with the logic through d_cosim.

The oscillator with its replica bias is drawn and passes the kit's DRC and
LVS, and every bench runs its extracted netlist. The table gives the headline
figures of the last clean-clone CI run, as the worst of tt, slow and fast
unless it says otherwise. Section 4 gives every figure with its run.

| Figure | Value | Limit | From |
|---|---|---|---|
| Output range covered, fastest band top and slowest band bottom (MHz) | 1452, 164 | 1000, 500 | extracted oscillator |
| Random jitter, 10 kHz to 25 MHz at 1.0 GHz, tt (ps rms) | 9.6 | 12 | model estimate |
| Supply jitter, 10 mV at 10 MHz (ps pp) | 18.3 | 50 | model |
| Bandwidth and peaking, N = 10 and 20 (MHz, dB) | 4.67, 0.83 | 5, 1.5 | model |
| Static phase error, worst mismatch sample (ps) | 38.8 | 60 | schematic |
| Phase error in lock, transistor loop (ps) | 28.7 | 100 | extracted oscillator |
| Power at 1.0 GHz, tt (mW) | 4.30 | 14 | extracted oscillator |
| Widest in-band hop to 500 ppm (us) | unsettled at 3 | 2 | model, missed |

## 1. Getting started

The project needs ngspice with its d_cosim bridge, Icarus Verilog, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3, KLayout's
Python module (in `$PYTHON_EXE`) and the sign-off command `signoff`, which is
installed on the project's machines and is not part of this repository. Two
commands, run from the project's root, show the design at work.

1. The fitted model's loop at the typical corner, in about five minutes on two
   cores:

       make behavioural

   It builds the Verilog-A models and the drawn oscillator, fits the model to
   the transistor blocks, runs the linear loop, the supply case, the hops, the
   start from reset to LOCK and the random-jitter budget, and prints their
   figures. It then lists the model's rows as met, missed, measured without a
   limit and not measured yet. It exits 0 whenever the bench ran to its end,
   missed rows included, and fails only when the bench could not run.

2. Installation, the build and every test, as CI runs them:

       bash .ci/run

   It installs what the tests use, builds the Verilog-A models, passes the
   measurement tests and runs `signoff run` on every configuration in
   `signoff/`, which takes about an hour on two cores (section 4.9).

Only a run whose last line is SIGNOFF PASS is signed off. Until every row of
the specification is met, CI ends with SIGNOFF OPEN and prints the open items
from `signoff/pending`. CI fails on any missed row that is not on that list,
such as a met row that is lost, which `make behavioural` reports without
failing.

## 2. Block diagram

The diagram shows the analog core as `circuits/pll.spice` connects it, with the
logic around it.

```
            HOLD                          PRESET
             |                              |
  REF --->+-----+ UP  +-----------+       +--------+
          | PFD |---->| pump, int |--+----| preset |
  FB ---->+-----+ DN  +-----------+  |    +--------+
     ^         |      +-----------+  | VCTRL   |
     |         +----->| 2-3 pumps,|--|----+    | VBP
     |                | prop, B1  |  |    |    |
     |                +-----------+  |    |    |
     |                 ^ VBN         v    v    v
     |                 |          +---------------+     +-----+
     |                 +----------| bias generator|     |  C1 | 128 pF to VDD
     |                            | with VBN clamp|     |  Cp | 1.6 pF to VDD
     |                            +---------------+     +-----+
     |                          VBP |       | VBN
     |                              v       v
     |      +-----+ CLK   +-----+  +----------------+
     +------| MMD |<------| d2s |<-| ring, 3 stages |<-- B0 B1
            +-----+   |   +-----+  +----------------+
          P0..P3 EXT  |   +------+
                      +-->| gate |--> TCLK, tile clock
                          +------+
                             ^ TCLK_EN

  logic (rtl/): sequencer, band search, lock detector, monitor, watchdog,
  APB3 registers; drives P0..P3, EXT, B0, B1, PRESET, HOLD, TCLK_EN
```

Frequency rises as VCTRL falls, so the PFD's UP output drives the sinking side
of every pump. One pump reference biases four pump outputs. The integrating
output charges C1 on VCTRL, and the proportional outputs inject into the VBP
replica, whose 1/gm is the filter resistor. The ring
answers VBP alone with only 0.25 to 0.45 of its gain to VCTRL, so two
proportional pumps run in every band and a third in bands 0 and 1, whose larger
load would otherwise leave their damping near 0.7 at the fast corner. The clamp
on VBN engages below the control window (near VCTRL = 0.30 V) and limits the
ring's top, so the buffer, divider and clock gate always count. The tile takes
TCLK, never CLK.

## 3. Logic

The logic has three clocks: REF, FB (up to about 200 MHz during a search) and
the SoC's PCLK for the register block. PRESET and HOLD are 1 at reset, so VCTRL
sits at mid-window from power-up. The sequencer waits for a CTRL write with
START, runs the band search (four 256-cycle counts of FB at mid-window, which
fill a band table for every N), releases the preset and waits for four
in-window 64-cycle counts for LOCK. TCLK_EN falls at the start of any search
and rises only at LOCK. A hop taken from the band table is no search and
leaves TCLK_EN high. A watchdog clocked by FB sets REF_FLAG after 8 FB cycles
without a reference toggle, and REF_FLAG then clears TCLK_EN and asserts
PRESET with HOLD asynchronously, because no REF edge will come to clock them.
The loop relocks from the preset when REF returns.

The ports are these.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| RESETN | in | async | reset, PRESET and HOLD high while low |
| REF, FB | in | own | reference and divided clock |
| PCLK, PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[31:0] | in | PCLK | APB3 target |
| PRDATA[31:0], PREADY, PSLVERR | out | PCLK | APB3 target |
| P[3:0], EXT, B[1:0] | out | REF | divider and band codes |
| PRESET, HOLD, TCLK_EN | out | REF, and async from REF_FLAG | preset, PFD hold, tile clock gate enable |
| LOCK | out | REF | lock, also in STATUS |

The registers are these. PADDR is the register number.

| Address | Name | Bits |
|---|---|---|
| 0x0 | CTRL | [4:0] N (10 to 20), [8] START, [9] RECAL; START and RECAL read 0 |
| 0x1 | STATUS | [0] LOCK, [1] LOL (sticky to the next START or RECAL), [2] CAL_FAIL, [3] FREQ_FLAG, [4] REF_FLAG, [5] BUSY, [9:8] BAND |
| 0x2 | COUNT | [11:0] FB edges in the last 64-cycle window |
| 0x3 | BANDS | [2k+1:2k] band for N = 10 + k, [31] table valid; read only |

PREADY is always 1. PSLVERR is raised for an unmapped register, a write to a
read-only one, N outside 10 to 20, and a START or RECAL while the last request
is still crossing into the REF domain. CAL_FAIL is raised when the nearest
band's mid-window count lies more than 35 % from the target, because the bands
span about ±40 % of their mid-window frequency across the lock span at the
slow corner.

## 4. Results

The oscillator with its replica bias is drawn, and every bench runs its
extracted netlist (capacitance only). Every other block is a schematic, a
transistor netlist with the kit's junction areas and estimated wire loads.
Each table says whether its figures come from the extracted oscillator in
those blocks or from the model. The figures were printed by `signoff run` in
`.ci/run` on a clean clone of these blocks (section 4.9), and the whole
transistor lock comes from `make lock CORNER=tt`. Figures from runs by hand
during the design say so. The full list of rows not yet met or not yet built
is `signoff/pending`, which CI prints.

### 4.1 Oscillator and divider

The oscillator bench holds the ring with its bias generator, the buffer, the
filter, the pumps and the preset, with VDD - VCTRL held as C1 holds it.
The control window is 0.35 V to VDD - 0.50 V, with mid-window at
(VDD - 0.15 V)/2.

| Figure (oscillator bench, extracted oscillator) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | 110.5 | 112.4 | 163.7 | 500 or less |
| Highest frequency, fastest band (MHz) | 2165 | 1452 | 3361 | 1000 or more |
| Least overlap of adjacent bands (%) | 406 | 215 | 496 | 10 or more |
| Supply sensitivity, worst of ±5 % and a 10 MHz sine (%/%) | 0.080 | 0.079 | 0.053 | 0.15 |
| Start, worst of 1 us ramp, forced-off release and 1 ms ramp (ns) | 85 | 130 | 55 | 1000 |
| Divider at the ring's clamped top, N = 10, gate on CLK | counts | counts | counts | counts |
| Clamped top and the rate counted with margin (MHz) | 2413, 2688 | 1703, 1905 | 3488, 3874 | 10 % margin |
| Least distance of a lock point inside the window (mV) | 139 | 99.0 | 141 | 50 (project row) |
| Same, band picked at the other temperature end (mV) | 83.2 | 58.9 | 71.3 | 50 (project row) |
| Mid-window frequency, bands 0 to 3 (MHz) | 427, 527, 760, 1098 | 303, 376, 551, 817 | 723, 880, 1229, 1698 | |

The bands tune far more than the plan's 1.5:1 inside the window, 7:1 to 8:1,
and the gain near 1 GHz is 5.3 GHz/V at tt (model fit). Mid-window
frequencies near the plan's 520, 650, 810 and 1010 MHz failed the
temperature-hold row at fast (29 mV, in an oscillator bench run by hand on an
earlier schematic), so band 0 was made slower. At tt, N = 10 to 12 lock in
band 1, N = 13 to 18 in band 2 and N = 19 and 20 in band 3. At fast, N = 10
to 16 lock in band 0 and N = 17 to 20 in band 1, and at slow N = 10 to 13 in
band 2 and N = 14 to 20 in band 3. The temperature hold at slow is 8.9 mV
inside its row. The tuning curves below were made by
`make doc/tuning_tt.png` from the extracted ring and the buffer at tt, at
10 mV steps across the window.

![Tuning curves at the typical corner](doc/tuning_tt.png)

The divider bench drives one divider through a kit inverter pair at 12 %
above the ring's clamped top, measured in the same deck, and steps it through
N = 10 to 20 in one run. After each change it skips the FB period in which the
change lands and the next, then counts CLK in two whole FB periods.

| Figure (divider bench, extracted oscillator) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Clamped top of the ring (MHz) | 2424 | 1702 | 3507 | |
| Input rate, margin over the top (MHz, %) | 2714, 12.0 | 1907, 12.0 | 3928, 12.0 | 10 % |
| Every N from 10 to 20 counts right | yes | yes | yes | yes (project row) |

The bias bench sweeps VDD in 10 mV steps over the bias generator with three
stages as its loads, the filter, the preset holding VCTRL and the idle pumps,
once up from 0 V and once down from the corner supply. A second,
zero-current state would hold VBN near VSS on the way up and part the two
sweeps.

| Figure (bias bench, extracted oscillator) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Largest split of VBN between the sweeps, from 1.14/1.26 of the corner supply up (mV) | 0.008 | 0.009 | 0.005 | 10 (project row) |
| Lowest supply above which the sweeps agree within 10 mV (V) | 0 | 0 | 0 | |

### 4.2 Drawn oscillator

The oscillator with its replica bias (the bias generator and the three stages
with their band capacitors and switches) is drawn by `layout/vco.py`, a
KLayout script on the kit's PCells that `make build` runs before every test.
The three stages are one cell, the middle one mirrored, so each ring node
crosses at most two stages. Each stage's input pair and loads are drawn as
mirror halves, the loads in quarters with the diodes inside, and its band
capacitors sit side by side above it. The half-buffer replica copies a
stage's rows and sits beside the third stage with the VBP replica and the
clamp. The servo's pairs are common-centroid, the device rows end in dummies,
and a substrate ring surrounds the block. signoff's extraction gives one
device a finger, and `make build` writes the same netlist with like fingers
joined under m (`pitvane/fingers.py`), which the benches of
`signoff/pitvane.toml` run. It gives the ring bench the same frequency to the
last printed digit in half the time.

| Figure (`signoff run signoff/vco.toml`, extracted) | tt | slow | fast | Limit |
|---|---|---|---|---|
| DRC errors in the kit's deck | 0 | | | 0 |
| LVS | match | | | match |
| Area (um²) | 10,956 | | | |
| Fastest band at VCTRL = 0.35 V, loaded as in the loop (MHz) | 2168 | 1454 | 3364 | 1000 or more |

Each ring node carries 26.9 to 30.2 fF of drawn wiring, VBP 28.6 fF and VBN
96.6 fF (sums of the extracted capacitors of each net), where the schematic
had estimated 3 to 5, 15 and 15 fF. The first extraction therefore ran every
band slower than the schematic with its wire loads, the fastest band most.

| Mid-window frequency at tt (MHz) | Band 0 | Band 1 | Band 2 | Band 3 |
|---|---|---|---|---|
| Schematic with estimated wire loads | 413.6 | 512.3 | 738.9 | 1086.6 |
| First extraction | 397.4 | 482.8 | 674.2 | 938.8 |
| Ratio, extracted to schematic | 0.961 | 0.942 | 0.912 | 0.864 |
| Extracted, fixed band capacitor re-centred | 426.8 | 526.5 | 759.8 | 1098.3 |

The first extraction left the temperature hold at slow 24.7 mV inside the
window, against 50 mV, so the fixed band capacitor of each stage output
shrank from 38 to 9 fF, in the schematic and the layout together. This takes
back about the wiring that the layout added on every band alike. The
schematic figures come from the last landing's clean-clone run and the first
extraction from oscillator bench runs by hand.

![Drawn oscillator with its replica bias](doc/layout_vco.png)

The plot is made by `make doc/layout_vco.png`. A planted slip in the layout
script (section 4.8) checks that LVS catches an open stage tail.

### 4.3 PFD and pumps

The pfdcp bench holds the PFD, the pumps block (one reference and four
outputs), the filter, the preset off and the bias generator's input, with no
ring, and runs once for each of 10 mismatch samples at each corner. Static
phase error is the worst of five points across the lock span (0.40 V to VDD -
0.55 V).

| Figure (pfdcp bench, schematic) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Static phase error, nominal (ps) | 15.8 | 7.1 | 20.1 | |
| Static phase error, worst of 10 samples (ps) | 29.7 | 38.8 | 29.6 | 60 |
| Pump mismatch over the window, nominal (%) | 1.95 | 2.51 | 1.65 | 2 (stretch) |
| Pump mismatch, worst of 10 samples (%) | 8.8 | 7.7 | 10.0 | 2 (stretch) |

The worst mismatch samples were 6.1, 5.8 and 6.7 % in the last landing's
clean-clone run. The bias generator, whose replicas grew since for noise
(section 4.5), is the one block of this bench that changed, and the rise was
not analysed further, because the row is a stretch row.

VCTRL has no DC path of its own at DC, where C1 is open, so a switch ties it
through 1 kohm in every operating point and opens 0.1 ns into each transient
run. The operating points then converge without ngspice's transient
fallback.
The pumps block draws 297 uA at VCTRL = 0.45 V at tt with UP and DN off (a DC
run by hand), where four pumps with a reference each drew 479 uA.

The pump ratio x = I_CP/I_D is 0.033 (XMI 4.4 um), which gives 18 uA a pump
at mid-window at tt and 36 uA at fast. Two proportional pumps drive VBP in
every band and a third, whose UP and DN pass kit NAND gates on B1, in bands 0
and 1. Leakage on VCTRL with the pumps idle and the preset off was 2.3 to
6.3 nA at 125 C on the earlier filter, against 60 nA (DC runs by hand).

### 4.4 Model

The model bench fits every parameter at its corner from short runs of the
block netlists: tuning of each band against VCTRL, the ring's answer to VBP
alone with VBN held (rings with VBP forced 10 and 30 mV below and 20 and
60 mV above its DC value at three points of the lock span, in each band that
the search can pick), pump currents, the replica
resistance, VBP's offset from VCTRL, the ring's gate loads, C1 and Cp, the
preset, the PFD's reset pulse and supply sensitivity. It then runs a linear
.ac loop of the same Verilog-A and transient loops with the logic through
d_cosim, and at tt the noise budget of section 4.5. The extraction is one flat
subcircuit, so the fit runs that hold the bias generator or one stage without
the ring, and the settling run's bias generator, take them from their
schematics. Bandwidth and peaking are
the worst of every band that the search can pick at that N, and crossover and
damping are printed for each of those bands.

| Figure (model, fitted to the extracted oscillator) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Fitted x and y | 0.033, 18.5 | 0.034, 18.5 | 0.033, 18.5 | |
| Bandwidth, N = 10 and 20 (MHz) | 4.67, 3.82 | 3.31, 3.83 | 4.09, 4.53 | 5 |
| Peaking, N = 10 and 20 (dB) | 0.53, 0.66 | 0.71, 0.56 | 0.81, 0.83 | 1.5 |
| Band picked at N = 10 and 20 | 1, 3 | 2, 3 | 0, 1 | |
| Crossover, N = 10 and 20 (MHz) | 3.38, 2.81 | 2.32, 2.76 | 3.08, 3.50 | plan 3.0 ± 10 % |
| Damping, N = 10 and 20 | 1.76, 1.55 | 1.54, 1.67 | 1.38, 1.32 | plan 1.1 to 1.35 |
| Widest in-band hop, both ways, to 500 ppm on TCLK (us) | 3, unsettled | 3, unsettled | 3, unsettled | 2 |
| N = 10 to 20 and back with a band change, on TCLK (us) | 4.99 | 4.27 | 3.15 | 6 |
| Hop overshoot (%) | 40.7 | 24.3 | 32.5 | 2 (stretch) |
| Supply jitter, 10 mV at 10 MHz, 1.0 GHz (ps pp) | 16.5 | 18.3 | 2.5 | 50 |
| Output edges through the tile clock gate, reset to LOCK with the search | 0 | 0 | 0 | 0 (project row) |
| Cold start with the band search (us) | 29.5 | 29.5 | 29.5 | stretch, no limit |

The ring answers a move of VBP alone with 0.25 to 0.55 of its gain to VCTRL,
and unequally either way: steeper as VBP falls, flat and then turning as it
rises past about 15 mV, where the loads turn off. The oscillator model takes
that answer as ln f = ln f0 + g k (1 + c k), with g the fitted gain and c each
band's median bend. The proportional path therefore takes two pumps, and a
third in bands 0 and 1, with C1 at 128 pF, which hold peaking and bandwidth
at every corner. Over every N from 10 to 20 and every band that the search
picks, damping spreads 1.21 to 1.93 (band 3 at N = 13 at slow is the
highest) and crossover 2.32 to 3.51 MHz, wider than the plan's 1.1 to 1.35
and 3.0 MHz ± 10 % (section 5). The in-band hops do not settle within 3 us at any corner,
because the widest of them spans 1.4:1 to 1.6:1 and the integrating pump must
first slew VCTRL by 62 to 92 mV. The tile clock case counts the output edges
that pass TCLK_EN from the release of reset to LOCK, through the whole band
search, which the gate must hold back. The monitor's cases are not built yet.

### 4.5 Random jitter

Random jitter is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The budget (`pitvane/noise.py`)
runs in the model bench at tt, at N = 20 and 1.0 GHz. It measures the
extracted ring's impulse sensitivity from 30 charge kicks of 1 and 2 fC on
OUTP in one transient against a run without kicks, and the ring devices'
noise by .noise at 12 states of the cycle with the ring's nodes held there.
The bias generator, the VBP replica (the filter resistor), the pumps, the PFD
and the divider each get a .noise run at their bias points. Each source is
turned into phase noise through the impulse sensitivity, the ring's fitted
gains to VBP and VBN, or the PFD input, and shaped by the fitted loop's own
linear deck. The reference is taken as ideal. The table gives the estimate
by source, integrated from 10 kHz to 25 MHz.

| Source (model estimate, extracted oscillator, tt) | Random jitter (ps rms) | Phase noise at 1 MHz (dBc/Hz) |
|---|---|---|
| Bias generator | 6.35 | -96.0 |
| Filter resistor (VBP replica) | 5.98 | -96.6 |
| Ring devices | 3.40 | -103.2 |
| Pumps | 2.04 | -113.3 |
| PFD and divider | 0.38 | -121.8 |
| Total | 9.59 (row 12, stretch 10) | -92.8 |

The free-running ring reaches -94.3 dBc/Hz at 1 MHz, inside the plan's
-92 dBc/Hz, and its impulse sensitivity has an rms of 0.62. The first budget,
on the schematic, gave 12.6 to 13.0 ps, most of it flicker noise of the small
replica devices, which the loop passes up to its bandwidth. The VBP replica's
diode became a series pair of 0.26 um devices with four times the gate area,
the half-buffer replica a whole stage, and the servo's inputs 64 by 1 um,
which together brought the estimate to 9.6 ps. The bias generator draws
1.26 mW at 1.0 GHz instead of 0.92 mW (runs by hand). Each budget line in
`noise/noise_notes.txt` of the model bench's run folder says what its
estimate leaves out.

![Phase noise by source at the typical corner](doc/phase_noise_tt.png)

The plot is made by `make doc/phase_noise_tt.png` from the model bench at tt.

### 4.6 Closed loop

The loop bench runs the specification's two-run form at each corner, after the
model's fit (its gain to VBP measured only in the bands that the search can
pick at N = 20, and no supply run). The settling run holds the transistor PFD,
pumps, filter, preset and bias generator around the fitted oscillator and
divider, with the logic through d_cosim and its band table loaded. A first run
without the PFD, which HOLD keeps in reset until it falls, and with the pumps'
inputs at its reset levels, places FB 2 ns ahead of REF at the first reference
edge after HOLD falls, and the run lasts 5 us after that edge. The transistor
run holds the whole transistor loop at N = 20, with its static inputs set
through 1 kohm. With HOLD high, VCTRL is trimmed by short runs, a Newton step
from the fit's gain and then secants, until FB lies within 0.05 % of the
reference. Each run starts from an operating point with the ring's outputs
held apart, and counts the first whole FB period after 20 ns. REF then starts
on a measured FB edge and HOLD falls 5 ns before it. Ten reference cycles in
lock are measured, then REF steps 1 ns late and the loop runs 26 cycles more.
The model takes the same step from lock.

| Figure (extracted oscillator) | Run | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Start phase error, FB ahead of REF (ns) | settling | 2.00 | 2.02 | 2.01 | |
| Phase error, last 20 reference cycles, 5 us run (ps) | settling | 12.2 | 32.3 | 10.4 | |
| Output cycles per reference cycle, 5 us run | settling | 20.000 | 20.000 | 20.000 | |
| Time constant of the phase error's tail (ns) | settling | 540 | 730 | 449 | |
| Last reference edge more than 100 ps off (us) | settling | 3.49 | 4.57 | 2.37 | |
| Trim's last error (ppm) | transistor | 104 | -206 | 384 | 500 |
| Phase error, ten cycles in lock (ps) | transistor | 28.7 | 15.2 | 27.9 | 100 |
| Output cycles per reference cycle, ten cycles | transistor | 19.9996 | 20.0016 | 20.0011 | 19.99 to 20.01 |
| First correction after the step has the right sign | transistor | yes | yes | yes | |
| Power at 1.0 GHz (mW) | transistor | 4.30 | 4.00 | 8.68 | 14 at tt |
| Reference spur (dBc) | transistor | -63.7 | -50.2 | -57.6 | -35 at tt (stretch) |
| Largest step-response difference (% of step) | both | 5.5 | 6.0 | 22.7 | 20 |
| Band at N = 20 | | 3 | 3 | 1 | |
| Command run time (minutes) | | 17.0 | 16.6 | 14.7 | |

Run times are wall minutes of each command in the CI run of section 4.9. The
tail's time constant is a fit of an exponential to the phase error at each
reference edge, from its last edge above 1 ns to the run's end, settling
towards the static error. The settling run lasts 5 us because the slow
corner needs it: there the loop slips one cycle at once and its phase error
then falls almost linearly for several microseconds, while the integrating
pump moves VCTRL and the proportional path holds the frequency. XSPICE lowers
ngspice's trtol to 1 for a whole deck, and the settling run sets it back to
the default of 7, which saves about a quarter of its steps. The settling run
reaches no LOCK, because the lock detector needs four 64-cycle windows
(5.1 us).

The model agrees with the transistors on the step within 6 % at tt and slow.
At fast the transistor loop takes back about twice as much of the step in its
first cycle as the model, while the three pumps lift VBP about 50 mV on the
1 ns pulse, and the model then trails it. Before the ring's answer to VBP was
fitted the differences were 37 to 40 %, and with a straight-line answer 10.8,
14.9 and 28.7 % (loop bench by hand on earlier blocks).

The whole transistor lock from the preset, `make lock CORNER=C`, presets
VCTRL to mid-window, picks the band whose mid-window frequency lies nearest
1.0 GHz, releases HOLD after an FB edge with REF 2 ns ahead and runs 5 us to
settle before 20 measured cycles. It ran once at tt on the extracted
oscillator of these blocks, outside CI, beside the CI run. The slow and fast
figures are those of the last landing's schematic blocks, and were not run
again.

| Figure (whole transistor lock) | tt, extracted | slow, schematic before | fast, schematic before | Limit |
|---|---|---|---|---|
| Phase error, last 20 reference cycles (ps) | 17.3 | 12.5 | 21.6 | 100 |
| Output cycles per reference cycle | 20.0000 | 20.0001 | 20.0002 | 19.99 to 20.01 |
| Last reference edge more than 100 ps off, from the run's start (us) | 3.5 | 3.1 | 1.7 | |
| Power at 1.0 GHz (mW) | 4.30 | 3.73 | 8.09 | 14 at tt |
| Reference spur (dBc) | -58.8 | | | -35 at tt (stretch) |
| Run time (minutes) | 48.7 | 50.5 | 76.9 | |

![Lock transient at the typical corner](doc/lock_tt.png)

The plot was made by `make doc/lock_tt.png` from the whole transistor lock at
tt on the extracted oscillator. The loop slips cycles for the first 1.3 us,
while VCTRL overshoots the lock point, and then pulls in with the loop zero's
time constant. The last reference edge more than 100 ps off was read from the
same run's edges by hand.

### 4.7 Logic

The logic bench runs 20 cases in Icarus around a behavioural loop whose
tuning table, `tb/tuning_tt.svh`, is generated from the model's tt fit: start
to lock at N = 10, 15 and 20, from a search and from a loaded table, targets
that no band holds, a stuck oscillator, an in-band hop, hops with a band
change, RECAL, reset in mid-search, targets on either side of a band boundary,
REF stopping high, low and in a search, loss of lock, and APB writes and reads
of every register. A reset test fails on any unknown output.

| Figure (logic bench) | Value | Limit |
|---|---|---|
| Failed checks | 0 | 0 |
| Cases | 20 | 8 or more |
| Outputs unknown after reset | 0 | 0 |

Yosys synthesises the logic to about 2,130 cells with 434 flip-flops and no
latch (a check run once by hand, not in CI). The flow through OpenROAD is not
built yet.

### 4.8 Planted faults

Four faults are patches applied to a copy, each caught by its row or check in
`signoff run`: a pump input mirror drawn at twice its width (bandwidth_n10,
through the model's fit, at every corner), the first divider cell's program
bit taken from P1 (divider_ratios, which counts N = 10, 13, 14, 17 and 18 one
off in the divider bench runs by hand), TCLK_EN left to the REF domain on
reference loss (logic_failures), and, in `signoff/vco.toml`, the Via1 that
joins each stage's tail to its input pair left out of the layout script (LVS,
which finds the three tails open while DRC passes). The divider fault was
first caught by divider_top in the oscillator bench, whose rerun at every
corner cost about 30 core-minutes, so the short divider bench now carries it.
A first choice for the circuit fault, the two resistors of the clamp
reference exchanged, held the ring so slow that the oscillator bench passed
its 30-minute time-out, which is no catch, so it was replaced.

### 4.9 CI time

`bash .ci/run` ran on a clean clone of these blocks with an empty HOME, on
the eight cores of the machine, while three other bench runs used three of
them for its first ten minutes. It exited 0 after 32 minutes of wall time
and 99 core-minutes of CPU (user and system time of every process, from
`/usr/bin/time`). The loop bench took 14.7 to 17.0 minutes a corner, the
three longest commands of the run. The last landing's run of its blocks, held
to two cores, took 61 minutes of wall time and 109 core-minutes, so a
two-core run of these blocks is expected near an hour, inside the
120 minutes and 180 core-minutes that CI allows. These blocks were not run on
two cores.

Magic's extraction gives one device a finger, 538 in all. On the first
layout the ring bench took 37 s at tt on that netlist, 18 s with like fingers
joined under m (section 4.2) and 24 s on the schematic (runs by hand), so the
benches take the joined netlist. The earlier savings stay: the oscillator bench
changes band, control voltage and temperature with `alter` instead of a reset
for each tuning point, and measures the tuning sets at -40 and 125 C over
5 cycles, and the pfdcp bench holds its start point with a switch instead of
`.ic` and skips the direct operating point attempt.

### 4.10 Crossings of the ranges

The corners pair slow devices with the hot end, the low supply and slow
passives, and fast devices with the cold end, the high supply and fast
passives. Each block's shortest bench also ran once, outside CI, at four
crossings of those ranges, with `make crossings`. Its configurations,
`crossings/pitvane.toml` and `crossings/vco.toml`, include those of
`signoff/` and add the corners below. They stay out of `signoff/`, because
CI runs every configuration there whole.

| Crossing | Process | VDD (V) | Temperature (C) | Passives | Reason |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs | slow devices at the cold end, where their threshold is highest |
| fast_hot_low | ff | 1.14 | 125 | bcs | fast devices hot on the low supply |
| fast_wcs | ff | 1.26 | -40 | wcs | slow passives with fast devices |
| slow_bcs | ss | 1.14 | 125 | bcs | fast passives with slow devices |

The oscillator bench ran on the extracted oscillator. It picks each band at
one end of -40 and 125 C and locks it at the other, at the crossing's
process, supply and passives. At slow_cold the crossing's own search is the
cold end, so its lock span and its temperature hold are one case, the band
picked at 125 C and locked at -40 C, which the slow corner reports as its
hold.

| Figure (oscillator bench, extracted oscillator) | slow_cold | fast_hot_low | fast_wcs | slow_bcs | Limit |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | 25.5 | 352.7 | 140.6 | 130.6 | 500 or less |
| Highest frequency, fastest band (MHz) | 1364 | 2363 | 3307 | 1475 | 1000 or more |
| Least overlap of adjacent bands (%) | 999 | 116 | 468 | 232 | 10 or more |
| Supply sensitivity, worst of ±5 % and a 10 MHz sine (%/%) | 0.161, missed | 0.054 | 0.044 | 0.077 | 0.15 |
| Divider at the ring's clamped top, N = 10, gate on CLK | counts | counts | counts | counts | counts |
| Clamped top and the rate counted with margin (MHz) | 1788, 2009 | 2550, 2848 | 3416, 3820 | 1742, 1950 | 10 % margin |
| Start, worst of 1 us ramp, forced-off release and 1 ms ramp (ns) | 250 | 70 | 60 | 120 | 1000 |
| Least distance of a lock point inside the window (mV) | 58.7 | 68.0 | 158 | 103 | 50 (project row) |
| Same, band picked at the other temperature end (mV) | 58.7 | 59.1 | 99.1 | 57.6 | 50 (project row) |
| Band picked at N = 10 and 20 | 3, 3 | 0, 2 | 0, 2 | 1, 3 | |

The other benches ran on the same corners. The divider bench clocks the
schematic divider from a kit inverter pair at 12 % above the extracted
ring's clamped top, the pfdcp bench holds schematic blocks only, and the bias
bench holds the schematic bias generator and stages. The pfdcp bench ran
nominal at every crossing and with its 10 mismatch samples at the two
crossings of passives against devices.

| Figure (bench) | slow_cold | fast_hot_low | fast_wcs | slow_bcs | Limit |
|---|---|---|---|---|---|
| Clamped top of the ring (divider, MHz) | 1788 | 2563 | 3440 | 1743 | |
| Input rate, margin over the top (divider, MHz, %) | 2002, 12.0 | 2870, 12.0 | 3853, 12.0 | 1952, 12.0 | 10 % |
| Every N from 10 to 20 counts right (divider) | yes | yes | yes | yes | yes (project row) |
| Static phase error, nominal (pfdcp, ps) | 6.0 | 6.6 | 20.2 | 6.7 | |
| Static phase error, worst of 10 samples (pfdcp, ps) | | | 28.2 | 38.2 | 60 |
| Pump mismatch over the window, nominal (pfdcp, %) | 1.10 | 2.63, missed | 1.65 | 2.51, missed | 2 (stretch) |
| Pump mismatch, worst of 10 samples (pfdcp, %) | | | 9.96 | 7.73 | 2 (stretch) |
| Largest split of VBN between the sweeps (bias, mV) | 0.012 | below 0.001 | 0.005 | 0.009 | 10 (project row) |
| Fastest band at VCTRL = 0.35 V, drawn oscillator (ring, MHz) | 1365 | 2360 | 3310 | 1477 | 1000 or more |

The oscillator bench did not run at slow_cold at first. Two of its runs
stopped on a time step too small, its divider case aimed the ring short of
10 % above the clamp, and its 1 us ramp case ended before the preset had
settled there. The bench was mended (failure note "Oscillator bench void at
ss and -40 C") and run again at tt, slow and fast, where every row was met
as before, with the temperature hold at 83.0 mV at tt and 71.0 mV at fast
instead of 83.2 and 71.3 mV. Lock span, divider top and start at slow_cold
are now rows of `signoff/pitvane.toml`, at the slow corner at -40 C, which
add one oscillator bench run of about 5 minutes to CI.

Through those rows, each oscillator bench run of `make crossings` also runs
its crossing at -40 C. At ff, 1.14 V and -40 C with fast passives every row
was met (fastest band 2356 MHz, lock span 114 mV, hold 59.0 mV, supply
sensitivity 0.049 %/%, start 70 ns). At ss, 1.14 V and -40 C with fast
passives one tuning run stopped on a time step too small, so the slow_bcs
oscillator run of `make crossings` fails until the step of those runs is
capped and the bench is run again everywhere (`signoff/pending`).

Supply sensitivity at slow_cold misses, 0.161 %/% at N = 10 under the 10 MHz
sine, where the bias generator's servo no longer follows the supply closely
enough (failure note "Supply sensitivity at 500 MHz with slow devices at
-40 C"). Its mend is in the drawn oscillator and was not attempted, so the
case is on `signoff/pending`. Pump mismatch misses its stretch row at
fast_hot_low and slow_bcs by about as much as at the slow corner, at the
window's top, where the pump carries least (failure note "Pump mismatch at
the window's top when hot").

## 5. Open items

Every row not yet met or not yet built is on `signoff/pending` with its
reason, and CI prints it. The ones that bear on the design are these.

- The ring answers VBP unequally either way, and a kick of more than about
  15 mV upwards stops slowing it. The fast corner's 1 ns step lifts VBP about
  50 mV, and the model misses the step there (22.0 % against 20 %, four
  attempts).
- No in-band hop settles within 2 us in the model at any corner. The corner
  spread leaves one band holding N = 13 to 18 at tt, 13 to 20 at slow and 10
  to 16 at fast, and the integrating pump must slew VCTRL by 62 to 92 mV for
  these hops before the loop can settle. A bound on the proportional charge
  and a loop retuned towards the plan's damping (model runs by hand) came no
  closer than 2.29 us at tt and 2.39 us at fast within the peaking row, and
  left slow unsettled. The hop needs a VCTRL preset from the band table or
  more bands, both changes of the architecture.
- The bands tune 7:1 to 8:1 inside the window and the gain near 1 GHz is
  5.3 GHz/V, against the plan's 1.5:1 and 2 to 3.3 GHz/V. Damping spreads
  1.21 to 1.93 and crossover 2.32 to 3.51 MHz across corners, N and bands, against
  the plan's 1.1 to 1.35 and 3.0 MHz ± 10 % (doc/failures/loop-damping-spread.md
  records the attempts to retune the loop).
- Supply sensitivity misses at the crossing of slow devices and -40 C,
  0.161 %/% under the 10 MHz sine at N = 10 against 0.15 (section 4.10). The
  servo of the bias generator needs more gain at 10 MHz there, which is a
  change of the drawn oscillator.
- The monitor's self-test cases in the model, the logic's flow and the
  datasheet are not built yet.

## 6. Other commands

`make test` alone runs the measurement tests and `signoff run` on every
configuration in `signoff/`. One bench at one corner runs with
`signoff sim signoff/pitvane.toml BENCH --corner tt`. The longer runs are make
targets: `make lock CORNER=tt` (the whole transistor lock from the preset),
`make lock-corners`, `make logic`, `make layout` (the drawn oscillator's GDS
under `build/layout/`), `make plots` (the four PNGs in `doc/`) and
`make tb/tuning_tt.svh` (the logic bench's tuning table, generated from the
model's tt fit and committed). `make -j2 crossings` runs each block's
shortest bench at the four crossings of section 4.10, about an hour of CPU,
each into its own folder under `build/crossings/`.

## 7. Tree

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll.spice`, the top level |
| `benches/` | ngspice decks of the oscillator, the drawn ring's top, the divider and the PFD with its pumps |
| `layout/` | the layout script of the drawn oscillator |
| `rtl/` | the logic, one module a file |
| `tb/` | the logic bench, its behavioural loop and generated tuning table |
| `model/` | Verilog-A oscillator, filter, pumps and preset, and the d_cosim wrapper |
| `pitvane/` | the model, noise, loop, lock and bias bench commands, their shared runs and their measurement code |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `crossings/` | the configurations of the crossings of the ranges, run outside CI |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, failure notes and plots |
