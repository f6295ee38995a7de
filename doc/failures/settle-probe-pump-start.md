# Settling run started 3.3 ns off

The settling run is to start with FB 2 ns ahead of REF. Its probe, a cheaper
run up to HOLD's fall, left out the PFD and pumps and put their gate load on
VBN, and the full run then started 2.2 to 2.4 ns off. With the pumps sharing
one reference the error grew to 3.3 ns at tt.

Cause: the run starts from `uic`, so every node of the pumps starts at 0 V.
Their outputs then pull VBP about 40 mV low for the first 20 ns, and the
fitted oscillator, which answers VBP, gains 1.4 cycles on the probe, which
has no pumps. Starting the detector's outputs at their reset levels alone
changed nothing.

Fix: the probe keeps the pumps, with their inputs tied to the detector's
reset levels, and leaves out only the detector. Over the first 60 ns its
output phase then follows the full run's within 0.01 cycles (60 ns runs by
hand at tt), and the loop bench in CI starts 2.00 ns off at every corner.
