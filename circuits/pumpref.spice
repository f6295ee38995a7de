* ------------------------------------------------------------------------------
* pumpref.spice    Shared bias reference of the charge pumps
* ------------------------------------------------------------------------------

.subckt pumpref NBIAS PD VCP VCN ND VDD VSS

* ------------------------------------------------------------------------------
* Input and PMOS reference
* ------------------------------------------------------------------------------

* XMI copies one delay-stage tail (128u/0.5u) with the same L, and its width
* alone sets x = I_CP / I_D. It must follow the tail if the ring is resized.
* The model's fit gave a crossover of 4.1 to 4.7 MHz at x = 0.047, because the
* ring's gain is about 1.45 times the square-law estimate, so x was cut to
* bring the crossover near 3 MHz.
.param wi = 4.4u
XMI   PD    NBIAS VSS   VSS sg13_lv_nmos w={wi}  l=0.5u  ng=1 ; x = 0.033
XMPR  XR    PD    VDD   VDD sg13_lv_pmos w=32u   l=1u    ng=8 ; saturated at 0.15 V up to 100 uA
XMPCR YR    VCP   XR    VDD sg13_lv_pmos w=32u   l=1u    ng=8 ; wide-swing cascode
XMPSR PD    VSS   YR    VDD sg13_lv_pmos w=4u    l=0.13u ng=1 ; replica of an on switch

* ------------------------------------------------------------------------------
* Cascode gate bias
* ------------------------------------------------------------------------------

* Stacked diodes with the cascodes' own L, so the bias tracks their threshold.
XMVB  VCP   NBIAS VSS   VSS sg13_lv_nmos w={wi/4} l=0.5u ng=1 ; quarter of the input current
XMVP1 VCP   VCP   VP1   VDD sg13_lv_pmos w=2u    l=1u    ng=1
XMVP2 VP1   VCP   VP2   VDD sg13_lv_pmos w=2u    l=1u    ng=1
XMVP3 VP2   VCP   VDD   VDD sg13_lv_pmos w=8u    l=1u    ng=1 ; 0.1 to 0.3 V across XMP1
XMVN  VCN   PD    VDD   VDD sg13_lv_pmos w=8u    l=1u    ng=2 ; quarter of the input current
XMVC1 VCN   VCN   VN1   VSS sg13_lv_nmos w=10u   l=2u    ng=1
XMVC2 VN1   VCN   VN2   VSS sg13_lv_nmos w=10u   l=2u    ng=1
XMVC3 VN2   VCN   VSS   VSS sg13_lv_nmos w=10u   l=2u    ng=1 ; 0.08 to 0.17 V across XMN1

XCVN  VCN   VSS   cap_cmim w=26u l=26u ; 1 pF
XCVP  VCP   VDD   cap_cmim w=26u l=26u ; 1 pF

* ------------------------------------------------------------------------------
* NMOS reference at half current
* ------------------------------------------------------------------------------

* The gate of XMND is too low for a wide-swing connection at low current and
* high temperature, so the follower XMNF lifts the reference drain RN above
* ND. XCRN makes RN the dominant pole of that loop.
XMPB  XB    PD    VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=4 ; half of XMPR
XMPCB YB    VCP   XB    VDD sg13_lv_pmos w=16u   l=1u    ng=4
XMPSB RN    VSS   YB    VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMNSR RN    VDD   YNR   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1 ; replica of an on switch
XMNCR YNR   VCN   XNR   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of an output's XMNC
XMND  XNR   ND    VSS   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of an output's XMN1
XMNF  VDD   RN    ND    VSS sg13_lv_nmos w=1u    l=0.5u  ng=1
XMNFB ND    ND    VSS   VSS sg13_lv_nmos w=10u   l=1u    ng=1 ; follower load, one eighth of an output

XCRN  RN    VSS   cap_cmim w=18u l=18u ; 0.5 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* PD and ND run to every output
XCWPD PD    VSS   cparasitic c=6f
XCWND ND    VSS   cparasitic c=6f
XCWVP VCP   VSS   cparasitic c=4f
XCWVN VCN   VSS   cparasitic c=4f
XCWRN RN    VSS   cparasitic c=1f

.ends pumpref
