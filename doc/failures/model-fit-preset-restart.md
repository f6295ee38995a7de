# Model fit: preset and divider restart runs

Three parts of the first fit of the ladder preset and the divider restart
failed at the slow corner or at tt (model fit runs by hand and the model bench
at tt, schematic blocks).

The preset's resistance was first fitted as one conductance against the mean
of VCTRL and the tap, over codes 0, 32 and 63. It missed by up to 61 %,
because at the same mean the path from tap 63 down to 0.38 V has 190 ohm and
the path from tap 0 up to 0.62 V has 340 ohm. The resistance follows VCTRL
far more than the tap. It is now fitted against VCTRL at codes 0 and 63, taken
between them in proportion to the code, within 0.3 % of the runs at slow.

A sweep of the code over all 64 taps, as the preset bench runs it, took 11 s
of CPU at slow, about 6 s of it for the sweep. The taps now come from the
ladder nodes of the code 0 preset in the fit's DC sweep, read where its
current crosses zero so that no current loads the ladder. Codes 0 and 63 are
checked through the selector and the pass gates, where each holds VCTRL at its
own tap. The taps rise by 3.763 mV a code at slow, and a cubic in the code
holds them within 1 nV.

The restart run with seven falls of DRST at 80 steps a period took 57 s of
CPU at slow. It now restarts four times at 25 steps a period, as the divider
bench steps, in about 12 s, and the CLK-to-FB delay at slow moved from
0.850 ns to 0.888 ns with the coarser step. At tt the run then stopped with a
time step too small on a program input under the trapezoidal rule. A little
damping (xmu = 0.45) runs it through at every corner, and the model bench's
fits give a delay of 0.624, 0.881 and 0.450 ns and a setup of 0.045, 0.123
and 0.044 ns at tt, slow and fast.
