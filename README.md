# Pitvane

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %. The loop follows the self-biased technique: a
bias generator with a half-buffer replica derives VBP and VBN from the control
voltage, the filter resistor is the diode-load resistance of the VBP replica fed
by a second charge pump, and Cp on VBP makes the loop third order. Every analog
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
     |         +----->| pump, prop|--|----+    | VBP
     |                +-----------+  |    |    |
     |                 ^ VBN         v    v    v
     |                 |          +---------------+     +-----+
     |                 +----------| bias generator|     |  C1 | 80 pF to VDD
     |                            | with VBN clamp|     |  Cp |  2 pF to VDD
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
of both pumps. The integrating pump charges C1 on VCTRL. The proportional pump
injects into the VBP replica, whose 1/gm is the filter resistor. The clamp on
VBN engages below the control window (near VCTRL = 0.30 V) and limits the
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

RESULTS_SECTION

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
