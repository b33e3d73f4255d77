* tie-high cell in the kit's extracted form
.subckt tiehi_case HI VDD VSS
X0 N N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X1 HI N VDD VDD sg13_lv_pmos w=1.24u l=0.13u
.ends tiehi_case
