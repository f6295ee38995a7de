# Merged fingers ran the extracted ring 14 % fast

Magic's extraction of the drawn oscillator writes one device a finger, 495
on the first layout, and the ring bench took 37 s at tt on it against 24 s on
the schematic. The first merge wrote each set of parallel fingers as one
device with ng fingers and their widths, areas and perimeters summed. The
ring bench then gave 2138 MHz at tt against 1880 MHz on Magic's netlist.

Cause: the kit's transistor passes given areas and perimeters to the model as
they stand ("no adjustment for ng is done" in its subcircuit), and the model
with nf fingers does not treat summed values as the fingers' own junctions.
An .ac run by hand of four 2.5 um fingers gave 7.33 fF on the drain, and the
same device merged with ng = 4 gave 5.80 fF.

Fix: like fingers, with the same size, nets and drain and source areas once
turned the same way, are joined under m, which multiplies each finger
exactly. The ring bench gives 1879.71 MHz on either netlist, in 18 s on the
joined one.
