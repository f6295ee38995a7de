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

Cause: the VBP replica is an 18th of a stage and the half-buffer replica half
of one, with the stage's 0.26 um loads, and flicker noise power falls only
with gate area. The replica's noise moves VBP and VBN directly, and the ring
answers them with 2.0 GHz/V (VBP alone) and 6.4 GHz/V (VBN alone).

Fix: not made yet. Replica devices of four times the width and length at the
same current keep R and the replica's gm and cut their flicker power about
sixteen times, but a longer load no longer copies the ring's 0.26 um loads,
which moved VBP off VCTRL before (the narrow-replica note). Longer loads in
the stage and both replicas together keep the match at the cost of ring
speed and VBP load. A wider loop would suppress both sources as well, but the
bandwidth at N = 20 is 3.6 MHz against a 5 MHz row.
