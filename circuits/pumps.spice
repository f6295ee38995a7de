* ------------------------------------------------------------------------------
* pumps.spice    Integrating and proportional charge pumps
* ------------------------------------------------------------------------------

.include pumpref.spice
.include chargepump.spice

.subckt pumps UP UPB DN DNB VCTRL VBP VBN B1 VDD VSS

* ------------------------------------------------------------------------------
* Reference and outputs
* ------------------------------------------------------------------------------

XREF    VBN PD VCP VCN ND VDD VSS pumpref

* Frequency rises as VCTRL falls, so the PFD's UP drives the outputs' sinking
* side. The ring answers VBP alone with 0.25 to 0.45 of its gain to VCTRL,
* so the proportional path takes two outputs, and a third in bands 0 and 1.
* Every output keeps its own DUMP follower, so each is the cell that the
* mismatch sweep and the model's fit measure. A shared follower would need
* tails sized for the sum of the outputs, which draws the same current.
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump
XPUMPP2 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump
XPUMPP3 DN3 DNB3 UP3 UPB3 VBP   PD VCP VCN ND VDD VSS chargepump

* ------------------------------------------------------------------------------
* Band gate of the third proportional pump
* ------------------------------------------------------------------------------

* Bands 0 and 1 carry the most ring load, which leaves their damping about
* two thirds of that in bands 2 and 3. With B1 high the third output's
* switches rest on DUMP, so it stays biased and never floats a node, and its
* pulses come one gate later than the other outputs', which moves no net
* charge.
XINVB   B1N  B1   VDD VSS sg13g2_inv_1
XNANDU  UPB3 UP   B1N VDD VSS sg13g2_nand2_1
XINVU   UP3  UPB3 VDD VSS sg13g2_inv_1
XNANDD  DNB3 DN   B1N VDD VSS sg13g2_nand2_1
XINVD   DN3  DNB3 VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWB1   B1N  VSS cparasitic c=1f
XCWU3   UP3  VSS cparasitic c=3f
XCWUB3  UPB3 VSS cparasitic c=3f
XCWD3   DN3  VSS cparasitic c=3f
XCWDB3  DNB3 VSS cparasitic c=3f

.ends pumps
