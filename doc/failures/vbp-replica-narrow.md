# Narrow VBP replica lifted VBP above VCTRL

Cutting the VBP replica from a sixteenth to a 37th of a stage (tail 3.5 um,
input 0.87 um, diode 1.09 um) to raise the filter resistor 2.3 times gave
2.5 times instead, and VBP sat 38 to 45 mV above VCTRL across the window at
the fast corner (DC sweep of the model fit), against 4 mV below it before.
The narrow devices no longer copy the half-buffer replica's current density.
At the top of the window the ring then ran with its loads nearly off, and its
gain to VBP came out positive.

Fix: the replica is an 18th of a stage (7, 1.74 and 2.17 um), which leaves VBP
within 3 mV of VCTRL, and the rest of the proportional gain comes from more
proportional pumps.
