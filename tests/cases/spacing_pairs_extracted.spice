* spacing_pairs as signoff extracts it, capacitors left out
.subckt spacing_pairs A B C D G1 G2 G3 G4 VDD VSS
X0 VSS G1 A VSS sg13_lv_nmos ad=0.1768p pd=1.72u as=0.1768p ps=1.72u w=0.52u l=0.13u pre_layout=0
X1 B G2 VSS VSS sg13_lv_nmos ad=0.1768p pd=1.72u as=0.0988p ps=0.9u w=0.52u l=0.13u pre_layout=0
X2 VSS G3 C VSS sg13_lv_nmos ad=0.0988p pd=0.9u as=0.1768p ps=1.72u
+ w=0.52u l=0.13u pre_layout=0
X3 D G4 VSS VSS sg13_lv_nmos ad=0.1768p pd=1.72u as=0.1768p ps=1.72u w=0.52u l=0.13u pre_layout=0
.ends spacing_pairs
