# Replica flicker noise over the random-jitter row

The first noise budget at tt on the schematic gave 12.6 ps of random jitter
from 10 kHz to 25 MHz at 1.0 GHz, against 12 ps. The bias generator gave
8.8 ps and the filter resistor (the VBP replica) 8.2 ps, while the ring
devices gave 3.7 ps and the free-running ring met the plan's -92 dBc/Hz at
1 MHz with -94.0 dBc/Hz. Both large sources are flicker noise, which stays
above the white noise of the replica devices up to about 6 MHz, so the loop
passes most of it. The per-device contributions of a .noise run by hand of
the budget's bias deck at 300 kHz split the frequency noise on VBN and VBP
as follows.

| Devices | Share of the power |
|---|---|
| VBP replica diode XMBD and tail XMBT | 48 % |
| Half-buffer replica loads XMRD, XMRB and tail XMRT | 36 % |
| Servo amplifier XMAC, XMAR, XMAD, XMAM | 15 % |

With VBN held, the diode XMBD carries 84 % of the VBP replica's noise and the
tail XMBT 16 %.

Cause: the VBP replica is an 18th of a stage and the half-buffer replica half
of one, with the stage's 0.26 um loads, and flicker noise power falls only
with gate area. The replica's noise moves VBP and VBN directly, and the ring
answers them with 2.0 GHz/V (VBP alone) and 6.4 GHz/V (VBN alone).

## Attempts

Every attempt changed the bias generator alone. Each was judged by the noise
bench at tt (a model estimate from the schematic), and the offset of VBP by a
DC sweep of the bias generator by hand against the unchanged one, at the three
corners. The baseline of the table is the noise bench on the same blocks
without the change, which gave 13.0 ps. The columns give the random jitter and
its sources in ps and the ring's fitted gain to VBP at the lock point.

| Attempt | Total | Ring | R | Pumps | PFD, divider | Bias | Kp (GHz/V) |
|---|---|---|---|---|---|---|---|
| Baseline | 12.98 | 3.79 | 8.38 | 1.93 | 0.37 | 8.95 | -1.98 |
| 1. XMBD 4.34/0.52 um | fit stopped | | | | | | |
| 2. XMBD a series pair of 4.34/0.26 um | 10.88 | 3.41 | 6.65 | 2.49 | 0.42 | 7.49 | -2.62 |
| 3. As 2, XMRD and XMRB series pairs of 20/0.26 um | 9.99 | 3.39 | 6.67 | 2.50 | 0.42 | 6.12 | -2.64 |
| 4. As 3, both pairs 4 % wider | 10.15 | 3.67 | 6.09 | 2.07 | 0.38 | 6.93 | -2.16 |
| 5. XMBD a series pair of 4.6/0.26 um | 11.79 | 3.92 | 5.70 | 1.81 | 0.36 | 9.36 | -1.85 |
| 6. As 5, half-buffer replica of one stage | 10.45 | 3.92 | 5.70 | 1.81 | 0.36 | 7.62 | -1.85 |
| 7. As 6, servo devices 64/1 um | 9.77 | 3.92 | 5.71 | 1.82 | 0.36 | 6.64 | -1.85 |
| 8. As 5, half-buffer replica of two stages | 9.71 | 3.92 | 5.70 | 1.81 | 0.36 | 6.57 | -1.85 |
| 9. XMBD a pair of 4.55 um, replica of two stages | 9.60 | 3.78 | 5.90 | 1.94 | 0.37 | 6.25 | -2.00 |
| 10. XMBD a pair of 4.55 um, replica of one stage, servo inputs 64/1 um | 9.90 | 3.78 | 5.90 | 1.94 | 0.37 | 6.71 | -2.00 |

A diode of twice the width and length (attempt 1) sat 21 to 23 mV higher than
before at tt, 16 to 20 mV at slow and 24 to 28 mV at fast, because the longer
PMOS has the lower threshold. The model fit then stopped, since the ring's
gain to VBP came out positive, as with the narrow replica. A tail of twice the
width and length moved VBP 100 mV down, for the same reason in the NMOS.

A series pair of 0.26 um devices keeps the short-channel threshold and has
four times the gate area. The pair of attempt 2 carried less current than one
diode and held VBP 6 mV lower, and the ring's gain to VBP rose by a third. The
ring answers VBP alone about 5 % more steeply for each mV that VBP falls
against the ring's own loads, so every replica change must hold VBP within
about 1 mV of its old level. Pairs in the half-buffer replica (attempt 3)
restored VBP against VCTRL, but the ring then drew 4 % less current at a given
VCTRL, which lifts its outputs' low level by the same few mV. Widths 4 %
larger (attempt 4) held the ring's current within 2 % but left the gain to VBP
9 % steeper, and the model bench at tt gave a bandwidth of 5.23 MHz at N = 10
against the 5 MHz row, which the unchanged blocks meet with 4.80 MHz.

The half-buffer replica is left with single loads and grown instead, finger
for finger, which leaves VBN exact. A pair of 4.6 um for XMBD (attempts 5, 6
and 8) held VBP up to 3.5 mV higher at tt and 4.4 mV at slow, and the gain to
VBP 6 % flatter at tt and 18 % flatter at slow. The model bench of attempt 8
met its rows at tt, with a bandwidth of 4.21 MHz at N = 10, but at slow its
hop run stopped at 5.7 us with a time step too small, while the loop sat in
lock, so the hop rows were not measured there. A replica of two stages
(attempts 8 and 9) draws 1.78 mW in the bias generator at 1.0 GHz, against the
1.4 mW of the power budget (Pitvane architecture, section 5). A servo of 64/1
um devices (attempt 7) lowered MIRR by 30 mV, because the longer NMOS has the
lower threshold, and moved the replica output 3.5 mV. Longer inputs alone move
it by 0.4 mV.

## Fix

The VBP replica's diode is a series pair of 4.55/0.26 um (2 fingers each),
which holds VBP within 2.5 mV of the single diode's level across the lock
span at every corner and R within 1.5 %. The half-buffer replica copies a
whole stage (tail 128 um, input 32 um, loads 20 um), and the servo's inputs
are 64/1 um, while its mirror stays at 32/0.5 um. The noise bench at tt gives
9.90 ps (attempt 10), and the bias generator draws 1.26 mW at 1.0 GHz
against 0.92 mW before (DC runs by hand). The model and oscillator benches at
each corner compare with the unchanged blocks as follows.

| Figure (model) | tt before | tt after | slow before | slow after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Bandwidth, N = 10 and 20 (MHz) | 4.80, 3.56 | 4.71, 3.56 | 3.57, 3.91 | 3.20, 3.57 | 3.81, 4.69 | 4.20, 4.51 | 5 |
| Peaking, N = 10 and 20 (dB) | 0.51, 0.74 | 0.52, 0.74 | 0.63, 0.55 | 0.75, 0.63 | 0.94, 0.79 | 0.78, 0.84 | 1.5 |
| Crossover, N = 10 and 20 (MHz) | 3.45, 2.62 | 3.40, 2.62 | 2.48, 2.79 | 2.25, 2.58 | 2.85, 3.62 | 3.16, 3.48 | plan 3.0 ± 10 % |
| Damping, N = 10 and 20 | 1.78, 1.45 | 1.76, 1.45 | 1.65, 1.71 | 1.49, 1.57 | 1.26, 1.36 | 1.41, 1.31 | plan 1.1 to 1.35 |
| N = 10 to 20 and back with a band change (us) | 4.45 | 4.67 | 4.17 | 4.15 | 3.67 | 3.27 | 6 |
| Hop overshoot (%) | 42.5 | 42.6 | 25.2 | 27.7 | 31.5 | 30.3 | 2 (stretch) |
| Supply jitter (ps pp) | 15.9 | 15.8 | 15.6 | 15.9 | 4.0 | 4.0 | 50 |

| Figure (oscillator bench, schematic) | tt before | tt after | slow before | slow after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Supply sensitivity (%/%) | 0.069 | 0.070 | 0.063 | 0.066 | 0.040 | 0.042 | 0.15 |
| Least distance of a lock point inside the window (mV) | 136.4 | 136.5 | 103.2 | 102.7 | 145.3 | 144.8 | 50 |
| Same, band picked at the other temperature end (mV) | 83.0 | 83.2 | 54.9 | 56.0 | 73.3 | 73.8 | 50 |
| Start (ns) | 90 | 90 | 135 | 130 | 55 | 55 | 1000 |

The tile clock case gave 0 edges and the cold start 29.5 us at every corner,
as before, and the widest in-band hop stays unsettled at 3 us. The bias bench
at tt splits VBN by 0.008 mV between its sweeps.
