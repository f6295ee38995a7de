* pumps block with UP on an output's sourcing side
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XREF    VBN PD VCP VCN ND VDD VSS pumpref
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump
XPUMPP1 UP  UPB  DN  DNB  VBP   PD VCP VCN ND VDD VSS chargepump
.ends pumps
