# Oscillator bench counting the gate at the FB edge

With the restart devices in the divider, the oscillator bench missed
divider_top at tt although the divider counted right. The added series
devices delay FB by some tens of ps, and in the margin case at 2.70 GHz the
FB crossing then fell 5 ps after a TCLK edge. With steps of 15 ps that edge
landed in one FB period or the next, so the gate's counts read 9, 11, 10, 9
and 11 while CLK read 10 in every period.

A first mend bounded each period half a period before the CLK edge nearest
its FB edges. It then missed at tt and -40 C, where the FB crossing lay half
a period from the CLK edges and the nearest edge changed sides between
periods, which gave a count of 11.

Fix: the bench takes the phase by which a CLK edge leads the first FB edge,
and bounds every period half a period before the CLK edges that lead its FB
edges by that phase. TCLK is counted from its first edges after those
bounds, moved back half a period. Every bound then lies half a period from
the edges that it counts, and a count off by one still fails.
