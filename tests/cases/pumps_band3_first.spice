* pumps block with the band-3 gated output listed first, at other sizes
.subckt pumps UP UPB DN DNB VCTRL VBP VBN B0 B1 VDD VSS
XREF    VBN PD VCP VCN ND VDD VSS pumpref
XPUMPP2 DN2 DNB2 UP2 UPB2 VBP   PD VCP VCN ND VDD VSS chargepump halves=2 ; off in band 3
XPUMPI  DN  DNB  UP  UPB  VCTRL PD VCP VCN ND VDD VSS chargepump halves=4
XPUMPP1 DN  DNB  UP  UPB  VBP   PD VCP VCN ND VDD VSS chargepump halves=6
.ends pumps
