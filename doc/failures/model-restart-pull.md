# Model: divider restart held at the pull's unstable point

The fitted oscillator holds its divided phase during DRST by pulling it
towards the start of a count, a sine of the phase error at 1e11 /s. In a test
deck at 801 MHz, N = 16, with DRST held for 10 ns eight times, two of the
eight restarts gave their first FB edge 6.2 and 6.1 ns early.

Cause: the divided phase entered the hold half a cycle from its target, where
the sine pull has an unstable balance. The time steps were up to 750 ps, and
the implicit integration of so fast an unstable mode with such steps holds it
at the balance instead of letting it run off, so the phase stayed near 0.5
for the whole hold.

Fix: the pull is 5e10 /s and the step is bounded to 10 ps while DRST is high,
so the mode is resolved and leaves the balance within about 0.2 ns. All eight
restarts then gave their first FB edge within 1 ps of the fitted timing, at
801 MHz and N = 16 and at 1.26 GHz and N = 10.
