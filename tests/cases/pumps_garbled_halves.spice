* pumps block with an output size that is not a count of halves
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XREF    VBN PD VCP VCN ND VDD VSS pumpref
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump halves=1.5
.ends pumps
