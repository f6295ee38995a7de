* pumps block whose integrating output passes the band-3 gate
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XREF    VBN PD VCP VCN ND VDD VSS pumpref
XPUMPI  DN2 DNB2 UP2 UPB2 VCTRL PD VCP VCN ND VDD VSS chargepump
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump
.ends pumps
