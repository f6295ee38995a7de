# Skewed PFD edges and the reset pulse that followed

The N and P halves of the pump saw effective pulse widths that differed by 6
to 20 ps, because the PFD's edges were slow and unequal. Tapered three-stage
drivers and stronger NAND3 pull-ups fixed the skew, but the faster loop then
shrank the reset pulse to 30 to 100 ps, close to a dead zone.

Fix: three inverters in the reset path restore a pulse of 220 ps at tt (150 ps
fast, 320 ps slow). UPB passes a transmission gate so that UP and UPB cross
within about 10 ps.
