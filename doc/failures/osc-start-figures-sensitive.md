# Start figures of the oscillator bench move with small changes

While the oscillator bench was made cheaper, two of its start figures moved
with changes that should not matter. The 1 us ramp case (start_ramp_ns)
depends on VDROP as the supply section leaves it, through the open control
switch: a shift of VCTRL's starting point by 2 uV turned 40 ns into 30 ns at
tt. The forced-off release (start_release_ns) gave 90 ns at tt with a 25 ps
step against 95 ns with the bench's 50 ps, and 55 ns against 60 ns at fast
with a 100 ps step. Both figures are read where the ring first comes within
10 % of its settled frequency, and both sit near that threshold, so a few
picoseconds of the ring's first cycles move them by one 5 ns sample.

Cause: the start is a threshold crossing of a growing oscillation, which is
sensitive to its initial state and step, and the bench's sections share
one deck, so the ramp case inherits VDROP from the section before it.

Not fixed. The bench keeps VDROP as before, with a comment that says why,
and its 50 ps step. The spread is 10 ns on figures of 60 to 140 ns against
the 1000 ns of oscillator_start, so no verdict depends on it. A cleaner
bench would set every source of the ramp case itself and read the start
from the envelope of the oscillation rather than from one cycle.
