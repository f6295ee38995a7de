# Charge from floating cascode sources

With the switches at the current-source side of the pump, the cascode of the
side that was off kept draining its source node into OUT after each pulse. The
PFD-and-pump bench gave 40 to 70 ps of static phase error at tt, from about
2.5 fC a cycle.

Cause: the node between an open switch and its cascode floats and discharges
through the cascode into the output.

Fix: the cascodes conduct all the time and the switches sit at their drains,
steering the current either to OUT or to a DUMP node that two small follower
amplifiers hold at the voltage of OUT.
