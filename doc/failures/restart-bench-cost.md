# Restart bench too slow for eight phases at every N

The restart case of the divider bench was first planned as eight phases of
the fall of DRST at every N, at both clocks: 176 restarts in one run, each
with DRST held 20 ns. The divider with its sequencer costs 5 to 6 ms a time
point, and a restart takes 25 to 45 points a CLK period. Runs by hand at tt
took 2 to 2.5 CPU-seconds a restart at the clamped top and about 4 at
500 MHz, so the plan came to about 10 CPU-minutes a corner. With a running
clock, each 20 ns hold would also cost 48 periods at the top.

Larger time steps were no way out. With the clock from a parked sine in a B
source, or from a triangle, and steps up to 250 ps at 500 MHz, FB came a
whole period early or late in some restarts against a run at 80 ps steps,
and the parked sine stopped twice on a time step too small.

Fix: both clocks restart in one run. The clock is a trapezoid written as
points, whose corners set the time steps, and it rests low for most of each
hold. Each clock restarts twice at every N, at 22 phases spread evenly over
one period, 44 restarts in all. The restart run took 2.6 to 2.9
CPU-minutes a corner by hand, and the whole divider bench takes 3.9 to 4.3
CPU-minutes against 1.0 before.
