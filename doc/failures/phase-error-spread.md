# Static phase error spread under mismatch (open)

The PFD-and-pump bench meets 60 ps at every corner without mismatch (18.7 ps
tt, 25.6 ps slow, 7.3 ps fast), but 4 of the 10 mismatch samples at tt exceed
it, up to 106 ps, and 1 of 2 samples at fast reaches 111 ps. Every failing
sample is at the bench's top point, VDD - 0.50 V, where the pump carries about
6 uA, so a random charge of 0.3 to 0.5 fC a cycle sets the result. At the
middle of the window the samples stay within 41 ps.

Tried: taking mismatch out of the pump, or out of the PFD, removes about half
of the spread each. Switches of 2 um by 1 um narrowed tt to a sigma of 19 ps
but raised slow to 46 ps without mismatch, so the 4 um by 2 um switches stay.

Not fixed. The lock points of 500 MHz and 1.0 GHz at tt sit near 0.52 V. The
bench does not yet find the lock points at each corner, which needs the
oscillator in the bench. The row stays on the pending list.
