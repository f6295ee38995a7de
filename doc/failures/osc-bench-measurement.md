# Faults of the oscillator bench

Three faults of the bench itself were found before its figures could be
trusted.

- ngspice found no operating point once the divider was in the deck, since
  gmin and source stepping both fail on the TSPC cells at full supply. The
  divider now has its own supply, ramped from 0 V.
- The slow corner read a false 1.0 %/%: an edge count was off by one when a
  crossing fell within one time step of the window start. Edges are now
  counted between the measured first and last crossing.
- Band 0 at slow read about 10 % high, because the ring took over 15 ns to
  start from numerical noise. A 20 fC differential kick at 1 ns starts it; the
  start cases run without the kick.
