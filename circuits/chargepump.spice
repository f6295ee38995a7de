* ------------------------------------------------------------------------------
* chargepump.spice    Steered cascode output of a charge pump
* ------------------------------------------------------------------------------

.subckt chargepump UP UPB DN DNB OUT PD VCP VCN ND VDD VSS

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

XCWPD PD    VSS   cparasitic c=2f
XCWND ND    VSS   cparasitic c=2f
XCWXP XP    VSS   cparasitic c=2f
XCWXN XN    VSS   cparasitic c=2f
XCWYP YP    VSS   cparasitic c=1f
XCWYN YN    VSS   cparasitic c=1f
XCWDU DUMP  VSS   cparasitic c=2f
XCWO  OUT   VSS   cparasitic c=3f

.ends chargepump
