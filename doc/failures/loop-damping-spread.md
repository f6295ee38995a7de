# Loop damping spread over corners and bands

The loop plan asks for a crossover of 3.0 MHz ± 10 % and a damping of 1.1
to 1.35 at every corner and at every N and band that the search picks. With
the first extraction of the drawn oscillator, before its fixed band
capacitor was re-centred and its replicas grew for noise, the model bench
gave a crossover
of 2.36 to 3.55 MHz and a damping of 0.95 to 1.78 at N = 10 and 20, with two
proportional pumps, a third in bands 0 and 1, x = 0.033, C1 = 128 pF and
Cp = 1.6 pF. At the fast corner N = 20 now locks in band 2, whose damping of
0.95 gave 1.42 dB of peaking.

Three settings were run on the model bench at every corner. Each had four
proportional pumps, a fifth in bands 0 and 1, and C1 = 64 pF (C1/Cp = 40).

| Attempt | Pump outputs | XMI (um) | Fitted x |
|---|---|---|---|
| 1 | full size | 2.45 | 0.016 to 0.017 |
| 2 | full size | 2.7 | 0.018 to 0.019 |
| 3 | half size, at the reference's current density | 4.8 | 0.018 to 0.019 |

Attempt 1 fell about 11 % short in crossover, because the narrow XMI copies
less than its width suggests. Attempt 2 placed the loop as planned, but the
pfdcp bench then read a static phase error of 59.4 ps at fast in the worst
of its 10 samples (29.7 ps before) and a nominal pump mismatch of 2.88 % at
tt and 2.43 % at fast (1.95 and 1.66 % before), so it was dropped. With the
same narrow XMI and the former pump count, the fast corner read 64.0 ps, so
the lower current density in the pump mirrors caused it, not the added
outputs. Attempt 3 keeps that density and reads 41.5, 39.7 and 35.8 ps and
1.74, 2.24 and 1.49 % at tt, slow and fast.

The figures below are from the model bench at N = 10 and 20, before the
change and with attempt 3.

| Corner | N | Band | Crossover before (MHz) | Damping before | Crossover, attempt 3 (MHz) | Damping, attempt 3 | Peaking, attempt 3 (dB) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 1 | 3.55 | 1.78 | 3.31 | 1.56 | 0.64 |
| tt | 20 | 3 | 2.82 | 1.44 | 3.13 | 1.51 | 0.67 |
| slow | 10 | 2 | 2.60 | 1.64 | 2.87 | 1.73 | 0.56 |
| slow | 20 | 3 | 2.87 | 1.62 | 3.16 | 1.71 | 0.52 |
| fast | 10 | 0 | 2.86 | 1.24 | 2.69 | 1.09 | 1.17 |
| fast | 20 | 2 | 2.36 | 0.95 | 2.61 | 1.00 | 1.31 |

Over every N from 10 to 20, in linear loops of the same model run by hand
from each bench's fit, the crossover spans 2.61 to 3.44 MHz (2.36 to
3.68 MHz before) and the damping 1.00 to 2.01 (0.95 to 1.91 before). The
largest damping is band 3 at N = 12 at slow. Band 1 at N = 11 at tt, which
no row reads, had a bandwidth of 5.03 MHz before and has 4.69 MHz now.

Cause: the damping is (m R Kp / 2) sqrt(I_CP C1 / (N Kv)) with m pumps on VBP
and Kp the ring's gain to VBP alone. Band 3 at N = 12 at slow and band 2 at
N = 20 at fast both take the pump count of bands 2 and 3, yet their damping
differs 2.0 times. The ring's share Kp/Kv is 0.38 against 0.31 (1.25
times), R is 7.8 kohm against 3.6 kohm (2.2 times), and sqrt(I_CP Kv C1 / N)
gives back 0.75 times. Band 2 alone spans 1.7 times over the corners. C1 and
x move every case together, and a count gated on B1 moves bands 0 and 1
against bands 2 and 3, so none of the levers narrows a spread within one
band group. The least damped case must stay near 1.0 to keep its peaking
under 1.5 dB, which leaves the others at up to 1.7 at N = 10 and 20.

The same spread sets the slow tail of the settling run. The loop zero lies
near the crossover divided by 4ζ², and at N = 20 the damping at tt is 1.51
times that at fast, so the tail at tt cannot shorten while fast keeps its
peaking. The loop bench's settling run read a tail of 482, 736 and 246 ns at
tt, slow and fast before, and 503, 783 and 260 ns with attempt 3.

Best setting: attempt 3. It brings every crossover at N = 10 and 20 within
13 % of 3.0 MHz, the damping of bands 0 and 1 to 1.09 to 1.56, and the
peaking at fast to 1.31 dB. Both crossover and damping scale with R, and
the rows hold for R from 8 % below to 7 % above its present value (3 % below
to 1.5 % above before). A change of R by a factor k is taken back by scaling
both x and C1 by 1/k. Holding the plan at every corner needs a ring whose
gain to VBP tracks its gain to VCTRL across corners, or a filter resistor
that does not follow the bias current as steeply.

Attempt 3 was measured on those earlier blocks and was not taken. On the
re-centred oscillator with the larger replicas, N = 20 locks in band 1 at
fast again, and the clean-clone CI run of the unchanged loop (C1 = 128 pF,
x = 0.033, two proportional pumps and a third in bands 0 and 1) gave a
damping of 1.32 to 1.76 and a crossover of 2.32 to 3.50 MHz at N = 10 and 20,
with peaking of 0.83 dB at most, and a damping of 1.21 to 1.93 over every N. Attempt 3 would lower the least damped case
towards 1.0 again and raise the worst static phase error towards 42 ps, for
a spread no narrower, so the loop stays as it is.

