* Flat vco whose ring nets keep their schematic names
.subckt vco VCTRL VBP VBN B0 B1 OUTP OUTN VDD VSS
M1 A1N OUTN TAIL1 VSS sg13_lv_nmos w=32u l=0.2u
M2 A1P OUTP TAIL1 VSS sg13_lv_nmos w=32u l=0.2u
M3 A2N A1P TAIL2 VSS sg13_lv_nmos w=32u l=0.2u
M4 A2P A1N TAIL2 VSS sg13_lv_nmos w=32u l=0.2u
M5 OUTN A2P TAIL3 VSS sg13_lv_nmos w=32u l=0.2u
M6 OUTP A2N TAIL3 VSS sg13_lv_nmos w=32u l=0.2u
.ends vco
