# Coupling between ring nodes in the first extractions

A single stage extracted alone coupled its OUTN and OUTP by 1.85 fF, through
the two columns of TopMetal1 that covered its band capacitors and faced each
other 1.8 um apart over 24 um. The first extraction of the whole block then
gave 27.5 to 33.9 fF of wiring on each ring node, up to 4.4 fF of it to a
neighbouring ring track, because the six tracks ran on Metal3 0.36 um apart
over 30 to 68 um.

Fix: the TopMetal1 columns were cut back to straps between the capacitors,
with the two sides' plates 3.4 um apart (0.72 fF). The tracks alternate
between Metal3 and Metal4, 1.2 um apart on each layer, in an order that puts
nodes 60 degrees apart in phase side by side. A Metal4 track beside the VBP
bus added about 5 fF to VBP, so the top track is on Metal3. The ring nodes now
carry 27.1 to 30.4 fF. About 5 fF of it, to VDD, comes from the load cells'
own contact strips and gate bars (a lone 10 um load quarter extracts 0.87 fF
from drain to source), and 3.5 fF, to TAIL, from the input pair's.
