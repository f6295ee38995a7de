# Offset of the VBP replica

VBP sat up to 17 mV away from the replica output, and the supply sensitivity
moved between 0.06 and 0.13 %/% with it. The VBP replica was one twentieth of
a stage built from fingers of other widths, and behaved unlike the stage.

Fix: both replicas are scaled finger for finger from the stage, one half for
the VBN servo and one sixteenth for VBP. VBP now sits within 0.5 mV of the
replica output.
