# Four copies of the pump reference

The pumps block placed four whole charge pumps, one integrating and three
proportional, and each carried its own reference: the input mirror, the PMOS
reference with its cascode and switch replica, both cascode-bias stacks with
1 pF each, and the half-current NMOS reference with its follower. The block
drew 479 uA at VCTRL = 0.45 V at tt, about sixteen times the pump current,
held 12 pF of bias capacitors, and its 152 transistors were a quarter of the
transistor loop deck and most of the settling run's, which made every bench
that carries the pumps slow.

Fix: one reference (`pumpref`) feeds four outputs, each with its branches,
switches and DUMP follower. The block draws 297 uA at the same point, holds
4.5 pF of bias capacitors and has 92 pump transistors. Pump current, static
phase error and the model's fitted x are unchanged (pfdcp and model benches
at tt, slow and fast). The shared PD and ND nodes carry about 0.1 mV of
disturbance from a pump pulse, which settles within 10 ns.
