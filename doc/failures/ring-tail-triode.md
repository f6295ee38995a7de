# Ring tail in triode at the slow corner

The static supply sensitivity reached 0.39 %/% at the slow corner with the
supply 5 % low (1.14 V less 5 %, 125 C). The delay stage's tail had entered
triode, so its current followed the supply.

Fix: the tail was widened to 128 um by 0.5 um and the input pair set to 32 um
by 0.2 um, whose threshold is lower than at minimum length. The tail stays
saturated and the static figure is 0.03 to 0.05 %/%.
