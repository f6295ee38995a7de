# Static phase error spread under mismatch

The first cut met 60 ps without mismatch, but 4 of 10 tt samples read up to
126 ps at VCTRL = VDD - 0.50 V. Much of that was the bench's step error
(see the note on the maximum time step). With the bench corrected, the lock
span moved to 0.40 V to VDD - 0.55 V and x raised to 0.047, the slow corner
still read up to 88 ps, with 3 of 10 samples over 60 ps. Each sample erred
by nearly the same time at every point of the span, so the error was mostly
a timing skew and not a charge.

Cause: with mismatch switched off block by block in the worst slow sample,
the error at VCTRL = 0.525 V fell from 81 ps to 23 ps without mismatch in
the detector and to 58 ps without mismatch in the pump mirrors. Random skew
between the REF and FB halves of the minimum-size detector, and between its
UP and UPB drivers, was the largest part. The bias generator and the preset
added less than 1 ps at tt.

Fix: every detector device except the last driver stage is three times as
wide, and the NMOS mirror of the pump has 80 um2 of gate (from 32). The
worst of 10 samples is now 30.0 ps at tt, 36.8 ps at slow and 22.9 ps at
fast. With x = 0.035 and 0.06 the worst samples (tt 8, slow 5 and 8) stay
within 38 ps.

Tried and dropped: a PMOS mirror at L = 2 um, whose DC sweep no longer
converged at a mismatch sample, and a 120 um NMOS cascode with 4 um
switches, which gave the cascode its headroom at slow but raised slow
sample 8 from 37 ps to 52 ps through the larger switched node.
