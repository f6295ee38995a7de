# Oscillator bench lost values between runs

The first run of the new divider case printed `divider_ok =` with no value
and a margin of 0 %. Vectors made with `let` belong to the plot that is
current at the time, and every `tran` makes a new one, so values set before
a run (the clamped frequency, the probe voltages, the time step of the
supply cases) were out of reach after it. Each later line read nothing or an
older value of the same name.

Its margin case also aimed the ring at 1.8 % above the clamp at tt instead of
10 %, because the two probe runs counted cycles from the kick at 0.3 ns,
while the ring's amplitude was still building and its period short.

Fix: every value that a later run reads is first made in the constants plot,
and the probes count from 3 ns. The margin case must also reach 10 % for
divider_ok to hold.
