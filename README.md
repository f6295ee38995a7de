# Pitvane

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %. The loop follows the self-biased technique: a
bias generator with a half-buffer replica derives VBP and VBN from the control
voltage, the filter resistor is the diode-load resistance of the VBP replica fed
by a second charge pump, and Cp on VBP makes the loop third order. Every analog
block is transistors on sg13_lv devices, cap_cmim and rppd, written by hand as
SPICE subcircuits.

## 1. Block diagram

The diagram shows the analog core as `circuits/pll.spice` connects it.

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
     |                            +---------------+     |  Cp |  2 pF to VDD
     |                          VBP |       | VBN       +-----+
     |                              v       v
     |      +-----+ CLK   +-----+  +----------------+
     +------| MMD |<------| d2s |<-| ring, 3 stages |<-- B0 B1
            +-----+   |   +-----+  +----------------+
          P0..P3 EXT  +--> tile clock
```

Frequency rises as VCTRL falls, so the PFD's UP output drives the sinking side
of both pumps. The integrating pump charges C1 on VCTRL. The proportional pump
injects into the VBP replica, whose 1/gm is the filter resistor.

## 2. Results

The table gives every figure that the project has measured so far, with the
run that made it. Figures marked "schematic" come from transistor netlists with
estimated wire loads (no layout exists yet). The full list of rows not yet met
or not yet built is `signoff/pending`, which CI prints.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Phase error, last 20 reference cycles, N = 20 | see 2.1 | 100 ps | schematic | `make lock` |
| Output cycles per reference cycle | see 2.1 | 19.99 to 20.01 | schematic | `make lock` |

### 2.1 Typical lock at N = 20

The lock transient below was made by `make lock`, which runs the loop bench at
the typical corner through `signoff sim`.

![Lock transient at the typical corner](doc/lock_tt.png)

## 3. Getting started

The project needs ngspice, the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`), Python 3 and the sign-off command `signoff`, which is installed on
the project's machines and is not part of this repository. Only a run whose last
line is SIGNOFF PASS is signed off. Until every row of the specification is
met, CI ends with SIGNOFF OPEN and prints the open items.

Two commands do all the set-up on a fresh machine. The first runs the main job,
the typical transistor lock at N = 20, and writes its figures and the lock
transient plot:

    make lock

The second installs what the tests use and passes them, as CI does:

    bash .ci/run

`make test` alone runs the measurement tests and `signoff run` on every
configuration in `signoff/`.

## 4. Tree

The table lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `pll.spice`, the top level |
| `benches/` | ngspice decks of the oscillator and of the PFD with its pumps |
| `pitvane/` | the loop bench command and the measurement code |
| `model/` | the behavioural loop |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review table, failure notes and plots |
