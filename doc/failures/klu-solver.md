# KLU solver in two benches

KLU in place of Sparse 1.3 gave the loop, model and preset benches the same
figures in 12 to 29 % less CPU (100 ns of the loop's transistor deck at slow:
105 s against 120 s of CPU, FB edges equal to 1e-5 ps; model bench at tt
530 s against 749 s; preset bench at tt 38.8 s against 44.0 s; each by
`signoff sim` or by hand on one deck). Two benches failed on it.

- Oscillator bench: the 1 ms ramp of the bias generator, at 0.5 us steps,
  ran over 3.5 minutes at tt where Sparse took 16 s, and all four oscillator
  runs of a clean-clone CI run passed signoff's 30-minute time-out. The other
  sections of the deck ran 5 % faster on KLU.
- Loop bench: in the clean-clone CI run after the divider gained its bounded
  restart, KLU found no operating point for the first trim run at fast
  (singular matrix, then "timestep too small"), and the bench stopped.

Fix: the oscillator deck and the transistor loop's decks set `.options
sparse`, which wins over the configuration's KLU. The trim deck at fast then
ran through by hand. The noise decks kept Sparse already, because KLU breaks
.noise.

## Loop bench on KLU again

In 100 ns of the transistor run at tt, the device models took 92 % of the
CPU time and the matrix factor and solve 5 % on KLU and 10 % on Sparse 1.3,
so KLU ran the same 2,722 time points in 137.5 s of CPU against 147.5 s
(both at once, by hand). The trim run at tt gave the same FB and CLK edges
on either solver to within 0.001 ps, and KLU again found no operating point
for the first trim run at fast, after 52 s of CPU.

The transistor run must start from the same operating point as its last
trim run, since REF is placed on that run's FB edge. In a run of the bench
with only the transistor run on KLU, KLU at fast found that run's operating
point by its transient ramp, where Sparse 1.3 had used source stepping for
the trim runs. The ramp did not hold the set voltages: VCTRL started at
0.863 V instead of 0.527 V, the ring nearly stopped, and the bench failed
with no FB edge within half a period of any of the 37 REF edges.

Fix: the loop bench's runs start on KLU, and once a run fails on it the run
and every later one go to Sparse 1.3, so the trim runs and the transistor
run always share a solver. A run also fails when VCTRL at its first time
point lies more than 1 mV from its set value (the good runs start within
1 uV). At fast this costs the failed first trim run.
