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

The table gives the figures measured so far. Every one comes from the
schematic, that is transistor netlists with the kit's junction areas and
estimated wire loads, since no block is drawn yet. The oscillator and
PFD-and-pump figures were printed by `signoff run signoff/pitvane.toml` on a
clean clone of this landing. The loop figures come from
the loop bench of the same run, at a 40 ps step. Its fast corner had not
finished when this table was written. The full list of rows not yet met or not
yet built is `signoff/pending`, which CI prints.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Phase error, last 20 reference cycles, N = 20 (ps) | 19.1 | 29.7 | running | 100 |
| Output cycles per reference cycle | 19.9999 | 20.0008 | running | 19.99 to 20.01 |
| Power at 1.0 GHz (mW) | 4.18 | | | 14 |
| Reference spur at 1.0 GHz (dBc, stretch) | -68.7 | | | -35 |
| Lowest frequency, slowest band (MHz) | 29.9 | 44.4 | 40.1 | 500 or less |
| Highest frequency, fastest band (MHz) | 1840 | 1210 | 2932 | 1000 or more |
| Least overlap of adjacent bands (%) | 2307 | 932 | 2934 | 10 or more |
| Supply sensitivity, worst of 500 MHz and 1.0 GHz (%/%) | 0.100 | 0.100 | 0.103 | 0.15 |
| Oscillator start, worst of 1 us ramp and forced-off bias (ns) | 90 | 130 | 45 | 1000 |
| Divider at the ring's fastest | counts | counts | no clock | counts |
| Static phase error, worst of 10 mismatch samples (ps) | 126 | 93 | 23 | 60 |

Runs of the oscillator alone by hand at tt, outside the benches, gave these
figures. With the estimated wire loads the ring runs at 0.976 (band 3) and
0.991 (band 0) of its bare schematic frequency. At VCTRL = 0.575 V the
frequency drifts with temperature as the next table gives.

| Band | -40 C | 27 C | 125 C |
|---|---|---|---|
| 3 | 614 MHz | 699 MHz | 894 MHz |
| 0 | 313 MHz | 362 MHz | 484 MHz |

The bands tune far more than the plan's 1.5:1 inside the control window,
because the ring's current falls steeply towards the top of the window. That
meets the range and overlap rows with wide margin but leaves a gain of about
5 GHz/V near 1 GHz, and the slowest band reaches 1.0 GHz at tt. The divider
miss at the fast corner and the phase error spread under mismatch are open,
with their reasons in `signoff/pending` and `doc/failures/`.

The behavioural loop in `model/loop_behavioural.sp` carries the oscillator's
tt gain (4.9 GHz/V, 762 MHz at mid-window in band 3), a 20 uA pump and the
real filter. Run by `make behavioural`, it locks at N = 20 from the preset with
a 2 ns phase error and gives 10.2 ps of phase error over the last 20 reference
cycles and 20.0001 output cycles per reference cycle (model). It is the seed
of the model that is to be fitted at each corner.

### 2.1 Typical lock at N = 20

The loop bench presets VCTRL to mid-window with PRESET and HOLD high, picks the
band whose mid-window frequency lies nearest 1.0 GHz (band 3, 786 MHz at tt),
releases HOLD just after an FB edge and starts REF so that FB lags it by 2 ns.
The loop then pulls in from 21 % below the target, settles, and the last 20
reference cycles are measured. The plot below was made by
`scripts/plot_lock.py` from the waveform of an earlier tt run at a 20 ps step,
on the blocks before the last change of the ring's finger counts and of the
VBP replica, which gave 23.1 ps and 3.89 mW.

![Lock transient at the typical corner](doc/lock_tt.png)

The whole loop command took 59 minutes at tt with a 20 ps maximum time step,
50 steps a cycle at 1 GHz, on a machine shared with other simulations. It now
runs with a 40 ps step, 25 steps a cycle, and took 38.6 minutes at tt and 32.3
at slow in the CI run, so its `minutes` key is 70. That is
over the 30 minutes aimed at for one corner. Each run writes its own run time
to `loop_notes.txt` in its run folder.

The tuning curves below were made by `make doc/tuning_tt.png`, which runs the
tuning bench at tt with the oscillator, buffer and divider and VCTRL held. The
plot was made before the last change of the ring's finger counts, and band 3
at VCTRL = 0.35 V reads about 1980 MHz in it against 1840 MHz in the
oscillator bench of this landing.

![Tuning curves at the typical corner](doc/tuning_tt.png)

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

## 5. Rules for the logic

The logic is not built yet. Two rules from the review of the plan bind it, and
both stand on the pending list until they are built and shown in the model.

- The tile clock passes a glitch-free gate after the buffer. The gate closes at
  the start of any band search and opens only at lock, so no clock of a search
  (up to 2 GHz at N = 10) reaches the tile.
- When REF_FLAG is set, the gate closes and PRESET is asserted together with
  HOLD, so VCTRL stays driven at mid-window and FB keeps running for the
  watchdog. When the reference returns, the loop relocks from the preset before
  the gate opens.
