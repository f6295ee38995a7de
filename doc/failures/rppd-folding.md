# Bent rppd longer in LVS than in the schematic

A trial rppd with one bend (b = 1) and 10 um stripes came out of extraction
as 21.18 um long, the two stripes and the whole bend (two widths and the
0.18 um space), against the 20 um that the stripes hold and the 20.73 um that
the kit's model gives for b = 1. The clamp divider drawn so would differ from
the schematic by up to several percent and fail the 1 % length match.

Fix: the long resistors are folded as straight segments that the rppd cell
puts in series itself (NumberOfSegments with SegmentConnection Serial, 1.5 um
apart), and LVS merges them into one resistor of exactly the schematic's
length. Each extra segment adds the model's end resistance twice (70 ohm at
w = 0.5 um) in the extracted netlist, 0.5 to 1 % of each resistor, which
moves VCLAMP by about 1 mV.
