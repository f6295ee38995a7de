# Point lists of the restart bench

The first restart run let DRST fall for the first time at 198 ns instead of
20 ns, with a rise right behind each fall. In the next run the restarts at
500 MHz came one period late from the fifth phase of each N on.

Cause: ngspice's `vector(n)` holds 0 to n - 1, not zeros, so every point of
the DRST list that the control block left unset kept its index as a time or
a level. Each change of the program bits was written as two points at the
new level, so the source ramped each bit from one change to the next.

Fix: the lists start as `0 * vector(n)`, and each change of a program bit
holds the old level up to its time before it steps.
