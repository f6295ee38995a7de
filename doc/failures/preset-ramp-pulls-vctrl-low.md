# Preset pulled VCTRL to VSS while VDD ramped up

The first ladder had its power switch, a PMOS, at the top. With it the
oscillator bench's 1 ms supply ramp at ss, 1.14 V and -40 C stopped at
0.37 ms on a time step too small at VCTRL, so the three cold rows of the
slow corner gave no value, and the 1 us ramp case at the slow corner took
400 ns to start against 40 ns in the release run.

Cause: while VDD was below the PMOS's threshold, the bottom resistors still
held every tap at VSS, and the NMOS pass gate, whose gate follows PRESET and
so VDD, pulled VCTRL from near VDD down to 30 mV by VDD = 0.43 V. The bias
generator then ran from VCTRL near VSS, and once the ladder conducted the
preset had to lift VCTRL by 0.5 V. The dividers of the mid-window preset had
rested at VDD on the NMOS side and at VSS on the PMOS side, so neither pass
gate could pull VCTRL far while VDD was low.

Fix: the power switch is an NMOS at the bottom, so the taps rest at VDD
while the ladder is off or VDD is low, and VCTRL stays near VDD until the
ladder conducts, as it did with the dividers. TAP then rests near VDD, so the
PMOS pass path is the split one, with its middle held at VSS, and the NMOS
pass gate is a single device. The 1 ms ramp now runs through at ss -40 C
with VBN ending at 0.394 V (0.395 V in the release run), and the 1 us ramp
case starts in 70 ns at the slow corner and 300 ns at slow -40 C (40 and
250 ns in the release run).
