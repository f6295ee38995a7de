* ------------------------------------------------------------------------------
* pumps.spice    Integrating and proportional charge pumps
* ------------------------------------------------------------------------------

.include chargepump.spice

.subckt pumps UP UPB DN DNB VCTRL VBP VBN B1 VDD VSS

* ------------------------------------------------------------------------------
* Pumps
* ------------------------------------------------------------------------------

* Frequency rises as VCTRL falls, so the PFD's UP drives the pumps' sinking
* side. The ring answers VBP alone with 0.25 to 0.45 of its gain to VCTRL,
* so the proportional path takes two pumps, and a third in bands 0 and 1.
XPUMPI  DN  DNB  UP  UPB  VCTRL VBN VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   VBN VDD VSS chargepump
XPUMPP2 DN  DNB  UP  UPB  VBP   VBN VDD VSS chargepump
XPUMPP3 DN3 DNB3 UP3 UPB3 VBP   VBN VDD VSS chargepump

* ------------------------------------------------------------------------------
* Band gate of the third proportional pump
* ------------------------------------------------------------------------------

* Bands 0 and 1 carry the most ring load, which leaves their damping about
* two thirds of that in bands 2 and 3. With B1 high the third pump's switches
* rest on DUMP, so it stays biased and never floats a node, and its pulses
* come one gate later than the other pumps', which moves no net charge.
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
