* ------------------------------------------------------------------------------
* chargepump.spice    Steered cascode output of a charge pump
* ------------------------------------------------------------------------------

.subckt chargepump UP UPB DN DNB OUT PD VCP VCN ND VDD VSS halves=2

* HALVES sets the output current in halves of the integrating pump's. The
* output branches scale by whole fingers at the reference's current density,
* so every size copies the reference alike; the DUMP follower stays as it is.

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------

* The cascodes conduct all the time and the switches steer their current to
* OUT or to DUMP, which follows OUT. The cascode drains therefore never jump,
* and an open switch sees almost no voltage across it.
XMP1  XP    PD    VDD   VDD sg13_lv_pmos w={16u*halves} l=1u ng={4*halves} ; XMPR at 2 halves
XMPC  YP    VCP   XP    VDD sg13_lv_pmos w={16u*halves} l=1u ng={4*halves}
XMPUO OUT   UPB   YP    VDD sg13_lv_pmos w={2u*halves} l=0.13u ng=1 ; 50 mV drop at 50 uA a half
XMPUD DUMP  UP    YP    VDD sg13_lv_pmos w={2u*halves} l=0.13u ng=1

XMN1  XN    ND    VSS   VSS sg13_lv_nmos w={40u*halves} l=1u ng={5*halves} ; 80 um2 at 2 halves against random mismatch
XMNC  YN    VCN   XN    VSS sg13_lv_nmos w={40u*halves} l=1u ng={5*halves} ; wide for headroom at OUT = 0.35 V
XMNDO OUT   DN    YN    VSS sg13_lv_nmos w={1.5u*halves} l=0.13u ng=1 ; 30 mV drop at 35 uA a half
XMNDD DUMP  DNB   YN    VSS sg13_lv_nmos w={1.5u*halves} l=0.13u ng=1

* ------------------------------------------------------------------------------
* DUMP follower
* ------------------------------------------------------------------------------

* Two unity-gain amplifiers share DUMP, an NMOS-input one for the top of the
* window and a PMOS-input one for the bottom. They absorb the difference of
* the two dumped currents, and that difference over their gm is the offset
* of DUMP, worth about 9 ps a mV at 6 uA. Both tails therefore take half of
* the current of a two-half output, whatever HALVES is. DUMP holds only while the two branches are steered
* together and slews away during a long one-sided pump.
XMBNA BNA   OUT   BNT   VSS sg13_lv_nmos w=16u   l=2u    ng=2 ; large for a 1 mV random offset
XMBNB DUMP  DUMP  BNT   VSS sg13_lv_nmos w=16u   l=2u    ng=2
XMBNT BNT   ND    VSS   VSS sg13_lv_nmos w=40u   l=1u    ng=5 ; half of XMN1 at 2 halves
XMBPL BNA   BNA   VDD   VDD sg13_lv_pmos w=16u   l=4u    ng=2 ; long L for a low systematic offset
XMBPM DUMP  BNA   VDD   VDD sg13_lv_pmos w=16u   l=4u    ng=2

XMBPA BPA   OUT   BPT   VDD sg13_lv_pmos w=32u   l=2u    ng=4
XMBPB DUMP  DUMP  BPT   VDD sg13_lv_pmos w=32u   l=2u    ng=4
XMBPT BPT   PD    VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=4 ; half of XMP1 at 2 halves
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
