# Proportional path overstated by the fitted oscillator

The first loop bench at every corner gave model_error_pct of 36.7 to 39.7 %.
After the 1 ns reference step the transistor loop answered more slowly and
overshot 20 to 40 %, against 12 % in the model. The fitted oscillator read its
frequency from VBP through the DC tuning curve, where VBN and VBP both follow
VCTRL. The proportional pump moves VBP alone, and the ring answers a step on
VBP with VBN held with only part of its DC gain: 0.46 at mid-window in band 3
and 0.37 in band 0 at tt, in ring runs with VBP forced 10 mV either side. The
symmetric load changes the swing at a fixed tail current, while a move of
VCTRL also changes the current. With the gain corrected, the loop of that
landing had a damping of 0.47 to 0.60 and 2.9 to 4.0 dB of peaking at tt.

Fix: the fit now measures the ring's gain to VBP with VBN held at three points
across the window in every band, and the oscillator model takes VCTRL and VBP,
with that gain as a share of the DC gain. The share is 0.25 to 0.55 and
smallest at the fast corner. The proportional path takes two pumps where it
had one, a third in bands 0 and 1, and a VBP replica of an 18th of a stage
for a sixteenth (R 1.17 times). C1 went from 80 to 128 pF and Cp from 2.0 to
1.6 pF. Bands 0 and 1 carry the most load, and the fast corner locks 1.0 GHz
in band 1, so without the third pump their damping stayed near 0.7 while band
3 at slow sat at 1.7, a spread that no single resistor and C1 could place
inside both the 1.5 dB peaking and the 5 MHz bandwidth rows.
