* pumps block of full pump copies, each with its own reference
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XPUMPI  DN  DNB  UP  UPB  VCTRL VBN VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   VBN VDD VSS chargepump
XPUMPP2 DN3 DNB3 UP3 UPB3 VBP   VBN VDD VSS chargepump
.ends pumps
