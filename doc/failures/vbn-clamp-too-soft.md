# Clamp on VBN: soft, leaky, then unstable

The first clamp on VBN stole current into the servo amplifier's mirror with
a PMOS driven by a clamp replica, a copy of the VBP replica whose load gate
sits at a fixed VCLAMP. At 32 um it engaged near VCTRL = 0.37 V at the fast
corner and still let VBN rise from 0.46 V to 0.53 V as VCTRL fell to 0 V, so
band 3 reached 4.34 GHz there. Dropping its source by a diode kept it off in
the window, but it could then never outdrive the amplifier's input device,
and VBN rose to 0.84 V as without a clamp. At 128 um with its source at VDD
it held VBN within 27 mV, but its subthreshold current into the mirror moved
the ring by 4 % under the 10 MHz supply sine at 500 MHz, and the supply
sensitivity there rose from 0.10 to 0.57 %/%.

The clamp replica was then made to lift a gate, KG, off an rppd pull-down,
and an NMOS on KG sinks VBN directly. KG rests at VSS inside the window, so
nothing leaks into VBN there, and VBN holds within 10 mV from VCTRL = 0.33 V
down to 0 V at every corner. Once it held, though, VBN and KG relaxed against
each other with a 12 ns period at the slow corner, and the ring's frequency
averaged 1.2 GHz against the 1.7 GHz that the clamp level gives.

Fix: 1 pF of cap_cmim from KCLAMP to VDD makes KCLAMP the loop's dominant
pole, and VBN then stays within 2 mV at VCTRL = 0 V. Tied to VDD, it also
keeps the clamp off while the supply ramps.
