# Logic bench: the search's frequencies taken at the wrong voltage

Once the bench's loop preset VCTRL to the tap of the logic's code, the case
boundary_below failed with four checks (band 2 picked at N = 15, where band 1
is nearest, and the table holding band 2 for N = 15 and band 1 for N = 12).
The case scales two bands so that their frequencies lie 0.8 % either side of
the midpoint between them, and the bench judged the pick against frequencies
taken at the window's middle (0.525 V at tt).

Cause: with 64 taps across the lock span, code 32, where the search counts,
sits at 0.527 V, 2 mV above the window's middle. That moves each band's
count by about 1 %, more than the case's margin, so the bench's expected band
no longer matched what the search counted. The logic picked the band that
was nearest at the voltage it counted.

Fix: the loop's mid-window frequency, which the boundary cases scale and the
bench's band checks read, is taken at code 32's tap. The logic bench then
passed every case (26 cases, run logic4 of the hop sequence by hand with
`signoff sim`, behavioural loop).
