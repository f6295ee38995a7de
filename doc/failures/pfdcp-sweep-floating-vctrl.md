# VCTRL floating in the pump mismatch sweep

Each pfdcp run began its DC mismatch sweep by failing gmin stepping twice and
source stepping once before ngspice's transient fallback found an operating
point. That cost about 25 s of a 77 s run, 14 CPU-minutes over the 33 runs
of a CI pass, and signoff noted the fallback.

Cause: in a DC sweep C1 is open, and VCTRL of the loop under test has no DC
path but the pump outputs, the preset's off switch and a gate, so the
solver had nothing to hold it. The transient runs were not affected, because
their initial condition holds VCTRL.

Fix: RDC ties VCTRL to the run's start voltage through 1 kohm for the sweeps
only, and `reset` returns it to 1e15 ohm (under 1 fA) for the transient runs.
The sweeps now converge by dynamic gmin stepping in 4.6 s, and mismatch and
phase error are the same to five digits (the first tt sample, run by hand
before and after).
