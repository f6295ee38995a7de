# Preset hop unsettled with slow devices at -40 C

At ss, 1.14 V and -40 C with slow passives, the preset bench's hop from code
0 to 63 was still 4.7 mV below its tap (0.618 V) when PRESET fell after
420 ns, so preset_settle read 1000 ns against 320 ns. The hop back settled
in 180 ns. At tt, slow and fast the worse hop settles in 151, 200 and
113 ns, and with fast devices hot on the low supply in 107 ns.

A run by hand at the same crossing from code 0 to code 55 (0.587 V), the top
of the lock span at 1.14 V, settled in 336 ns, and back in 173 ns.

Cause: every switch from the tap to VCTRL is weakest between 0.55 V and
0.62 V, where an NMOS has 0.52 to 0.59 V of gate drive and a PMOS as little,
and at -40 C slow devices need about 0.5 V of it. DC sweeps by hand gave
690 ohm from tap 55 to VCTRL, 310 ohm of it in the pass gates, and 1.1 kohm
from tap 63, 380 ohm in the pass gates and the rest mostly in the selector
switch. The whole path has 213 ohm at tt.

Not fixed. Meeting 320 ns from code 0 to 63 would need the selector and pass
switches about three times as wide, with the TAP capacitance and the gate
leakage of the PMOS pass gate growing alike. The crossing stays open on the
pending list.
