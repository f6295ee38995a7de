# Model: time step too small at slow in the hop and reference-loss runs

With the hop sequence in the logic, the model bench at slow stopped in both
the hop run and the reference-loss run with "Timestep too small; time =
6.1875e-06 ... trouble with node vdd#branch" (`signoff sim` of the model
bench, fitted model with the logic), so none of the model's rows was
measured at slow. Both runs share their first 8 us, a start from the table
at N = 20 that locks at 5.865 us. Nothing in the logic changes near
6.19 us, and the window run, whose deck adds only the band fault, ran
through.

Cause: the deck already sets abstol to 1e-11 for the supply's branch
current, which failed the default 30 us into another run. The new release
timing changed the step history, and the same node failed again at that
setting. The hop deck run by hand to its end (45.2 us) with abstol at
1e-10 or 1e-12 ran through in 21 and 17 s, and to 8 us with reltol at 1e-4
as well.

Fix: not made, because the deck belongs to the model bench. Its solver
setting must be chosen again and checked at every corner.

With the ladder preset and the divider restart in the model, the hop and
reference-loss runs ran through at tt, slow and fast with abstol unchanged
(model bench by signoff sim at each corner). The setting was not changed, so
the margin it leaves is not known.
