# Settling run stalled on a time step

Once its probe kept the pumps, the settling run at tt started from a new
phase and stopped 0.15 us after HOLD fell with "time step too small". The
same deck failed at the same time on a second run, so it is no chance
event of the machine.

Cause: the run mixes the transistor detector and pumps with the logic's
event-driven bridges and the fitted oscillator, whose FB edge bounds the
step. Plain trapezoidal integration rings on such an edge, and at this
phase a detector event fell where the ringing would not converge.

Fix: the settling run sets `xmu` to 0.45, a little damping of the
trapezoidal rule. In runs by hand of the stalled deck to 1.2 us it ran past
the point, with about a fifth fewer iterations a microsecond than plain
trapezoidal steps. Gear steps also ran past it, at a quarter more CPU time.
