# Bias servo too slow for a 10 MHz supply sine

With a 10 MHz sine on the supply the sensitivity was 0.19 %/% against 0.04
static. The servo amplifier, built of 8 um devices, could not move the
2.5 pF on VBN fast enough.

Fix: the amplifier was made four times wider, which gives 0.10 to 0.11 %/%.
Eight times gave 0.076 but breaks the 1.4 mW budget of the bias generator.
The rest of the gap comes from capacitance to ground on VBP: 60 fF more took
the bare ring from 0.083 to 0.119 %/%. The 0.06 %/% budget is not met; the
0.15 %/% row is.
