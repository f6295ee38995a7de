# Ring rests at its balance point

The first band deck of the loop bench ramped VDD from 0 V with VCTRL held at
mid-window. VBP and VBN came up, but OUTP and OUTN stayed equal to each other
for the whole 120 ns and the buffer output never toggled, so the band search
measured no frequency.

Cause: the three-stage ring is exactly symmetric, and a noiseless transient
from a symmetric state keeps it at its unstable balance point. Silicon leaves
that point on device noise within a few cycles.

Fix: every deck that runs the ring now starts with OUTP and OUTN set 0.3 V
apart by `.ic`. The start case of the oscillator bench keeps its own kick, so
that it still tests the bias and not the simulator.
