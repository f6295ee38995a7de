# Hop run stalled under the trapezoidal rule

With the two-input oscillator model the model bench's hop run at tt stopped
at 17.6 us with a time step too small at the supply source, and d_cosim
reported its time behind the analog time. The loop was in lock there and no
input changed. The same deck ran through with the largest step halved, and
with the gear method.

Fix: the runs with the logic through d_cosim use the gear method. The other
runs keep the trapezoidal rule.

With the extracted oscillator and the larger replicas in the fit, the same
run at tt stopped again under gear, at 30.09 us and 0.1 us before its end,
with a time step too small at the supply's branch. The saved deck ran through
by hand with ngspice's abstol raised from 1 to 10 pA, and also with the
largest step at 200 ps. The runs with the logic now set abstol to 10 pA.
