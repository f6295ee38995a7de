# Settling run ended before the loop had settled

The settling run and the whole transistor lock ran 2.6 us after HOLD fell.
In the clean-clone run before this change the settling run at slow was still
1021 ps off at its end and the tt run 83 ps, and the whole transistor locks
were 557 ps off at tt and 201 ps at slow. The lock rows passed only because
they are read from the transistor run that starts in lock.

Cause: the pull-in from the preset is longer than planned. The preset band's
mid-window frequency lies 8 % above 1.0 GHz at tt and 19 % below it at slow,
so the loop first slips cycles, and then its phase error falls almost
linearly while the integrating pump moves VCTRL and the proportional path
holds the frequency. In a settling run by hand at slow the error peaked at
9 ns within 0.1 us of HOLD's fall and then fell from 6.7 ns at 0.2 us to
40 ps at 4.4 us.

Fix: both runs last 5 us after HOLD falls. XSPICE drops ngspice's trtol to 1
for the whole deck, and the settling run now sets it back to the default of
7, which takes a quarter fewer steps and moved no FB edge by more than 21 ps
during the slips at tt. With 5 us the whole transistor locks came within
100 ps of the reference by 3.5 us at tt, 3.1 us at slow and 1.7 us at fast
from the start of the run.
