# Static phase error read from the maximum time step

The first PFD-and-pump bench reported 126 ps of static phase error for one
tt mismatch sample at VCTRL = 0.70 V. The same sample read 33 ps when the
transient was run with a 5 ps maximum step, and a 20 ps step gave the
opposite sign of drift to a 50 ps step.

Cause: the step control did not shorten the steps around the pump pulses
(a tighter trtol changed nothing), so each pulse was resolved only to the
50 ps maximum step. At a few uA of pump current the resulting charge error
of about 0.3 fC a cycle looked like 100 ps of phase.

Fix: two sources in the bench put a time point every 20 ps from just before
each rising edge until both pumps are off, and the steps between edges may
grow to 500 ps. The result lies within 0.5 ps of a run at a 5 ps maximum
step. FB leads REF by 40 ps in the first cycle and lags it by 40 ps in the
second, so one 42 ns transient gives both offsets, and a run of five points
takes 30 to 45 s of one core.

The fine points first ended 0.8 ns after each edge. At slow the pump
switches still move until about 1 ns after it, so the tail of each pulse
fell back to the 500 ps steps. The points now run to 1.2 ns after each edge.
With the bench's other changes of the same landing, the slow figures in the
clean-clone run moved from 38.9 to 38.9 ps for the worst sample and from 7.8
to 7.2 ps for the nominal one; the extension was not measured on its own.
