# Transistor run: VCTRL pulled to ground at time 0

The transistor run started in lock sets VCTRL and VBP with .ic and runs with
uic. Its first trim ran the ring at 2.9 GHz, because VCTRL sat at 1 mV. The
kit's MIM capacitor has a 55 mohm resistor to an inner node, which uic starts
at 0 V, so every unit of C1 pulled VCTRL to ground at once.

Fix: the loop bench sets the inner node of every filter capacitor together
with VCTRL and VBP. It measures FB over whole periods, because the divider's
load pulls the ring within each one and a window of CLK edges read up to
0.15 % off.
