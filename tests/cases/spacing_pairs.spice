* spacing_pairs
.subckt spacing_pairs A B C D G1 G2 G3 G4 VDD VSS
XN0 A G1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN1 B G2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN2 C G3 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN3 D G4 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
.ends
