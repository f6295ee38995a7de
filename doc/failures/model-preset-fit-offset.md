# Model's preset held 26 mV above the ladder's tap

With the first tapped ladder in place, the model's fit put the preset's held
voltage at 0.4607 VDD (0.553 V at tt), while the ladder's code 32 lies at
0.527 V. The band search of the model then counted every band at 0.553 V,
and hop_band_change read 2.745 us at tt against 4.985 us in the release run.

Cause: the fit took a straight line through the preset's current from 0.30 V
to 0.75 V and read the held voltage where that line crosses zero. The old
dividers gave 283 to 337 ohm over that span, but the ladder's switches gave
157 ohm at 0.30 V and 935 ohm at 0.75 V, so the line crossed zero well above
the point where the current does.

Fix: the held voltage is now read where the current itself crosses zero, by
interpolation, and the resistance comes from a fit through that point over
the control window. On the release runs' data of the old preset the new fit
moves the held voltage by 0.014 % of VDD at tt and by 0.35 and 0.52 % at
slow and fast. With the ladder as built, the fit at tt gives 0.4394 VDD
(0.527 V) and 213 ohm, and hop_band_change reads 4.805 us.
