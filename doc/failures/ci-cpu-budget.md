# CI over its CPU budget after three attempts

CI must finish inside 120 minutes on two cores, so the benches may take 150
core-minutes of CPU in all. Three attempts were made, each measured on a
clean clone with `/usr/bin/time` around `bash .ci/run` on eight cores.

| Attempt | Change | Clean-clone run |
|---|---|---|
| 1 | KLU in every transient but the oscillator bench and the noise decks | 198 core-minutes with the loop bench stopped at fast, about 223 whole |
| 2 | cheaper decks in every bench and the logic flow on one thread | 234 core-minutes at 0bc6554, on a machine about 11 % slower that day |
| 3 | identical fit runs simulated once (a store of runs, since withdrawn) | 208.5 core-minutes at 7432c4f, 42.8 minutes of wall time |

## Attempt 3

The model bench and the loop bench fit the same blocks at each corner, and
the planted pump fault runs the model bench again on a copy of the project.
Those runs were byte for byte the same decks, and gave the same output
files. Each fit run is now kept under build/memo by a hash of what ngspice
reads for it: the deck, the project files it includes with their comment
lines and unused subcircuits left out, the kit files that it names, the
compiled models of the start-up file, a co-simulated logic image and the
simulator's version. A second bench at the corner waits on a lock for the
first and copies its files. Under the pump fault only the runs that hold
the pump reference (the DC fit of the pumps, their noise and every
behavioural run after them) are simulated again.

By hand at tt (`signoff sim`, one corner, nothing else running), the model
bench took 391 CPU-seconds from an empty store and 34 s with every run
kept. With the store of that run, the loop bench read its fit in under a
minute and took 16.5 CPU-minutes, and the model bench under the pump fault
took 38 s and still missed bandwidth_n10 (11.8 MHz against 5). Every row
of both benches read at tt as in the clean-clone run at 8bbf5c8.

## Attempt 3 withdrawn

The store broke CI. It took a run's files as whatever changed in its
folder while the run went on, and the noise budget runs two kicks at once
in one folder, so each kick's store also held its neighbour's waveform. A
copy from the store rewrote a file that another bench was still reading: a
clean-clone CI run of 233972a read kick_none.txt cut short under the
planted pump fault and ended SIGNOFF FAIL. Benches that read each other's
runs also break the rule that each bench stands alone, so the store was
removed, and the model bench, the loop bench and the pump fault's copy fit
their own blocks again.

The clean-clone CI run of ce33c0c, with no store and with the model bench
also at the slow corner at -40 C, took 349 core-minutes and 74.1 minutes of
wall time on eight cores. With every bench fitting its own blocks and
sharing the cores, the loop bench took 36.7, 34.4 and 47.8 minutes of wall
time at tt, slow and fast, and an earlier clean-clone run timed it out at
fast at 50 minutes, so its time-out rose to 80 minutes and the model
bench's from 20 to 35. A two-core machine cannot finish that run inside
CI's 120 minutes.

## What is left

The loop bench's transistor run and its trim runs take about 55
core-minutes over three corners. In 20 to 60 ns of the run at tt, matrix
load took 92 % of the CPU at 5.2 Newton iterations a time point, and the
40 ps step limit set nine points in ten. A relative tolerance of 2e-3 cut
the iterations by 10 %, and Gear's method raised them by half, so neither
was kept. The PFD-and-pump bench runs 33 times, once for each mismatch
sample and corner, and the oscillator bench's start cases carry the
filter, the pumps and the preset.

The preset ladder's 384 transistors and 87 resistors are about 70 % of the
devices of the PFD-and-pump deck and of the oscillator's start cases, and
39 % of the loop's transistor run. A two-level selector would halve them,
but it puts two switches in series between a tap and TAP, where the plan
asks for one (Pitvane architecture, section 2). With one switch, each
switch gate can drop from three devices to two and the end strings of the
ladder to one resistor each, about a fifth of the ladder or some 11
core-minutes over the three benches, which leaves CI well above 150.

The budget therefore stays unmet and pending with its best figure.
