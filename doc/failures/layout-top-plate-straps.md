# Band capacitor top plates left open

The first stage drawn with Metal5 and TopMetal1 cut back to narrow straps
failed LVS with every XC1 and XC0 top plate on a net of its own, though the
straps reached 0.1 um past each MIM edge. The kit's cmim cell draws its
TopMetal1 plate inside the MIM, 0.17 um in for the 7.9 um capacitor and
0.28 to 0.3 um in for the 11.9 um one, so the straps ended short of it.

Fix: every TopMetal1 strap runs 0.6 um into the MIM it feeds.
