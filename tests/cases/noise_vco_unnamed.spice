* Flat vco whose second stage outputs lost their names
.subckt vco VCTRL VBP VBN B0 B1 OUTP OUTN VDD VSS
M1 A1N OUTN TAIL1 VSS sg13_lv_nmos w=32u l=0.2u
M2 A1P OUTP TAIL1 VSS sg13_lv_nmos w=32u l=0.2u
M3 net17 A1P TAIL2 VSS sg13_lv_nmos w=32u l=0.2u
M4 net18 A1N TAIL2 VSS sg13_lv_nmos w=32u l=0.2u
* A2P and A2N were the names here
M5 OUTN net18 TAIL3 VSS sg13_lv_nmos w=32u l=0.2u
M6 OUTP net17 TAIL3 VSS sg13_lv_nmos w=32u l=0.2u
.ends vco
.subckt other A2P A2N
.ends other
