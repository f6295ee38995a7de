# First DRC runs of the drawn oscillator

The stage, the bias generator and the block each failed DRC on their first
run, with no device of the kit at fault. The table lists the rules broken.

| Rule | Where | Fix |
|---|---|---|
| pSD.b | 0.04 um between the implants of neighbouring PMOS cells | one pSD rectangle over each PMOS row |
| M2.d, M3.d, M4.d | the middle pads of the kit's via stacks, 0.06 um², and a 0.1 um input tap | a 0.56 by 0.28 um pad on each middle layer, a 0.36 um wide tap |
| M2.a, M3.a, M2.b | corners where a line ended on the centre of another, and a pad 0.2 um under a strap | lines run past the corner, the pad moved 0.3 um down |
| V1.b | two Via1 0.13 um apart on XMBD's gate | the second via left out |
| Cnt.b | contacts of two ptap1 cells meeting at the ring's corners | the ring's sides stop 0.3 um short, and plain Activ and pSD close the gaps |
| M5.b | the XC0 bottom plates of two abutting stages, 0.2 um apart | half width of a stage from 16.8 to 16.9 um |
| TM1.b | the XC0 and XCF top plates of one side, 1.6 um apart | XC0 moved 0.05 um outwards |
