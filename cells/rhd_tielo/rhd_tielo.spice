* rhd_tielo
.subckt rhd_tielo LO VDD VSS
* GATE AND DRAIN TIED: holds P at VDD
XP0 P P VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN0 LO P VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
.ends
