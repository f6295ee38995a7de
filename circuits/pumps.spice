* ------------------------------------------------------------------------------
* pumps.spice    Integrating and proportional charge pumps
* ------------------------------------------------------------------------------

.include pumpref.spice
.include chargepump.spice

.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS

* ------------------------------------------------------------------------------
* Reference and outputs
* ------------------------------------------------------------------------------

XREF    VBN PD VCP VCN ND VDD VSS pumpref

* Frequency rises as VCTRL falls, so the PFD's UP drives the outputs' sinking
* side. The ring answers VBP alone with 0.27 to 0.39 of its gain to VCTRL in
* bands 0 to 2 and 0.39 to 0.57 in band 3, the most with slow devices at
* -40 C, so the proportional path takes five halves of the integrating
* current in bands 0 and 1, which carry the most ring load, four in band 2
* and three in band 3, which keeps every bandwidth under 5 MHz. Every output
* keeps its own DUMP follower, so each is the cell that the mismatch sweep
* and the model's fit measure. A shared follower would need tails sized for
* the sum of the outputs, which draws the same current.
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump halves=2
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump halves=3 ; every band
XPUMPP2 DN2 DNB2 UP2 UPB2 VBP   PD VCP VCN ND VDD VSS chargepump halves=1 ; off in band 3
XPUMPP3 DN3 DNB3 UP3 UPB3 VBP   PD VCP VCN ND VDD VSS chargepump halves=1 ; bands 0 and 1

* ------------------------------------------------------------------------------
* Band gates of the second and third proportional pumps
* ------------------------------------------------------------------------------

* With its gate low an output's switches rest on DUMP, so it stays biased and
* never floats a node, and its pulses come one gate later than the other
* outputs', which moves no net charge. The second output is off in band 3,
* where B0 and B1 are both high; the third is off while B1 is high.
XNANDB  B3N  B0   B1  VDD VSS sg13g2_nand2_1
XNANDU2 UPB2 UP   B3N VDD VSS sg13g2_nand2_1
XINVU2  UP2  UPB2 VDD VSS sg13g2_inv_1
XNANDD2 DNB2 DN   B3N VDD VSS sg13g2_nand2_1
XINVD2  DN2  DNB2 VDD VSS sg13g2_inv_1

XINVB   B1N  B1   VDD VSS sg13g2_inv_1
XNANDU  UPB3 UP   B1N VDD VSS sg13g2_nand2_1
XINVU   UP3  UPB3 VDD VSS sg13g2_inv_1
XNANDD  DNB3 DN   B1N VDD VSS sg13g2_nand2_1
XINVD   DN3  DNB3 VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWB3   B3N  VSS cparasitic c=1f
XCWU2   UP2  VSS cparasitic c=3f
XCWUB2  UPB2 VSS cparasitic c=3f
XCWD2   DN2  VSS cparasitic c=3f
XCWDB2  DNB2 VSS cparasitic c=3f
XCWB1   B1N  VSS cparasitic c=1f
XCWU3   UP3  VSS cparasitic c=3f
XCWUB3  UPB3 VSS cparasitic c=3f
XCWD3   DN3  VSS cparasitic c=3f
XCWDB3  DNB3 VSS cparasitic c=3f

.ends pumps
