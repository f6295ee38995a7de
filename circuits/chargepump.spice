* ------------------------------------------------------------------------------
* chargepump.spice    Cascode charge pump with steered output current
* ------------------------------------------------------------------------------

.subckt chargepump UP UPB DN DNB OUT NBIAS VDD VSS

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
XMNCR YNR   VCN   XNR   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of XMNC
XMND  XNR   ND    VSS   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of XMN1
XMNF  VDD   RN    ND    VSS sg13_lv_nmos w=1u    l=0.5u  ng=1
XMNFB ND    ND    VSS   VSS sg13_lv_nmos w=10u   l=1u    ng=1 ; follower load, one eighth of the output

XCRN  RN    VSS   cap_cmim w=18u l=18u ; 0.5 pF

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------

* The cascodes conduct all the time and the switches steer their current to
* OUT or to DUMP, which follows OUT. The cascode drains therefore never jump,
* and an open switch sees almost no voltage across it.
XMP1  XP    PD    VDD   VDD sg13_lv_pmos w=32u   l=1u    ng=8 ; matches XMPR
XMPC  YP    VCP   XP    VDD sg13_lv_pmos w=32u   l=1u    ng=8
XMPUO OUT   UPB   YP    VDD sg13_lv_pmos w=4u    l=0.13u ng=1 ; 50 mV drop at 100 uA
XMPUD DUMP  UP    YP    VDD sg13_lv_pmos w=4u    l=0.13u ng=1

XMN1  XN    ND    VSS   VSS sg13_lv_nmos w=80u   l=1u    ng=10 ; 80 um2 against random mismatch
XMNC  YN    VCN   XN    VSS sg13_lv_nmos w=80u   l=1u    ng=10 ; wide for headroom at OUT = 0.35 V
XMNDO OUT   DN    YN    VSS sg13_lv_nmos w=3u    l=0.13u ng=1 ; 30 mV drop at 70 uA
XMNDD DUMP  DNB   YN    VSS sg13_lv_nmos w=3u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* DUMP follower
* ------------------------------------------------------------------------------

* Two unity-gain amplifiers share DUMP, an NMOS-input one for the top of the
* window and a PMOS-input one for the bottom. They absorb the difference of
* the two dumped currents, and that difference over their gm is the offset
* of DUMP, worth about 9 ps a mV at 6 uA. Both tails therefore take half of
* the pump current. DUMP holds only while the two branches are steered
* together and slews away during a long one-sided pump.
XMBNA BNA   OUT   BNT   VSS sg13_lv_nmos w=16u   l=2u    ng=2 ; large for a 1 mV random offset
XMBNB DUMP  DUMP  BNT   VSS sg13_lv_nmos w=16u   l=2u    ng=2
XMBNT BNT   ND    VSS   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of XMN1
XMBPL BNA   BNA   VDD   VDD sg13_lv_pmos w=16u   l=4u    ng=2 ; long L for a low systematic offset
XMBPM DUMP  BNA   VDD   VDD sg13_lv_pmos w=16u   l=4u    ng=2

XMBPA BPA   OUT   BPT   VDD sg13_lv_pmos w=32u   l=2u    ng=4
XMBPB DUMP  DUMP  BPT   VDD sg13_lv_pmos w=32u   l=2u    ng=4
XMBPT BPT   PD    VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=4 ; half of XMP1
XMBNL BPA   BPA   VSS   VSS sg13_lv_nmos w=8u    l=4u    ng=1
XMBNM DUMP  BPA   VSS   VSS sg13_lv_nmos w=8u    l=4u    ng=1

XCD   DUMP  VSS   cap_cmim w=18u l=18u ; 0.5 pF holds DUMP through a pump pulse

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWPD PD    VSS   cparasitic c=3f
XCWND ND    VSS   cparasitic c=3f
XCWXP XP    VSS   cparasitic c=2f
XCWXN XN    VSS   cparasitic c=2f
XCWYP YP    VSS   cparasitic c=1f
XCWYN YN    VSS   cparasitic c=1f
XCWRN RN    VSS   cparasitic c=1f
XCWDU DUMP  VSS   cparasitic c=2f
XCWO  OUT   VSS   cparasitic c=3f

.ends chargepump
