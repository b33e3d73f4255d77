* two-input NAND and a two-finger inverter in kit form
.subckt nand2_case A B Y VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y B net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

.subckt inv_fingers_case A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos
+ w=2.24u l=0.13u ng=2
.ends
