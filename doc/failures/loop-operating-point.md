# No operating point for the whole loop

The first locking run stopped before its transient began: gmin stepping,
source stepping and the transient operating point all failed for the top level
with PRESET and HOLD high. The same deck without the preset converged, with
VCTRL resting at 0.94 V, and the oscillator with the preset alone converged at
VCTRL = 0.58 V. The failure was found only with the buffer, divider and PFD
attached as well, which points at ngspice's search among the many states of the
divider and PFD latches rather than at a missing DC path.

Fix: the loop bench's decks start from given node voltages (`uic`) with VDD up,
the ring's outputs apart and the preset driving VCTRL, which settles within
0.1 us. The first 150 ns of each run are the preset's, so the starting guess
leaves no trace in the measured cycles.
