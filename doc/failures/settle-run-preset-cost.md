# Settling run tripled by the preset ladder

With the 64-tap preset in place of the mid-window switch, the loop bench's
settling run at tt (fitted oscillator and divider, transistor PFD, pumps,
filter, preset and bias generator, logic through d_cosim) took 12 minutes
instead of 3.8, at the same 56 thousand time points. The run had held about
150 transistors; the ladder's decoder, selector and pass gates added 388, and
each time point evaluates them all though PRESET is the only input that
moves. The whole loop bench went from 13 to 28.6 CPU-minutes at tt, which at
three corners would take CI past its 180 core-minutes.

Fix: the settling run takes the preset as fitted, the Thevenin source at the
code-32 tap that the bench already fits from the transistor preset at DC
(pitvane_preset), as it takes the oscillator. The transistor run and the
whole transistor lock keep the preset as drawn in the schematic, and the
preset bench measures its settling and leakage with every load. The settling
run then took 3.7 minutes at tt.
