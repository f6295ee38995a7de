# Slowest band missed 500 MHz at the fast corner when hot

With the band capacitors set for mid-window frequencies of 527, 632, 832 and
1099 MHz at tt, the band picked for N = 10 at the fast corner (band 0, at
-40 C) needed VCTRL = 0.731 V to reach 500 MHz at 125 C, 29 mV from the
window's top, against the 50 mV that the temperature hold row asks. At
mid-window the fast corner runs 18 % faster at 125 C than at -40 C, and every
N from 10 to 19 falls in band 0 there, so no band choice helps.

Fix: band 0 was made slower by widening the switched capacitors (C0 to
94 fF, C1 to 213 fF a side) and trimming the fixed load to 38 fF, which keeps
band 3 for the slow corner. The mid-window frequencies at tt became 418,
518, 747 and 1101 MHz instead of the plan's 520, 650, 810 and 1010 MHz, and
the hold margin at the fast corner rose to 73 mV. The switches were widened
in proportion to keep their time constant.
