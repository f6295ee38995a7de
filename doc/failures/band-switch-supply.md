# Band switches that followed the supply

Bands 0 and 1 showed -0.13 to -0.18 %/% static supply sensitivity. The PMOS
band switches lose resistance as VDD rises, so more of each band capacitor
loaded the ring.

Fix: switches three times wider (12 um and 24 um), which gives -0.01 %/%. The
top of band 3 at the slow corner fell to 1210 MHz as a result, and the fixed
load was cut from 190 fF to 81 fF, which had held that top at 991 MHz.
