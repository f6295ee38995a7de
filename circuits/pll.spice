* ------------------------------------------------------------------------------
* pll.spice    Pitvane top level
* ------------------------------------------------------------------------------

.include pfd.spice
.include pumps.spice
.include filter.spice
.include preset.spice
.include vco.spice
.include d2s.spice
.include mmd.spice
.include clkgate.spice
.include vcmp.spice

.subckt pll REF CLK TCLK FB P0 P1 P2 P3 EXT B0 B1 C0 C1 C2 C3 C4 C5 PRESET TRACK DRST HOLD
+ TCLK_EN CMP VDD VSS

* phase detector
XPFD REF FB HOLD UP UPB DN DNB VDD VSS pfd

* charge pumps
XPUMPS UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS pumps

* filter and preset
XFILTER VCTRL VBP VDD filter
XPRESET PRESET TRACK C0 C1 C2 C3 C4 C5 VCTRL VBP TAP VDD VSS preset

* comparator of VCTRL against the tap, clocked by REF only while TRACK is high
XCKAND CMPCLK REF TRACK VDD VSS sg13g2_and2_1
XCMP CMPCLK VCTRL TAP CMP VDD VSS vcmp

* Divider restart retimed to REF. The logic raises DRST one reference cycle
* before the release edge and drops it just after, so the divider sees DRST
* only in that cycle's low half, and the restart ends on REF's rise by one
* gate delay. With REF stopped low DRST passes straight through.
XRETIME RESTART REF DRST VDD VSS sg13g2_nor2b_2

* oscillator, buffer, divider and tile clock gate
XVCO VCTRL VBP VBN B0 B1 OUTP OUTN VDD VSS vco
XBUF OUTP OUTN CLK VDD VSS d2s
XDIV CLK P0 P1 P2 P3 EXT RESTART FB VDD VSS mmd
XGATE CLK TCLK_EN TCLK VDD VSS clkgate

* wire loads between blocks
XWUP   UP    VSS cparasitic c=3f
XWUPB  UPB   VSS cparasitic c=3f
XWDN   DN    VSS cparasitic c=3f
XWDNB  DNB   VSS cparasitic c=3f
XWCTRL VCTRL VSS cparasitic c=15f
XWVBP  VBP   VSS cparasitic c=15f
XWVBN  VBN   VSS cparasitic c=15f
XWOUTP OUTP  VSS cparasitic c=4f
XWOUTN OUTN  VSS cparasitic c=4f
XWCLK  CLK   VSS cparasitic c=6f
XWTCLK TCLK  VSS cparasitic c=4f
XWFB   FB    VSS cparasitic c=4f
XWCCK  CMPCLK VSS cparasitic c=3f
XWTAP  TAP   VSS cparasitic c=10f
XWCMP  CMP   VSS cparasitic c=3f
XWRST  RESTART VSS cparasitic c=4f

.ends pll
