# Oscillator bench void at ss and -40 C

At ss, 1.14 V and -40 C with slow passives, the oscillator bench printed
every figure, but ngspice stopped two of its runs on a time step too small,
which voids the whole run. Its divider case also missed, and its start
figure was cut short.

Cause: four faults of the bench, none of the circuit.

- The tuning set at 125 C was stepped from the frequency at the corner's own
  temperature. At the bottom of band 0 the ring runs at 25.5 MHz at -40 C
  and about 110 MHz at 125 C, so that run took 0.78 ns steps, about eleven a
  cycle, and stopped at 48 ns on VBN. The same run alone, after a reset,
  went through, so the failure also depends on the runs before it.
- The 1 ms supply ramp of the bias generator stopped at 0.739 ms on VCTRL
  with 1 us steps, while every waveform was smooth up to that point. Steps
  of 0.5 us or 2 us, gear, or reltol = 1e-4 each ran it to the end.
- The divider's margin case ran the ring at 1930 MHz, 7.9 % above the
  clamped 1788 MHz. The probes 30 and 60 mV above the clamped VBN gave 2110
  and 2291 MHz, so the aim of 12 % lay below the first probe, and the secant
  of the two probes, taken back past the first, fell short because the ring
  bends over as VBN rises.
- The 1 us ramp case read its settled frequency from 1.2 to 1.3 us, but the
  preset brings VCTRL to mid-window only about 300 ns after the ramp there.
  The bench read 160 MHz against 178 MHz settled and a start of 200 ns, the
  most that its windows could give. A ring that never started in either
  start case would have read 500 or 230 ns and met the row.

Fix: a run at another temperature is stepped from the corner's frequency at
the same point, scaled by the ratio found at the point above. The ramp of
the bias generator takes 0.5 us steps, which end within 1 uV of the 1 us
run's VBN at every corner where both finish (tt, slow, fast and the other
three crossings, runs by hand). A margin aim below the first probe is drawn
from the clamped point and that probe, which gave 2009 MHz, 12.4 % above the
clamp. The 1 us ramp case runs to 1.6 us and reads the settled frequency
from its last 100 ns, and a start case with no settled ring reads 2000 ns.
The bench then ran through at ss and -40 C with a start of 250 ns. At tt,
slow and fast every row was met again with the same figures, except the
temperature hold, 83.0 mV at tt and 71.0 mV at fast against 83.2 and
71.3 mV, because the runs at the other temperatures take other steps.

Still open: the cold rows also ran the mended bench at ss, 1.14 V and -40 C
with fast passives, where the corner's own tuning run at the window's top in
band 1 stopped on a time step too small at 10.8 ns (VCTRL). That run alone
fails the same way with the bench's 0.4 ns steps (about 37 MHz, floored at
50 MHz for its step) and runs through with 0.2 ns or 0.1 ns steps or with
gear (runs by hand). A cap on the tuning runs' step would change the runs
below 100 MHz at tt, slow and fast as well, so it waits for a rerun of the
bench at every corner and crossing.
