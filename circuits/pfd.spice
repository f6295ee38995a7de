* ------------------------------------------------------------------------------
* pfd.spice    Nine-NAND tri-state phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd REF FB HOLD UP UPB DN DNB VDD VSS

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------

* The NAND detector acts on falling edges, so the inputs are inverted to make
* the rising edges of REF and FB active.
XMRIP REFB  REF   VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ; 2:1 for equal edges
XMRIN REFB  REF   VSS   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMFIP FBB   FB    VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMFIN FBB   FB    VSS   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference side
* ------------------------------------------------------------------------------

* N1 = nand(REFB, N4)
XMA1P N1    REFB  VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1 ; three times minimum against mismatch
XMA2P N1    N4    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMA1N N1    REFB  A1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1 ; stack of two
XMA2N A1    N4    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* N2 = nand(N1, N3)
XMB1P N2    N1    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMB2P N2    N3    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMB1N N2    N1    B1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMB2N B1    N3    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* N3 = nand(N2, RD)
XMC1P N3    N2    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMC2P N3    RD    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMC1N N3    N2    C1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMC2N C1    RD    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* N4 = nand(N1, N2, RD), low while UP is asserted
XMD1P N4    N1    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1 ; sharp end of the pulse
XMD2P N4    N2    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMD3P N4    RD    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMD1N N4    N1    D1    VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1 ; stack of three
XMD2N D1    N2    D2    VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1
XMD3N D2    RD    VSS   VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Feedback side
* ------------------------------------------------------------------------------

* M1 = nand(FBB, M4)
XME1P M1    FBB   VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1 ; mirror of the reference side
XME2P M1    M4    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XME1N M1    FBB   E1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XME2N E1    M4    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* M2 = nand(M1, M3)
XMF1P M2    M1    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMF2P M2    M3    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMF1N M2    M1    F1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMF2N F1    M3    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* M3 = nand(M2, RD)
XMG1P M3    M2    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMG2P M3    RD    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMG1N M3    M2    G1    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMG2N G1    RD    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* M4 = nand(M1, M2, RD), low while DN is asserted
XMH1P M4    M1    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMH2P M4    M2    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMH3P M4    RD    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMH1N M4    M1    H1    VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1
XMH2N H1    M2    H2    VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1
XMH3N H2    RD    VSS   VSS sg13_lv_nmos w=3.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* RA = nand(N1, N2, M1, M2)
XMR1P RA    N1    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMR2P RA    N2    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMR3P RA    M1    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMR4P RA    M2    VDD   VDD sg13_lv_pmos w=1.8u  l=0.13u ng=1
XMR1N RA    N1    R1    VSS sg13_lv_nmos w=4.8u  l=0.13u ng=1 ; stack of four
XMR2N R1    N2    R2    VSS sg13_lv_nmos w=4.8u  l=0.13u ng=1
XMR3N R2    M1    R3    VSS sg13_lv_nmos w=4.8u  l=0.13u ng=1
XMR4N R3    M2    VSS   VSS sg13_lv_nmos w=4.8u  l=0.13u ng=1

* Three inverters stretch the reset, so both pumps conduct together for about
* 185 ps at tt (120 ps fast, 270 ps slow) and there is no dead zone.
XMS1P S1    RA    VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ; delay stage
XMS1N S1    RA    VSS   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMS2P S2    S1    VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMS2N S2    S1    VSS   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMS3P RH    S2    VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMS3N RH    S2    VSS   VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1

* RD = nor(RH, HOLD), low while the detector is reset or held
XMT1P T1    RH    VDD   VDD sg13_lv_pmos w=7.2u  l=0.13u ng=1 ; stack of two PMOS
XMT2P RD    HOLD  T1    VDD sg13_lv_pmos w=7.2u  l=0.13u ng=1
XMT1N RD    RH    VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1 ; drives six gates
XMT2N RD    HOLD  VSS   VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* UP passes three inverters and UPB a transmission gate and two, so the pair
* crosses together at the switches of both pumps (DN likewise). Every stage
* but the last is three times its first size, since random skew between
* these paths was the largest part of the static phase error at slow.
XMU1P U1    N4    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1 ; wide against mismatch, not for taper
XMU1N U1    N4    VSS   VSS sg13_lv_nmos w=1.8u  l=0.13u ng=1
XMU2P U2    U1    VDD   VDD sg13_lv_pmos w=9u    l=0.13u ng=1
XMU2N U2    U1    VSS   VSS sg13_lv_nmos w=4.5u  l=0.13u ng=1
XMU3P UP    U2    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=2 ; drives the switches of both pumps
XMU3N UP    U2    VSS   VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMUTP UT    VSS   N4    VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1 ; delay matched to XMU1P/XMU1N
XMUTN UT    VDD   N4    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMU4P U4    UT    VDD   VDD sg13_lv_pmos w=9u    l=0.13u ng=1
XMU4N U4    UT    VSS   VSS sg13_lv_nmos w=4.5u  l=0.13u ng=1
XMU5P UPB   U4    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=2
XMU5N UPB   U4    VSS   VSS sg13_lv_nmos w=4u    l=0.13u ng=2

XMW1P W1    M4    VDD   VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMW1N W1    M4    VSS   VSS sg13_lv_nmos w=1.8u  l=0.13u ng=1
XMW2P W2    W1    VDD   VDD sg13_lv_pmos w=9u    l=0.13u ng=1
XMW2N W2    W1    VSS   VSS sg13_lv_nmos w=4.5u  l=0.13u ng=1
XMW3P DN    W2    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=2
XMW3N DN    W2    VSS   VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMWTP WT    VSS   M4    VDD sg13_lv_pmos w=3.6u  l=0.13u ng=1
XMWTN WT    VDD   M4    VSS sg13_lv_nmos w=2.4u  l=0.13u ng=1
XMW4P W4    WT    VDD   VDD sg13_lv_pmos w=9u    l=0.13u ng=1
XMW4N W4    WT    VSS   VSS sg13_lv_nmos w=4.5u  l=0.13u ng=1
XMW5P DNB   W4    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=2
XMW5N DNB   W4    VSS   VSS sg13_lv_nmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWN1 N1    VSS   cparasitic c=1f
XCWN2 N2    VSS   cparasitic c=1f
XCWN3 N3    VSS   cparasitic c=0.5f
XCWN4 N4    VSS   cparasitic c=1.5f
XCWM1 M1    VSS   cparasitic c=1f
XCWM2 M2    VSS   cparasitic c=1f
XCWM3 M3    VSS   cparasitic c=0.5f
XCWM4 M4    VSS   cparasitic c=1.5f
XCWRA RA    VSS   cparasitic c=1f
XCWS1 S1    VSS   cparasitic c=0.5f
XCWS2 S2    VSS   cparasitic c=0.5f
XCWRH RH    VSS   cparasitic c=0.5f
XCWRD RD    VSS   cparasitic c=2f
XCWU1 U1    VSS   cparasitic c=0.5f
XCWU2 U2    VSS   cparasitic c=1f
XCWUT UT    VSS   cparasitic c=0.5f
XCWU4 U4    VSS   cparasitic c=1f
XCWW1 W1    VSS   cparasitic c=0.5f
XCWW2 W2    VSS   cparasitic c=1f
XCWWT WT    VSS   cparasitic c=0.5f
XCWW4 W4    VSS   cparasitic c=1f

.ends pfd
