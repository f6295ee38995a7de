# Preset tap sweep slow and coarse

The first preset bench swept the code over all 64 taps in one DC sweep with
the filter, the bias generator, the idle pumps and the ring's gate loads on
VCTRL and VBP. Every point of the sweep fell back to dynamic gmin stepping,
and the sweep alone took 77 s of CPU at tt. Its taps also read steps of
3.57 to 4.36 mV, where the ladder's units give 3.96 mV.

Cause: the operating point of the loads did not converge from one code's
solution to the next, although the open pass gates keep the code from
reaching them. The uneven steps came from the default tolerance (reltol of
1e-3), which lets each tap's solution lie up to about 0.5 mV off.

Fix: the tap sweep leaves the loads out, since they hold no DC current while
PRESET is low, and runs at reltol 1e-6. The loads return for the leakage and
hop runs. Every step now reads 3.969 mV at tt, and the whole bench takes
about 40 s of CPU a corner.
