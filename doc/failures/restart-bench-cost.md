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

## Restart bench

The restart left the divider bench for a bench of its own, which must run
within 4 CPU-minutes a corner and now measures from REF's edge at four
clocks and counts at the top. A divider CLK cycle costs about 120 Newton
iterations, and an iteration about 1.6 ms of CPU with the bounded count in
the divider, so a restart at N costs about N + 3 cycles of clock and one or
two reference cycles of rest. Eleven restarts at each of four clocks and
eleven at the top with a second count came to 294 CPU-seconds at tt in the
bench's first version.

| Change | Effect |
|---|---|
| One transient for every clock, from one operating point | about 2,000 iterations of gmin stepping saved for each clock |
| CLK starts a phase before REF's edge, not a period and a phase | one cycle a restart |
| Source edges of 250 ps on CLK, or a quarter period, against 50 ps | 11 to 17 % fewer iterations at 500 MHz and 1050 MHz (four restarts) |
| One kit inverter on each of REF, DRST and CLK | three fewer inverters |
| reltol 2e-3 and trtol 15, dropped | 20 % fewer iterations, but every restart moved about 25 ps late and one took its fall a period later (slow, 1050 MHz, 22 restarts) |

A triangle clock, whose only corners are its peaks, let the step grow to
1 ns across a ramp, and at 500 MHz the solution went to nan at tt and fast.
A sine gated at its troughs by a behavioural source saved only 6 % at 1 GHz
against the triangle. The bench keeps the trapezoid. Eight phases at every
N would take eight times as many restarts, so each clock restarts once at
every N, at eleven phases spread over one period.

Not met. The bench as built took 276.6, 259.5 and 250.3 CPU-seconds at tt,
slow and fast (`/usr/bin/time` on `signoff sim`, one run at a time), and
the same work took 235.6 s at tt and 234.9 s at slow an hour earlier. The
host's speed moved by that much, since a fixed divider run took 7.5 s at
the start and 9.3 s later.

A later try drove CLK from one behavioural source, a sine sharpened by tanh
to the trapezoid's slope at its crossings, with its clock, first crossing
and gate held on three point lists that change only while the clock rests.
The restart run at tt (by hand) then took 26,237 time points against 37,096
in the clean-clone run, but every deviation moved, by up to 0.15 periods at
500 MHz and 0.1 at the clamped top (restart_top_min 0.599 against 0.499).
The deviations follow the shape of the clock edge, so the bench keeps the
trapezoid.
