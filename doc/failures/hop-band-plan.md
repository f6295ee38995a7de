# In-band hops limited by the band plan

The model's widest in-band hop does not settle to 500 ppm within 3 us at any
corner, against the 2 us of hop_in_band. Three changes to the loop were tried
in the model, on the model bench's hop case with each corner's own fit (runs
by hand; the transistor blocks were not changed).

A bound on the proportional charge, as the note on the ring's unequal answer
to VBP proposed, was tried first. The proportional pumps' inputs were cut
after 1 ns or 2 ns, and the integrating pump was left alone. At tt with 1 ns
the band change from 20 to 10 fell from 4.67 us to 1.19 us, but the hop from
13 to 18 no longer settled at all. VCTRL then slewed past its target and rang
with a period of about 1 us, because a large error no longer has any
damping. With 2 ns the in-band hops took 2.57 and 2.75 us.

The loop was then moved towards the plan's damping, with the pump current
raised and R lowered so that the crossover stays put. The table gives the
slowest in-band hop.

| Pump current, R | tt | slow | fast | Peaking, worst |
|---|---|---|---|---|
| As built | over 3 us | over 3 us | over 3 us | 0.96 dB |
| 1.5 and 0.7 times | 2.45 us | over 3 us | 2.55 us | 1.21 dB |
| 1.56 and 0.64 times | 2.29 us | over 3 us | 2.39 us | 1.34 dB |
| 2 and 0.5 times | 2.33 us | over 3 us | 2.09 us | 1.60 dB |

Dropping one of the two proportional pumps in bands 2 and 3 gave 1.97 and
1.75 us at tt, but it halves R' and with it the damping there, which puts it
well below the plan.

Cause: the corner spread, not the loop alone. The bands' mid-window
frequencies move to 0.74 of tt at slow and 1.6 of tt at fast, so each corner
uses two or three of the four bands, and one band holds N = 13 to 18 at tt,
13 to 20 at slow and 10 to 16 at fast. These hops move VCTRL by 62, 87 and
92 mV. The integrating pump slews that in C1 dV / I_CP = 0.44, 0.94 and
0.36 us at full duty, and cycle slips about halve the duty. By calculation,
a linear loop at the planned 3 MHz crossover and a damping of 1.2 then needs
about 1.5 us more to come within 500 ppm of a 40 % step.

Fix: none in the loop's own parameters within the peaking row. The hop needs
help from outside the loop, for example a preset of VCTRL to the lock point
that the band table predicts for the new N, or more bands. Both change the
architecture, so hop_in_band stays on the pending list with these attempts.

With the preset ladder, the calibrated code table, the divider restart and
the logic's hop sequence in the model, the widest in-band hop settles to
500 ppm in 1.085 us at tt, 0.625 us at slow and 0.665 us at fast (model bench
by signoff sim at each corner).
