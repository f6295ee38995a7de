# Static phase error read low from the breakpoint grid

The PFD-and-pump bench forced its fine time points with two point-list
sources that turned every 20 ps around each rising edge. Against the same
deck with a turn every 5 ps (steps under 2 ps), it read the zero-drift
offset low at the top of the lock span at every corner. The table gives the
worst point of nominal runs by hand, five VCTRL points each.

| Corner | VCTRL  | 20 ps grid | 5 ps grid | 18 GHz sine |
|--------|--------|------------|-----------|-------------|
| tt     | 0.65 V | 15.80 ps   | 17.24 ps  | 16.26 ps    |
| slow   | 0.59 V | 10.27 ps   | 10.90 ps  | 10.48 ps    |
| fast   | 0.71 V | 20.14 ps   | 23.62 ps  | 22.27 ps    |

A 10 ps grid read 16.95 ps at tt, so the 5 ps grid lies within about 0.1 ps
of the converged value there. Mismatch samples that moved most in the
signoff runs of both decks were checked the same way, at their worst point.

| Sample      | VCTRL   | 20 ps grid | 5 ps grid | 18 GHz sine |
|-------------|---------|------------|-----------|-------------|
| tt, 2       | 0.65 V  | 20.08 ps   | 22.23 ps  | 21.41 ps    |
| fast, 2     | 0.71 V  | 28.76 ps   | 35.14 ps  | 31.86 ps    |
| fast, 6     | 0.555 V | -15.01 ps  | -13.64 ps | -13.82 ps   |

Cause: ngspice treats every corner of a point list as a breakpoint. After
each one it cuts the step to a tenth of the gap to the next and integrates
one step at first order. Each 20 ps gap therefore took four steps (2, 4, 8
and 6 ps), and the backward-Euler step at its start left a first-order error
in the pump charge that the short steps did not make up for. One
picosecond of offset is about 9 aC of charge on C1 in a cycle, far below what
the truncation error of C1 itself can see.

Fix: each source is an 18 GHz sine from a behavioural source on 1 pF, on
during the same 1.3 ns. It has no breakpoints, and its truncation error holds
the step between 4 and 9 ps at second order. The worst point of each corner
moved towards the 5 ps grid, as the tables give, and the five transients at
tt took 3320 time points against 3870. The sine still reads up to 3.3 ps low
at fast. A 25 GHz sine read within 0.7 ps at tt, but took 10 % more time
points than the 20 ps grid. A 12 GHz sine and cosine pair read up to 1.1 ps
further off at tt, and the output current of the pumps copied onto a
capacitor 9 ps off.
