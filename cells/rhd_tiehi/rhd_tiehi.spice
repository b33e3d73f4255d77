* rhd_tiehi
.subckt rhd_tiehi HI VDD VSS
* GATE AND DRAIN TIED: holds N at VSS
XN0 N N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 HI N VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
