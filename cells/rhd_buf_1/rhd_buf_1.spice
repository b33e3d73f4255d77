* rhd_buf_1
.subckt rhd_buf_1 A X VDD VSS
* INPUT STAGE
XN0 Y1 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP0 Y1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
* OUTPUT STAGE
XN1 X Y1 VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP1 X Y1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
