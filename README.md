# Pitvane

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %, and hops between operating points from a table
of bands and preset codes. A bias generator with a half-buffer replica derives
VBP and VBN from the control voltage, the filter resistor is the diode-load
resistance of the VBP replica fed by the proportional charge pumps, and Cp on
VBP makes the loop third order. Every analog block is transistors on sg13_lv
devices, cap_cmim and rppd, written by hand as SPICE subcircuits. The control
logic is synthesisable SystemVerilog, and a behavioural model of the loop,
fitted to the transistor blocks at each corner, runs in ngspice with the logic
through d_cosim. The oscillator with its replica bias is drawn and passes the
kit's DRC and LVS, and every bench runs its extracted netlist. The logic is
placed and routed by the kit's stock OpenROAD flow.

## 1. Block diagram

The analog core is `circuits/pll.spice`, and the logic (`rtl/`) drives its
control pins. The pins between the blocks are these.

```
                 HOLD                    PRESET TRACK C0..C5
                  |                               |
  REF ------->+-----+ UP,UPB +-----------+   +--------+  TAP   +------+
              | PFD |------->| int pump  |-+-| preset |------->| vcmp |--> CMP
  FB  ------->+-----+ DN,DNB +-----------+ | +--------+     +->|      |
   ^                 |       +-----------+ |  VCTRL |  VBP  |  +------+
   |                 +------>| prop pumps|-|---+----|-------+     ^
   |                         | (B1)      | |   |    |        CMPCLK = REF
   |                         +-----------+ |   |    |        AND TRACK
   |                          ^ VBN        v   v    v
   |                          |       +-----------------+  C1 on VCTRL and
   |                          +-------| bias generator, |  Cp on VBP, both
   |                                  | VBN clamp       |  to VDD
   |                                  +-----------------+
   |                                 VBP |          | VBN
   |                                     v          v
   |                              +----------------------+
   |                              | ring, three stages   |<-- B0 B1
   |                              +----------------------+
   |                                   OUTP |    | OUTN
   |                                        v    v
   |     +-----+         CLK             +---------+
   +-----| MMD |<------------------+-----|   d2s   |
         +-----+                   |     +---------+
      P0..P3 EXT ^ RESTART         |
                 |                 v
           +-----------+        +------+
  DRST --->| retime    |        | gate |--> TCLK, tile clock
  REF  --->| to REF    |        +------+
           +-----------+           ^ TCLK_EN

  logic (rtl/): sequencer, band search, hop sequence, lock detector,
  monitor, watchdog and APB3 registers; drives P0..P3, EXT, B0, B1, C0..C5,
  PRESET, HOLD, DRST, TRACK and TCLK_EN from REF, and reads FB and CMP
```

The integrating pump charges C1 and sets VCTRL, and the proportional pumps
inject into the VBP replica, whose 1/gm is the filter resistor. The tile takes
TCLK, never CLK. In a hop the preset drives VCTRL to the tap of the new N's
code while HOLD keeps the PFD in reset, and DRST holds the divider in the last
reference cycle, so that PRESET, HOLD and DRST fall on one REF edge and the
divider's first FB edge comes N output periods after it.

## 2. Results

The table gives the headline figures of the clean-clone CI run of this
landing (datasheet, section 10), as the worst of tt, slow and fast unless it
says otherwise. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
every figure with its run, the ports and the registers.

| Figure | Value | Limit | From |
|---|---|---|---|
| Output range covered, fastest band top and slowest band bottom (MHz) | 1452, 164 | 1000, 500 | extracted oscillator |
| Supply sensitivity of the oscillator with its bias (%/%) | 0.080 | 0.15 | extracted oscillator |
| Random jitter, 10 kHz to 25 MHz at 1.0 GHz, tt (ps rms) | 11.3 | 12 | model estimate |
| Supply jitter, 10 mV at 10 MHz (ps pp) | 17.7 | 50 | model with the ring's static supply sensitivity; low for a 10 MHz sine, and TCLK adds the buffer's and gate's delay modulation |
| Bandwidth and peaking, N = 10 and 20, slow at -40 C included (MHz, dB) | 4.19, 1.11 | 5, 1.5 | model (fast: from a model that agrees with the transistors within 11.4 % there, against 20 %) |
| Widest in-band hop to 500 ppm (us) (1) | 1.19 | 2 | model with the logic |
| Hop with a band change to 500 ppm (us) (1) | 0.99 | 6 | model with the logic |
| Fastest reference cycle of TCLK in a hop, above the higher target (%) (1) | 0.84 | 5 | model with the logic |
| Static phase error, worst mismatch sample (ps) | 34.2 | 60 | schematic |
| Phase error in lock, transistor loop (ps) | 23.8 | 100 | extracted oscillator |
| Model against transistors on a 1 ns step (%) | 11.4 | 20 | model, extracted oscillator |
| Divider restart from REF's edge, 500 MHz to 1.05 GHz (periods) | 0.79 | 1 | schematic |
| Power at 1.0 GHz, tt, analog core and logic (mW) | 4.30 + 4.02 | 14 | extracted oscillator, flow estimate |
| Monitor flags in their cases, and false flags in lock | trip, 0 | trip, 0 | model with the logic |
| Targets that a band reaches in the lock span but the search fails, slow at -40 C included | 0 | 0 | model with the logic |
| Logic setup and hold slack, slow and fast, 5 % derate (ns) | 1.91, 0.101 | 0, 0 | routed logic |

(1) The three hop rows hold with the table loaded from CODE_TABLE at the corner it was fitted for; after a band search every code is 32, and hops fail these rows.

## 3. Getting started

The project needs ngspice with its d_cosim bridge, Icarus Verilog, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3, KLayout's
Python module (in `$PYTHON_EXE`), Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME` (default `/opt/orfs/flow`) and the sign-off command
`signoff`, which is installed on the project's machines and is not part of
this repository. Two commands, run from the project's root, show the design
at work.

1. The fitted model's loop at the typical corner, in about seven minutes:

       make behavioural

   It builds the Verilog-A models and the drawn oscillator, fits the model to
   the transistor blocks, runs the linear loop, the supply case, the hops, the
   monitor's cases, the start from reset to LOCK and the random-jitter budget,
   and prints a line with the time taken as each of these starts and ends,
   then their figures. It then lists the model's rows as met, missed,
   measured without a limit and not measured yet. It exits 0 whenever the
   bench ran to its end, missed rows included, and fails only when the bench
   could not run.

2. Installation, the build and every test, as CI runs them:

       bash .ci/run

   It installs what the tests use, builds the Verilog-A models, passes the
   measurement tests and runs `signoff run` on every configuration in
   `signoff/`, which took 101 minutes on eight cores (datasheet, section 10).

Only a run whose last line is SIGNOFF PASS is signed off. CI prints the open
items of `signoff/pending`, and a row missed there ends the run with SIGNOFF
OPEN. CI fails on any missed row that is not on that list, such as a met row
that is lost, which `make behavioural` reports without failing, and on a
pending row under which nothing fails.

## 4. Sign-off status

The clean-clone CI run at commit 3ffc56b (eight cores, nothing beside it)
exited 0 in 103.2 minutes with 462.7 core-minutes, with SIGNOFF PASS for
`signoff/pitvane.toml` and for `signoff/vco.toml`, the drawn oscillator: every
row of both configurations is met, and all four planted faults are caught.
That passes the configurations' rows only. The items below are parts not
yet built, crossings of the ranges outside the configurations' corners, the
CPU budget and the plan's loop targets, which `signoff/pending` holds, and a
stretch row, which gates nothing; section 9 of the datasheet gives each with
its reason and best figure:

- The calibration of the preset codes, the lock-point tracking burst and the
  preset's release step are not built. The codes come from a parameter, and
  the model passes the codes that its own fit predicts.
- The restart bench runs eleven phases of the release over one CLK period,
  one at each N, rather than eight at every N.
- The model's band-fault case trips the monitor with the fault one cycle into
  a window; near a window's end a fault that the loop absorbs splits over two
  windows inside the tolerance at tt.
- The crossing of slow devices and -40 C misses supply sensitivity
  (0.161 %/% against 0.15 under the 10 MHz sine) and the preset's 320 ns
  settling, and the oscillator bench stops on a time step at slow devices,
  -40 C and fast passives.
- CI took 420.5 core-minutes of CPU (349 in the run before, with nothing
  beside it) against the 150 that a two-core machine can finish inside CI's
  120 minutes, after three attempts, the last of
  them (a store of fit runs, 208.5) withdrawn because it broke CI.
- The loop's damping (1.08 to 1.56) and crossover (2.06 to 2.96 MHz) miss
  the plan's targets across corners, N and bands, which no row judges.
- Random jitter at tt, 11.25 ps, misses the stretch row of 10 ps (the
  binding row is 12 ps), because band 3's proportional path is cut to hold
  the bandwidth under 5 MHz with slow devices at -40 C, and tt locks
  N = 20 in the same band.

## 5. Other commands

`make test` alone runs the measurement tests and `signoff run` on every
configuration in `signoff/`. One bench at one corner runs with
`signoff sim signoff/pitvane.toml BENCH --corner tt`. The longer runs are make
targets: `make lock CORNER=tt` (the whole transistor lock from the preset),
`make lock-corners`, `make crossings` (the shortest bench of each block at the
crossings of the ranges), `make logic`, `make flow` (the logic through
OpenROAD), `make layout` (the drawn oscillator's GDS under `build/layout/`),
`make plots` (the five PNGs in `doc/`), `make datasheet` (the datasheet's row
table from the last `signoff run` of each configuration) and
`make tb/tuning_tt.svh` (the logic bench's tuning table, generated from the
model's tt fit and committed).

## 6. Tree

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll.spice`, the top level |
| `benches/` | ngspice decks of the oscillator, the drawn ring's top, the divider's count, its restart, the PFD with its pumps, the preset ladder and the comparator |
| `layout/` | the layout script of the drawn oscillator |
| `rtl/` | the logic, one module a file |
| `tb/` | the logic bench, its behavioural loop and generated tuning table |
| `flow/` | the logic's OpenROAD flow configuration, its SDC and the query of the routed logic |
| `model/` | Verilog-A oscillator, filter, pumps and preset, and the d_cosim wrapper |
| `pitvane/` | the model, noise, loop, lock, bias and flow bench commands, their shared runs and their measurement code |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `crossings/` | configurations of the crossing corners, run by `make crossings` outside CI |
| `scripts/` | plots and the datasheet's row table |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, failure notes and plots |
