* ------------------------------------------------------------------------------
* vcmp.spice    Clocked comparator of VCTRL against the preset tap
* ------------------------------------------------------------------------------

.subckt vcmp CLK INP INN OUT VDD VSS

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------

XCKP  CLKB  CLK   VDD   VDD sg13_lv_pmos w=4u    l=0.13u ng=1 ; drives the latch
XCKN  CLKB  CLK   VSS   VSS sg13_lv_nmos w=2u    l=0.13u ng=1

* Each CLK pulse charges EN, and the long NMOS drains it while CLK is low. EN
* stays above 1.0 V through a 10 ns low phase at every corner, so the
* preamplifier stays on while CLK runs, and it turns off 30 to 90 ns after
* CLK stops. The first pulse after an idle spell only wakes it, so that
* decision is not valid.
XENP  EN    CLKB  VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XENN  EN    CLKB  VSS   VSS sg13_lv_nmos w=0.15u l=10u   ng=1 ; about 1 uA
XENC  EN    VSS   cap_cmim w=10u l=10u
XEBP  ENB   EN    VDD   VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XEBN  ENB   EN    VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XONP  ON    ENB   VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XONN  ON    ENB   VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* About 15 uA through the diode while ON is high. Off, XBU holds PB at VDD,
* because the leakage of XBS would otherwise reach the tails through the
* mirror (0.24 uA at fast and 125 C).
XBD   PB    PB    VDD   VDD sg13_lv_pmos w=2u    l=1u    ng=1
XBR   PB    REF   VSS   rppd w=0.5u l=57u                  ; 30 kohm
XBS   REF   ON    VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XBU   PB    ON    VDD   VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* The pair sets the offset, 0.4 mV random at 64 um2 each. XT1 is mostly in
* triode, so the stage takes 25 to 65 uA over the corners and the span, for
* a gain of about 3. The loads are wide, because 0.3 % between them is
* 0.1 mV at the input.
XT1   S1    PB    VDD   VDD sg13_lv_pmos w=10u   l=1u    ng=1
XI1P  O1P   INP   S1    VDD sg13_lv_pmos w=64u   l=1u    ng=16
XI1N  O1N   INN   S1    VDD sg13_lv_pmos w=64u   l=1u    ng=16
XL1P  O1P   VSS   VSS   rppd w=2u l=57u                  ; 7.5 kohm
XL1N  O1N   VSS   VSS   rppd w=2u l=57u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* O2P rises above O2N when INP is above INN, by about 12 mV for 1 mV at tt.
* The stage keeps the latch's own offset and kickback off the first, and
* the two settle a 10 mV step on INN to 0.1 mV in about 10 ns.
XT2   S2    PB    VDD   VDD sg13_lv_pmos w=4u    l=1u    ng=1
XI2P  O2P   O1P   S2    VDD sg13_lv_pmos w=12u   l=1u    ng=3
XI2N  O2N   O1N   S2    VDD sg13_lv_pmos w=12u   l=1u    ng=3
XL2P  O2P   VSS   VSS   rppd w=1u l=114u                 ; 30 kohm
XL2N  O2N   VSS   VSS   rppd w=1u l=114u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* PMOS-input StrongARM, reset low while CLK is low. LP rises when O2P is
* above O2N.
XLT   TAIL  CLKB  VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=1
XLIP  XN    O2P   TAIL  VDD sg13_lv_pmos w=4u    l=0.5u  ng=1
XLIN  XP    O2N   TAIL  VDD sg13_lv_pmos w=4u    l=0.5u  ng=1
XLCP  LN    LP    XN    VDD sg13_lv_pmos w=4u    l=0.5u  ng=1
XLCN  LP    LN    XP    VDD sg13_lv_pmos w=4u    l=0.5u  ng=1
XLRP  LN    LP    VSS   VSS sg13_lv_nmos w=4u    l=0.5u  ng=1 ; 0.5 um against offset
XLRN  LP    LN    VSS   VSS sg13_lv_nmos w=4u    l=0.5u  ng=1
XLZ1  LN    CLKB  VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XLZ2  LP    CLKB  VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XLZ3  XN    CLKB  VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XLZ4  XP    CLKB  VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* LP and LN rise together by up to 0.5 V before one of them regenerates, so
* the set and reset inverters switch near 0.7 V (weak NMOS).
XSIP  SB    LP    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XSIN  SB    LP    VSS   VSS sg13_lv_nmos w=0.3u  l=0.5u  ng=1
XRIP  RB    LN    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XRIN  RB    LN    VSS   VSS sg13_lv_nmos w=0.3u  l=0.5u  ng=1

* OUT = nand(SB, QB), QB = nand(RB, OUT)
XQ1P  OUT   SB    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XQ2P  OUT   QB    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XQ1N  OUT   SB    Q1    VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XQ2N  Q1    QB    VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XQ3P  QB    RB    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XQ4P  QB    OUT   VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XQ3N  QB    RB    Q2    VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XQ4N  Q2    OUT   VSS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XWCK  CLKB  VSS   cparasitic c=2f
XWEN  EN    VSS   cparasitic c=1f
XWON  ON    VSS   cparasitic c=1f
XWPB  PB    VSS   cparasitic c=2f
XWS1  S1    VSS   cparasitic c=2f
XW1P  O1P   VSS   cparasitic c=2f
XW1N  O1N   VSS   cparasitic c=2f
XW2P  O2P   VSS   cparasitic c=1f
XW2N  O2N   VSS   cparasitic c=1f
XWLP  LP    VSS   cparasitic c=1f
XWLN  LN    VSS   cparasitic c=1f
XWQB  QB    VSS   cparasitic c=0.5f

.ends vcmp
