# Buffer stops at the ring's fastest (open)

At the fast corner, with band 3 and VCTRL at 0 V, the ring runs at 4.35 GHz.
The buffer's inner nodes still switch, but its output stays high, so the
divider sees no clock and the oscillator bench gives divider_ok = 0. At tt
(2969 MHz) and slow (2017 MHz) the divider counts right.

Tried: a resistor-divider floor on the bias and degeneration of one input of
the servo amplifier, to hold the ring near its 0.35 V frequency at fast (about
2.9 GHz) while slow still reaches 1.15 GHz. Neither held.

Open. The fix is either a current limit in the bias generator or a buffer and
first divider cell that work to about 4.5 GHz. The row stays on the pending
list.
