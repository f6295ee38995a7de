# Model fit: the divider's restart after the bounded count

The clean-clone CI run after the divider gained its retimed synchroniser and
bounded count stopped the model and loop benches at every corner in their
fit: "too few CLK edges before the FB rise at 18.7 ns" (fit_restart, tt).

Cause: two changes of the divider met the fit's restart deck.

- The first restart after the supply ramp, with DRST high from time zero,
  gave its first FB rise 14.9 ns after DRST fell at tt, two periods early.
  The later restarts of the same run landed as before. The bounded count's
  capacitor is precharged only while the divider's restart input is low, so
  from a ramp with DRST high it starts out of step.
- The synchroniser now takes a fall up to about 40 ps after the CLK edge, so
  every one of the deck's four falls, 30 to 300 ps ahead of an edge, was
  taken by that edge and none bracketed the take point.

Fix: the deck runs one warm-up restart that the fit does not read, and its
falls lie from 100 ps ahead of an edge to 280 ps after it. By hand on the CI
run's netlists the fit then gave a CLK-to-FB delay of 0.629, 0.885 and
0.456 ns and a setup of -46, -39 and -49 ps at tt, slow and fast (schematic
divider).
