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

.subckt pll REF CLK TCLK FB P0 P1 P2 P3 EXT B0 B1 PRESET HOLD TCLK_EN VDD VSS

* phase detector
XPFD REF FB HOLD UP UPB DN DNB VDD VSS pfd

* charge pumps
XPUMPS UP UPB DN DNB VCTRL VBP VBN B1 VDD VSS pumps

* filter and preset
XFILTER VCTRL VBP VDD filter
XPRESET PRESET VCTRL VBP VDD VSS preset

* oscillator, buffer, divider and tile clock gate
XVCO VCTRL VBP VBN B0 B1 OUTP OUTN VDD VSS vco
XBUF OUTP OUTN CLK VDD VSS d2s
XDIV CLK P0 P1 P2 P3 EXT FB VDD VSS mmd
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

.ends pll
