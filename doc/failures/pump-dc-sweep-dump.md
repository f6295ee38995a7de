# DC mismatch sweep with one half dumping for good

The mismatch sweep ran each half of a spare pump with the other half steered
to DUMP. For one tt sample it read 6.4 % at VCTRL = 0.35 V, where the same
pump read 2.0 % once the idle half was switched off, and its operating
points needed gmin and source stepping at the top of the window.

Cause: in DC the idle half dumps its whole current, which the two followers
cannot carry, so DUMP runs towards a rail and the followers and the idle
cascode leave their working region. No pump in use sits in that state.

Fix: the idle half has both of its switches open, so DUMP carries no current
and only the measured half conducts.
