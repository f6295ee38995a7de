# Divider restart late at the ring's clamped top

The first FB rise after DRST falls lands 0.70 to 1.64 CLK periods after the
N periods at the clamped top at tt (2.42 GHz), 0.69 to 1.63 at slow and
0.78 to 1.72 at fast, against one period. At 500 MHz it lands -0.61 to
+0.34 periods from N at tt, -0.49 to +0.47 at slow and -0.70 to +0.25 at
fast.

Cause: DRST is asynchronous, so the CLK edge that takes its fall comes 0 to
1 period after it, and FB follows its own CLK edge by the divider's delay,
about 0.55 ns from CLK to FB at tt. With the synchroniser's setup the
deviation spans D/T - 1 to D/T, where D is about 0.66 ns at tt: 0.3 periods
at 500 MHz but 1.6 at the top. D/T moves by 1.2 to 1.4 periods between the
two clocks, so no count of whole or half periods holds both within one
period. FB rises after edge N - 1, counted from the edge that takes the
fall, which centres the figure over the loop's own band of 500 MHz to
1 GHz.

Not fixed. Runs by hand at the top clock at tt, with DRST falling at phases
near the worst:

| Attempt | Worst deviation (periods) | Side effect |
|---|---|---|
| The design as built | 1.64 | none |
| DRST taken on CLK delayed by two inverters | about 1.45 | the gate's enable rose 9 ps after the CLK edge, and the first pulse into cell 0 was cut to 193 ps |
| MODOUT and FB drivers doubled | 0.045 less | larger drivers in every cell |

A count one period shorter would move every figure by -1, which holds the
top and misses 500 MHz by as much. Holding both needs a restart that learns
D/T, for instance from a replica of the FB path, and counts from an edge
before the fall of DRST, which this divider does not have.
