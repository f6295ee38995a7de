# Pitvane

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %. The loop follows the self-biased technique: a
bias generator with a half-buffer replica derives VBP and VBN from the control
voltage, the filter resistor is the diode-load resistance of the VBP replica fed
by the proportional charge pumps, and Cp on VBP makes the loop third order. Every analog
block is transistors on sg13_lv devices, cap_cmim and rppd, written by hand as
SPICE subcircuits. The control logic is synthesisable SystemVerilog, and a
behavioural model of the loop, fitted to the transistor blocks at each corner,
runs in ngspice with the logic through d_cosim.

## 1. Block diagram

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
of every pump. The integrating pump charges C1 on VCTRL. The proportional pumps
inject into the VBP replica, whose 1/gm is the filter resistor. The ring
answers VBP alone with only 0.25 to 0.45 of its gain to VCTRL, so two
proportional pumps run in every band and a third in bands 0 and 1, whose larger
load would otherwise leave their damping near 0.7 at the fast corner. The clamp
on VBN engages below the control window (near VCTRL = 0.30 V) and limits the
ring's top, so the buffer, divider and clock gate always count. The tile takes
TCLK, never CLK.

## 2. Logic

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

## 3. Results

Every figure below is from the schematic (transistor netlists with the kit's
junction areas and estimated wire loads, since no block is drawn yet) or from
the model, as each table says. The oscillator, PFD-and-pump, model, logic and
loop figures were printed by `signoff run signoff/pitvane.toml` in `.ci/run`
on a clean clone of these blocks. The whole transistor lock comes from
`make lock CORNER=C` on the same blocks. Figures from runs by hand during the
design say so. The full list of rows not yet met or not yet built is
`signoff/pending`, which CI prints.

### 3.1 Oscillator

The oscillator bench holds the ring with its bias generator, the buffer, the
filter, both pumps and the preset, with VDD - VCTRL held as C1 holds it. The
control window is 0.35 V to VDD - 0.50 V, with mid-window at (VDD - 0.15 V)/2.

| Figure (oscillator bench, schematic) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest frequency, slowest band (MHz) | 108.5 | 110.6 | 160.5 | 500 or less |
| Highest frequency, fastest band (MHz) | 2167 | 1449 | 3374 | 1000 or more |
| Least overlap of adjacent bands (%) | 397 | 209 | 485 | 10 or more |
| Supply sensitivity, worst of ±5 % and a 10 MHz sine (%/%) | 0.074 | 0.067 | 0.046 | 0.15 |
| Start, worst of 1 us ramp, forced-off release and 1 ms ramp (ns) | 75 | 115 | 45 | 1000 |
| Divider at the ring's clamped top, N = 10, gate on CLK | counts | counts | counts | counts |
| Clamped top and the rate counted with margin (MHz) | 2425, 2710 | 1710, 1921 | 3510, 3910 | 10 % margin |
| Least distance of a lock point inside the window (mV) | 135 | 98.5 | 145 | 50 (project row) |
| Same, band picked at the other temperature end (mV) | 84.3 | 55.0 | 73.1 | 50 (project row) |
| Mid-window frequency, bands 0 to 3 (MHz) | 418, 518, 747, 1101 | 297, 370, 542, 816 | 708, 867, 1214, 1710 | |

The bands tune far more than the plan's 1.5:1 inside the window, 7:1 to 8:1,
and the gain near 1 GHz is 5.3 GHz/V at tt. Mid-window frequencies near the
plan's 520, 650, 810 and 1010 MHz failed the temperature-hold row at fast
(29 mV, in an oscillator bench run by hand), so band 0 was made slower. At tt, N = 10 to 12 lock in band 1,
N = 13 to 18 in band 2 and N = 19 and 20 in band 3, between 0.485 and
0.550 V. The clamp on VBN engages near VCTRL = 0.30 V at tt and slow and
0.33 V at fast. The tuning curves below were made by `make doc/tuning_tt.png`
from the ring and buffer at tt, at 10 mV steps across the window.

![Tuning curves at the typical corner](doc/tuning_tt.png)

### 3.2 PFD and pumps

The pfdcp bench holds the PFD, both pumps, the filter, the preset off and the
bias generator's input, with no ring, and runs once for each of 10 mismatch
samples at each corner. Static phase error is the worst of five points across
the lock span (0.40 V to VDD - 0.55 V).

| Figure (pfdcp bench, schematic) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Static phase error, nominal (ps) | 13.5 | 6.7 | 19.4 | |
| Static phase error, worst of 10 samples (ps) | 29.4 | 38.2 | 28.1 | 60 |
| Pump mismatch over the window, nominal (%) | 1.95 | 2.52 | 1.66 | 2 (stretch) |
| Pump mismatch, worst of 10 samples (%) | 8.7 | 7.6 | 10.2 | 2 (stretch) |

The pump ratio x = I_CP/I_D is 0.033 (XMI 4.4 um), which gives 18 uA at
mid-window at tt. The first cut's 126 ps was mostly a step error of its bench,
as its failure note explains. Leakage on VCTRL with the pumps idle and the
preset off is 2.3 to 6.3 nA at 125 C, against 60 nA (DC runs by hand).

### 3.3 Model

The model bench fits every parameter at its corner from short runs of the
block netlists (tuning of each band against VBP, pump currents, the replica
resistance, the ring's gate loads, C1 and Cp, the preset, the PFD's reset
pulse, supply sensitivity), then runs a linear .ac loop of the same Verilog-A
and transient loops with the logic through d_cosim. Bandwidth and peaking are
the worst of every band that the search can pick at that N.

| Figure (model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Fitted x and y | 0.033, 16.0 | 0.034, 16.0 | 0.033, 16.0 | |
| Bandwidth, N = 10 and 20 (MHz) | 4.66, 4.28 | 4.72, 4.29 | 4.59, 4.60 | 5 |
| Peaking, N = 10 and 20 (dB) | 0.90, 0.92 | 0.67, 0.77 | 1.15, 1.40 | 1.5 |
| Crossover, N = 10 and 20 (MHz) | 3.25, 3.00 | 3.10, 2.95 | 3.28, 3.34 | plan 3.0 ± 10 % |
| Damping, N = 10 and 20 | 1.34, 1.31 | 1.67, 1.45 | 1.15, 0.98 | plan 1.1 to 1.35 |
| Widest in-band hop, both ways, to 500 ppm on TCLK (us) | 1.81 | 2.57 | 1.33 | 2 |
| N = 10 to 20 and back with a band change, on TCLK (us) | 1.47 | 2.33 | 1.63 | 6 |
| Hop overshoot (%) | 8.3 | 3.2 | 7.7 | 2 (stretch) |
| Supply jitter, 10 mV at 10 MHz, 1.0 GHz (ps pp) | 14.7 | 14.2 | 4.7 | 50 |
| Cold start with the band search (us) | 29.5 | 29.5 | 29.5 | stretch, no limit |

Damping spreads 1.7:1 across the corners, so the plan's 1.1 to 1.35 holds at
tt only. The pump ratio sits between x = 0.030, where the fast corner's
peaking at N = 20 rose to 1.49 dB, and x = 0.047, where the bandwidth reached
7.1 MHz (model bench runs by hand). The in-band hop misses at slow, because band 3 there holds N = 13 to
20. Random jitter and the monitor's cases are not built yet.

### 3.4 Closed loop

The loop bench runs the specification's two-run form at each corner, after
the same fit as the model. The settling run holds the transistor PFD, pumps,
filter, preset and bias generator around the fitted oscillator and divider,
with the logic through d_cosim and its band table loaded. It starts from the
preset with FB 2.0 ns ahead of REF at the first reference edge after HOLD
falls. The transistor run holds the whole transistor loop at N = 20. With
HOLD high, VCTRL is trimmed by a secant search of short runs until FB lies
within 0.05 % of the reference. REF then starts on a measured FB edge and HOLD
falls 5 ns before it. Ten reference cycles in lock are measured, then REF
steps 1 ns late and the loop runs 26 cycles more. The model takes the same
step from lock.

| Figure | Run | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Start phase error, FB ahead of REF (ns) | settling | 2.00 | 2.00 | 2.00 | |
| Phase error, last 20 reference cycles, 1.6 us run (ps) | settling | 29.1 | 211 | 7.3 | |
| Output cycles per reference cycle, 1.6 us run | settling | 19.9992 | 20.0078 | 20.0000 | |
| Phase error, last 20 reference cycles, 2.6 us run (ps) | settling | | 13.1 | | |
| Output cycles per reference cycle, 2.6 us run | settling | | 20.0005 | | |
| Trim's last error (ppm) | transistor | 339 | 43 | 374 | 500 |
| Phase error, ten cycles in lock (ps) | transistor | 40.0 | 26.5 | 41.5 | 100 |
| Output cycles per reference cycle, ten cycles | transistor | 20.003 | 20.003 | 20.001 | 19.99 to 20.01 |
| First correction after the step has the right sign | transistor | yes | yes | yes | |
| Power at 1.0 GHz (mW) | transistor | 3.93 | 3.66 | 7.96 | 14 at tt |
| Reference spur (dBc) | transistor | -54.4 | -57.2 | -57.0 | -35 at tt (stretch) |
| Largest step-response difference (% of step) | both | 36.7 | 38.0 | 39.7 | 20 |
| Band at N = 20 | | 3 | 3 | 1 | |
| Command run time (minutes) | | 34.5 | 30.9 | 36.3 | |

The settling run was 1.6 us long in the clean-clone run, and at slow it had
not settled: the preset band runs 18 % below 1.0 GHz there, the loop slips
cycles while it pulls in, and the tail decays with about 0.35 us. The run was
then lengthened to 2.6 us, as in the whole transistor lock, and that length
was run again at slow alone (`signoff sim ... loop --corner slow`), which
gave the 2.6 us rows. The settling run reaches no LOCK, because the lock
detector needs four 64-cycle windows (5.1 us). Run times are wall minutes of each command on a machine
loaded with about twelve other simulations.

The model does not yet agree with the transistors on the step. The transistor
loop takes back 125 ps of the step in its first cycle against 324 ps in the
model, and overshoots by 23 % (tt), 20 % (slow) and 40 % (fast) against 12 %
in the model. The fitted oscillator takes its gain against VBP from the DC
tuning, where VBN moves with VCTRL, while a proportional pulse moves VBP alone
with VBN held by the servo. The model therefore overstates the proportional
path, and its peaking figures are optimistic until the ring's gain to VBP with
VBN held is fitted. The overshoot of the transistor step response points at a
damping below the plan's range at fast.

The whole transistor lock from the preset, `make lock CORNER=C`, presets
VCTRL to mid-window, picks the band whose mid-window frequency lies nearest
1.0 GHz, releases HOLD after an FB edge with REF 2 ns ahead and runs 2.6 us to
settle before 20 measured cycles. It was run once at each corner outside CI.

| Figure (whole transistor lock, schematic) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Phase error, last 20 reference cycles (ps) | 24.6 | 14.8 | 26.5 | 100 |
| Output cycles per reference cycle | 20.000 | 20.000 | 20.000 | 19.99 to 20.01 |
| Power at 1.0 GHz (mW) | 3.92 | 3.66 | 7.96 | 14 at tt |
| Run time on a loaded machine (minutes) | 65.0 | 53.9 | 73.4 | |

![Lock transient at the typical corner](doc/lock_tt.png)

The plot was made by `make doc/lock_tt.png` from the whole transistor lock at
tt on the blocks of this landing.

### 3.5 Logic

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

### 3.6 Planted faults

Three faults are patches applied to a copy, each caught by its row at every
corner in `signoff run`: a pump input mirror drawn at twice its width
(bandwidth_n10, through the model's fit), the first divider cell's program
bit taken from P1 (divider_top) and TCLK_EN left to the REF domain on
reference loss (logic_failures). A first choice for the circuit fault, the
two resistors of the clamp reference exchanged, held the ring so slow that the
oscillator bench passed its 30-minute time-out, which is no catch, so it was
replaced. The layout fault comes with the layout.

### 3.7 CI time

`bash .ci/run` on a clean clone of this landing, on the eight-core machine of
this work, took 68 minutes of wall time and 218 core-minutes of CPU (user and
system time of every process, from `/usr/bin/time`). Three whole transistor
locks and two single-bench runs shared the machine during its first
40 minutes. The loop bench is the largest part, about 30 core-minutes a
corner, then the oscillator bench (about 10 a corner) and its fault run, the
30 pfdcp samples (about 0.8 each), and the model bench (about 6 a corner) and
its fault run. That is over the 180 core-minutes that two cores give in
120 minutes, so CI on a two-core machine is at risk until the benches are cut.
The settling run was lengthened by 1 us after this run, which adds about
3 core-minutes a corner.


## 4. Open items

Every row not yet met or not yet built is on `signoff/pending` with its
reason, and CI prints it. The ones that bear on the design are these.

- The model does not yet agree with the transistors on a phase step (37 to
  40 % against 20 %), and the transistor step response overshoots more than
  the model predicts. The ring's gain to VBP with VBN held is to be fitted
  and given to the oscillator model, and the pump ratio and the VBP replica
  then set again from the corrected fit.
- The in-band hop misses 2 us at slow (2.41 us at best over three pump
  ratios), because the slow bands are wide enough for band 3 to hold N = 13
  to 20. The frequency plan needs narrower bands at slow.
- The bands tune 7:1 to 8:1 inside the window and the gain near 1 GHz is
  5.3 GHz/V, against the plan's 1.5:1 and 2 to 3.3 GHz/V.
- The noise budget, the monitor's self-test cases in the model, the model case
  that counts TCLK edges during a search, the logic's flow, the drawn
  oscillator, the crossings and the datasheet are not built yet.
- The benches' CPU time is over the 180 core-minutes that a two-core machine
  allows CI, as section 3.7 gives.

## 5. Getting started

The project needs ngspice with its d_cosim bridge, Icarus Verilog, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 and the
sign-off command `signoff`, which is installed on the project's machines and is
not part of this repository. Only a run whose last line is SIGNOFF PASS is
signed off. Until every row of the specification is met, CI ends with SIGNOFF
OPEN and prints the open items from `signoff/pending`.

One command installs what the tests use, builds the Verilog-A models and
passes the tests, as CI does:

    bash .ci/run

`make test` alone runs the measurement tests and `signoff run` on every
configuration in `signoff/`. One bench at one corner runs with
`signoff sim signoff/pitvane.toml BENCH --corner tt`. The longer runs are make
targets: `make lock CORNER=tt` (the whole transistor lock from the preset),
`make lock-corners`, `make behavioural` (the model at tt), `make logic`,
`make doc/tuning_tt.png` and `make tb/tuning_tt.svh` (the logic bench's tuning
table, generated from the model's tt fit and committed).

## 6. Tree

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll.spice`, the top level |
| `benches/` | ngspice decks of the oscillator and of the PFD with its pumps |
| `rtl/` | the logic, one module a file |
| `tb/` | the logic bench, its behavioural loop and generated tuning table |
| `model/` | Verilog-A oscillator, filter, pumps and preset, and the d_cosim wrapper |
| `pitvane/` | the model, loop and lock bench commands and their measurement code |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, failure notes and plots |
