# Flow: detailed routing stalls at one violation in a sparse floorplan

A run of the flow by hand with CORE_UTILIZATION at 35 and PLACE_DENSITY at
0.40, meant to give the router more room, cut the violations after the first
pass from 1,101 to 844 and reached a single violation in the fourth pass. It
then stayed at one violation, and every second pass spent another 35 s of
CPU on it, so it would have run on to the 64th pass. The run was stopped.
A run at the original utilization and PLACE_DENSITY 0.46 converged, but
with only 13 % less CPU in detailed routing.

Cause: the violations of the first pass are Metal2 spacing and shorts beside
the Via1 landings on the cells' Metal1 pins. Spreading the cells removes few
of them, because global routing still runs most vertical wires on Metal2
over the pins. One conflict that the router cannot mend by itself then
holds the whole run.

Fix: the floorplan is unchanged. Global routing holds back 95 % of Metal2
(flow/fastroute.tcl), which moves the long vertical runs to Metal4, and
placement targets a density of 0.50. In the flow bench's run by `signoff sim`
the first pass then left 579 violations, the next three 65, 22 and 0, and
detailed routing took 194 s of CPU against 505 s before.
