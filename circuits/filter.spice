* ------------------------------------------------------------------------------
* filter.spice    Loop filter capacitors C1 and Cp
* ------------------------------------------------------------------------------

.subckt filter VCTRL VBP VDD

* Every capacitor is the same 36.5 um square unit (2.00 pF), so C1/Cp is 40
* by construction. The 41 units hold 54,600 um2 of MIM. PLUS is the top
* plate, so the bottom plate and its substrate parasitic sit on VDD.

* ------------------------------------------------------------------------------
* C1, 80 pF
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Cp, 2 pF
* ------------------------------------------------------------------------------

XCPU1   VBP   VDD cap_cmim w=36.5u l=36.5u

.ends filter
