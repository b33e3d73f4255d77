* TSPC divide-by-2 for the characteriser's tests, in the kit's device form
.subckt div2_case CLK Q VDD VSS
* FIRST STAGE
XP0 PA QB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1 A CLK PA VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN0 A QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* SECOND STAGE
XP2 B CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 B A NB VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN2 NB CLK VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* THIRD STAGE
XP3 QB B VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN3 QB CLK NQ VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN4 NQ B VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* OUTPUT
XN5 Q QB VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP4 Q QB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends
