* rhd_div2_1
.subckt rhd_div2_1 CLK Q VDD VSS
* FIRST STAGE, A = not QB while CLK is low
XP0 PA QB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1 A CLK PA VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN0 A QB VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
* SECOND STAGE, B precharged while CLK is low, B = not A while CLK is high
XP2 B CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN1 B A NB VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN2 NB CLK VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* THIRD STAGE, QB = not B while CLK is high, fed back to the first stage
XP3 QB B VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN3 QB CLK NQ VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN4 NQ B VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* KEEPER, holds QB high while CLK is low and Q is low
XP5 QB CLK K VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP6 K Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* OUTPUT
XN5 Q QB VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP4 Q QB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
