# NMOS cascode out of saturation at the bottom of the window

With x raised from 0.035 to 0.047 the sinking half carries up to 115 uA at
VCTRL = 0.35 V (fast corner). There its cascode had 0.09 V across it against
a saturation voltage of 0.18 to 0.23 V at every corner, and the up and down
currents differed by 4 % without mismatch.

Cause: the bias stack set XN at 0.21 V, well above what the 32 um mirror
needed, and the 32u/2u cascode needed more than the rest of the 0.30 V left
below OUT.

Fix: mirror and cascode are 80u/1u, the bias stack is 10 um wide, so XN
sits at 0.08 to 0.17 V, and the switches are 3 um wide. At 0.35 V both
devices are saturated at tt and fast. At slow the cascode has 0.146 V
against 0.159 V, which is the least that the 0.32 V below OUT allows with
these sizes. From 0.40 V up both are saturated at every corner.
