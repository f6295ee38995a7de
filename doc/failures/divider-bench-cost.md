# Divider bench too slow for a fault rerun

The first divider bench ran eleven dividers with eleven clock gates, one for
each N from 10 to 20, at 50 steps a cycle, and took 11 CPU-minutes a corner.
A planted fault reruns it at every corner, which would have cost more than
the oscillator bench that it was to replace as the fault's rerun.

Fix: one divider, without the gate (the oscillator bench counts TCLK at
N = 10), steps through N = 10 to 20 in one run at 25 steps a cycle, and each
N is counted over two whole FB periods after the period in which the change
lands and the one after it. The range bit reaches the divider one count
after the program bits when EXT falls, so the first whole period after a
change can hold eight counts. The bench takes 2.3 to 2.4 CPU-minutes.

The run was later allowed 12.5 steps a cycle. Every count and the margin
came out the same at tt, slow and fast, and the bench took 80 s of CPU at
tt against 138 s (`signoff sim`, one corner at a time).
