* ------------------------------------------------------------------------------
* filter.spice    Loop filter capacitors C1 and Cp
* ------------------------------------------------------------------------------

.subckt filter VCTRL VBP VDD

* PLUS is the top plate, so the bottom plate and its substrate parasitic sit
* on VDD. C1 is 64 units of one 36.5 um square (2.00 pF), 85,300 um2 of MIM.

* ------------------------------------------------------------------------------
* C1, 128 pF
* ------------------------------------------------------------------------------

* The fast corner locks 1.0 GHz in band 1, whose larger load leaves its
* damping about 0.6 of the slow corner's. C1 is 1.6 times the plan's, which
* holds that damping near 1.0 without raising the crossover.
XC1U1   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U2   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U3   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U4   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U5   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U6   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U7   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U8   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U9   VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U10  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U11  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U12  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U13  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U14  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U15  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U16  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U17  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U18  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U19  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U20  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U21  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U22  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U23  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U24  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U25  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U26  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U27  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U28  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U29  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U30  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U31  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U32  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U33  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U34  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U35  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U36  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U37  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U38  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U39  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U40  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U41  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U42  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U43  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U44  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U45  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U46  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U47  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U48  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U49  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U50  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U51  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U52  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U53  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U54  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U55  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U56  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U57  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U58  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U59  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U60  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U61  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U62  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U63  VCTRL VDD cap_cmim w=36.5u l=36.5u
XC1U64  VCTRL VDD cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Cp, 1.6 pF
* ------------------------------------------------------------------------------

* The third pole stays near six times the crossover with the larger resistor
XCPU1   VBP   VDD cap_cmim w=32.6u l=32.6u

.ends filter
