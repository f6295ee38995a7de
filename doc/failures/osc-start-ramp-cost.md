# Oscillator bench spent half its time on the start ramp

The oscillator bench took 750 CPU-seconds for one run at fast (by hand,
with `rusage` after every run). The start after the 1 us supply ramp took
354 s of it, 19,431 points of about 18 ms, and the forced start 115 s. The
tuning points took about 100 s, the supply runs 57 s, the divider case 95 s
and the 1 ms ramp of the bias generator 17 s. Both start cases carry the
filter, the preset and the pumps, whose devices make a point six times as
dear as in the tuning runs. Matrix load took 83 % of the ramp's time and
factoring 7 % (2,955 equations), so no solver can gain much there.

Three cuts moved figures and were dropped.

- The ramp case ended at 1.3 us whenever the ring had kept within 10 % for
  100 ns before a settled window of 1.2 to 1.3 us. At tt that window read
  427.1 MHz against 419.9 MHz from 1.5 to 1.6 us. Its 20 ns windows read 422
  to 433 MHz between 1.21 and 1.29 us and 419 to 421 MHz after 1.3 us,
  while VCTRL, VBP and VBN stayed within 0.3 mV. At ss, 1.14 V and -40 C the
  ring ran at 265 MHz about 1.25 us and settled at 176 MHz.
- The forced start without the filter, preset and pumps (full = 0) read
  35 ns against 55 ns at fast, because their devices load VBP, which the
  replica slews from VDD.
- The ramp case ran its first 0.7 us without the step limit, where VBN is
  still below 0.15 V. start_ramp_ns read 30 ns against 0 ns at tt, and the
  settled frequency 718.7 MHz against 721.1 MHz at fast.

A run that is stopped and resumed does not repeat an uninterrupted one
point for point. With four stops the ramp case at fast took 19,984 points
against 19,431 and settled at 720.7 MHz against 721.1 MHz.

Fix: the ramp case runs its first 0.5 us without the 100 ps step limit,
where VDD is below 0.65 V, VBN below 0.11 V and the ring still. That part
took 73 to 79 points instead of about 5,000. The run stops at 0.5 us and
resumes with the limit, which ngspice reads again at the resume. The stop
must be deleted before the resume, or the run stops again at its next
point. The pause prints ngspice's last solver message, "Too many iterations
without convergence", which an earlier operating point left when gmin
stepping took over and solved it. It is no error of the ramp.

With the cut, `signoff sim` (one corner a command, two runs at once) took
587 CPU-seconds at tt, 954 for slow and its -40 C run and 677 at fast,
against 693, 1,276 and 750 to 865 before. Every printed figure at tt, slow,
fast and ss at -40 C was the same, except start_ramp_mhz, which moved by
0.03 % or less.
