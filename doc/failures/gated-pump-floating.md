# Third pump switched off by its bias stalled the settling run

The third proportional pump was first turned off in bands 2 and 3 by pulling
its NBIAS input to VSS through a switch. The settling run at tt then stopped
at 1.45 us with a time step too small. With no current in the pump, its
reference, cascode bias and DUMP followers left several nodes with no DC
path, and the switches kept charging them every reference cycle.

Fix: the third pump stays biased, and kit NAND gates hold its UP and DN low
while B1 is high, so its current rests on DUMP. Its pulses come one gate
delay after the other pumps', which moves no net charge in lock.
