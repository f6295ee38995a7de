# Loop bench cost

The loop bench runs the model fit, the settling run (fitted oscillator,
transistor detector and pumps, logic through d_cosim), two or more trim runs
of the whole transistor loop over 70 ns and the transistor run of about
755 ns. On a loaded machine (four benches at once on eight cores) one run
at fast took 47.5 CPU-minutes with `signoff sim`: 2.7 minutes of fit wall
time, 5.8 minutes of settling run, five trim runs of 2.9 minutes and a
transistor run of 23.3 minutes. One run at tt with the first two changes
below took 30.6 CPU-minutes, of which the transistor run took 17.9 minutes.

The transistor run is paid for by the device models. In 100 ns of it at tt,
loading the matrix took 92 % of the CPU time, at 5.6 Newton iterations a
time point, and the 40 ps step bound about nine time points in ten.

The following changes were tried on the transistor loop's decks.

| Change | Effect |
|---|---|
| Trim read from CLK over whole FB periods, not FB's edges | two trim runs at fast instead of five, since FB's edges wander 10 to 15 ps |
| KLU where it solves, Sparse 1.3 from the first failure on | 7 % less CPU in the transistor run (137.5 s against 147.5 s for 100 ns at tt) |
| Transistor run ends 2 ns after the last REF edge, not 10 ns | 1 % of the run |
| Maximum step 60 ps in the transistor run, dropped | FB came 135 ps late at the first REF edge and the lock read 173 ps against 21 ps; 16,067 time points took 1,017 s of CPU, against 816 s for 20,650 at 40 ps on a less loaded machine |
| Maximum step 400 ps in the settling run, dropped | time step too small at 2.0 us (tt), and 15 % fewer time points before it |

With the kept changes the bench at fast came to about 34 CPU-minutes (fit,
settling run and two trim runs of one bench run, 52 s for the first trim
run's failure on KLU, and the transistor run on Sparse 1.3 by hand in
18.6 minutes), against 47.5 before. At tt and slow the trim took two runs
before and after, and the bench took 30.6 and 25.9 CPU-minutes with the
trim runs still on Sparse 1.3.

The trim runs start from an operating point with VBP set equal to VCTRL,
while the fit has VBP settling 1.8 to 2.7 mV above VCTRL near the lock
point. Over the trim window the ring's mean period grows by 300 to 2000 ppm
from one FB period to the next at every corner, which is the size of the
shift that this offset gives through the fit's gain to VBP. The trim and
the transistor run were left starting as they were.

The figures of the lock window follow where the trim lands within its
0.05 %. With CLK read in the trim, the transistor run at tt started from
0.543787 V instead of 0.543867 V. A run of its first 250 ns by hand from
0.543807 V (about 120 ppm away, REF placed as before) read 21.8 ps of phase
error against 26.4 ps, -60.4 dBc of spur against -63.4 dBc, a ratio of
19.9987 against 19.9992 and 4.3092 mW against 4.3093 mW.
