# Buffer stops at the ring's fastest

At the fast corner, with band 3 and VCTRL at 0 V, the ring of the first cut
ran at 4.35 GHz. The buffer's inner nodes still switched, but its output
stayed high, so the divider saw no clock and the oscillator bench gave
divider_ok = 0. At tt (2969 MHz) and slow (2017 MHz) the divider counted
right.

Tried first: a resistor-divider floor on the bias and degeneration of one
input of the servo amplifier, to hold the ring near its 0.35 V frequency at
fast (about 2.9 GHz) while slow still reaches 1.15 GHz. Neither held.

Fix: a clamp on VBN in the bias generator, which tracks the replica and
engages below the window's bottom (about 0.30 V at tt and slow, 0.33 V at
fast), limits the ring current. The buffer got a mirror tail and the divider
an input buffer of its own. With the clock gate on CLK, buffer, divider and
gate now count right at 11 to 12 % above the clamped top at every corner
(3510 MHz clamped at fast, counted at 3910 MHz). The clamp's own failures are
in the note on the clamp on VBN.
