# Detector latches settled with a pump on

One nominal point at the slow corner drifted by 2275 uV in its first cycle,
about fifty times the pump charge of a 40 ps offset.

Cause: the detector's latches have no defined state in the operating point,
and there the solver settled with DN asserted. The pump then ran from the
start of the transient and pulled DUMP away from VCTRL.

Fix: the bench holds HOLD high until 2 ns, so the detector starts in reset,
both pumps steer to DUMP and the followers set DUMP equal to VCTRL before
the first edge.
