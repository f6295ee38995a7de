# Supply sensitivity at 500 MHz with slow devices at -40 C

At ss, 1.14 V and -40 C with slow passives, the oscillator bench gave a
supply sensitivity of 0.161 %/% against 0.15. The miss is at N = 10, which
locks in band 3 at VCTRL = 0.506 V, and only under the 10 MHz sine. The
supply steps of ±5 % gave 0.090 and 0.088 %/% at the same point, and at
N = 20 (1009 MHz, VCTRL = 0.409 V) the worst case was 0.098 %/%.

Runs by hand at the same point show that the figure is no artefact of the
bench's four windows. With no sine the windows read 0.008 %/%, and windows
taken one and two sine periods later read 0.158 and 0.163 %/%. The
sensitivity rises with the sine's frequency.

| Supply sine (MHz) | 2.5 | 5 | 10 | 20 |
|---|---|---|---|---|
| Sensitivity (%/%) | 0.103 | 0.111 | 0.161 | 0.164 |
| Same with VBN held at its DC value (%/%) | 0.906 | | 0.815 | |

Cause: the ring's sensitivity with VBN fixed is 0.8 to 0.9 %/% there, and
the servo of the bias generator removes most of it by moving VBN. At this
point the servo divides it by about 9 at 2.5 MHz but only by about 5 at
10 MHz, so a fifth of the ring's own sensitivity is left under the sine. At
the other corners and crossings the worst figure is 0.080 %/% (tt).

Not fixed. The remedy is more servo gain at 10 MHz, a larger current in the
servo's input pair or less capacitance on VBN, and the servo is part of the
drawn oscillator, so it needs the layout (layout/vco.py) as well as the
schematic and was not attempted. The case stays open on the pending list.

The servo's input pair (XMAC and XMAR) grew to 64 by 1 um for flicker noise,
which holds the random-jitter row at tt. Any mend of its speed at 10 MHz must
therefore be weighed against that row, and the noise budget must be run again
with it. How much of the lost gain the larger pair costs was not analysed.
