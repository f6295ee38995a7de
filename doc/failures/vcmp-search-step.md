# Comparator trip points from a coarser time step

To cut the comparator bench's cost, its 34 search runs were given a 250 ps
maximum step in place of 100 ps. At tt and slow the trip points moved by
under 1 uV, but the nominal run at fast read a rising trip point of
-0.172 mV against 0.018 mV and a hysteresis of -0.365 mV against 0.073 mV.
A 500 ps step at tt moved the rising trip point by one search step
(0.06 mV) and the decision time from 1.85 to 1.52 ns.

Cause: each search run decides on a few tens of microvolts at the pins, so
the decision follows the integration error of the preamplifier's state at
the probe's CLK edge. At fast that error was larger than the search step,
and the binary search closed on the wrong interval.

Fix: the clocked runs keep the 100 ps step. Only the run from rest, which
wakes the comparator once and then measures idle currents, takes steps of
up to 1 ns, and its figures moved by under 0.3 % at tt, slow and fast.
