* four fingers of one pair device, two turned round, and an edge finger
.subckt pair OUT IN TAIL VDD VSS
X0 OUT IN TAIL VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X1 TAIL IN OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X2 OUT IN TAIL VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X3 OUT IN TAIL VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X4 OUT OUT VDD VDD sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.26u pre_layout=0
X5 OUT VSS cap_cmim l=7.9u w=7.9u
Cw0 OUT VSS 1.5e-14
.ends pair
