# Model: tuning table read high at the slow end of band 3

A tuning run starts the ring from its operating point and reads it over the
second half of 16 periods of the guess. Near the top of VCTRL the bias
generator settles slowly, and band 3 runs so many periods in that time that
the run ends before the ring has settled. Band 3 at 0.75 V (tt) reads
171.46 MHz in the fit, while a 200 ns run of the same deck still falls through
171.16 MHz at 80 ns and 170.93 MHz at 196 ns, so that point of the table lies
about 0.3 % high. Runs of 8 periods read it 0.7 % high. The slower bands settle
within 8 of their own periods at every point (band 0 at tt and slow within
0.01 % of the fit).

Fix: not made yet. The table is read as before, because a longer run at the
slow end costs more CPU, and the point lies 50 mV above the window, where it
shapes mostly the end of the fit.
