* pumps block with one output's cascode biases crossed
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XREF    VBN PD VCP VCN ND VDD VSS pumpref
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCN VCP ND VDD VSS chargepump
XPUMPP2 DN3 DNB3 UP3 UPB3 VBP   PD VCP VCN ND VDD VSS chargepump
.ends pumps
