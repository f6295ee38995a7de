# Loop bandwidth over 5 MHz with slow devices at -40 C

With slow devices at -40 C (ss, 1.14 V, slow passives) the model bench
(`signoff sim signoff/pitvane.toml model --corner slow --at temp=-40`, run by
hand on the design of commit c717d74, fitted to the extracted oscillator)
gave a closed-loop bandwidth of 5.65 MHz at N = 10, 5.67 MHz at N = 12 and
5.05 MHz at N = 20, against 5 MHz, with peaking of 0.25 and 0.41 dB. Every N
locks in band 3 there, where two proportional pumps ran.

Cause: the ring's gain to VBP alone is a larger share of its gain to VCTRL
in band 3 than in the other bands, and larger still when cold: 0.39 to 0.41
at tt and at slow hot, 0.48 at tt at -40 C and 0.51 to 0.57 with slow
devices at -40 C, against 0.27 to 0.39 in bands 0 to 2 (fits of the same
runs). The proportional path, m R Kp I_CP / N, grows with it, the damping
reaches 1.9 to 2.7 and the crossover 3.66 MHz at N = 10. The pole of R and
Cp with the ring's gate load on VBP lies only 2.7 times above that
crossover, so the phase margin is 66 degrees and the -3 dB point lies 1.5
times above the crossover. The run of attempt 1 below at tt at -40 C,
whose bands 0 and 1 were as before, gave 5.70 MHz at N = 10 in band 1 with
three proportional pumps, which no row judges.

Runs on the way, each the model bench by hand at every corner named:

- Cp alone, in the linear loop of the model only: 0.4 times Cp still gave
  5.17 MHz at N = 10 with slow devices at -40 C, because the ring's gate load
  on VBP keeps the pole near the crossover. Not taken.
- Attempt 1, the proportional path in band 3 cut from four halves of the
  integrating current to three by a second output of one half that a NAND of
  B0 and B1 turns off, bands 0 and 1 keeping six halves: 4.19 and 3.76 MHz
  with slow devices at -40 C, but still 5.70 MHz at tt at -40 C in band 1.
- Attempt 2, attempt 1 with five halves in bands 0 and 1 (the third output
  cut to one half): 4.19 and 3.76 MHz with slow devices at -40 C, 4.70 and
  3.37 MHz at tt at -40 C, 3.89 and 2.96 at tt, 3.35 and 2.92 at slow,
  3.48 and 3.88 at fast; peaking at most 1.11 dB (fast, N = 20). Taken.

What it costs: the crossover at tt at N = 20 falls from 2.81 to 2.19 MHz, so
the bias generator's and the replica resistor's noise is less suppressed, and
the random-jitter estimate at tt rises from 9.6 to 11.3 ps against 12, which
misses the stretch row of 10 ps. Slow devices at -40 C and tt at 27 C both
lock N = 20 in band 3, so no band gate holds both figures. The widest
in-band hop at fast takes 1.19 us instead of 0.93 us, against 2 us.

In the clean-clone CI run of commit 15b4312 the loop bench's model agreed
with the transistors on the 1 ns step within 7.9 % at tt, 6.2 % at slow and
11.4 % at fast (23.0 % at fast before, with six halves on VBP in band 1),
so model_agreement left the pending list. Its settling run's tail at tt grew
from 540 to 806 ns, at slow it shrank from 730 to 454 ns.
