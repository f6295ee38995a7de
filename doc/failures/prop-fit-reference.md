# Gain-to-VBP runs drifted after 60 ns

The first fit of the ring's gain to VBP took VBP from a bias generator of its
own through a buffer and an offset. At the fast corner the two rings ran
steady at 589 and 607 MHz for 55 ns, then jumped to 700 to 800 MHz and
wandered, while a free ring at the same VCTRL held 502 MHz for 110 ns. The
lone bias generator, with no ring load on its outputs, oscillated. The
shorter runs of the fit ended before the jump, but the gains read from them
were up to 20 % off in the slower bands.

Fix: each ring's VBP is held by a plain source at the DC value of the fit's
DC sweep, 10 mV either side. A 60 ns run of band 3 at tt settles within 1 %
of the fit's 16-period value.
