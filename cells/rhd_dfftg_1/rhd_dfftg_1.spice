* rhd_dfftg_1
.subckt rhd_dfftg_1 CLK D Q VDD VSS
* CLOCK AND DATA INVERTERS
XN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP0 CLKB CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN1 DB D VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP1 DB D VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* MASTER, transparent while CLK is low
XN2 DB CLKB M VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP2 DB CLK M VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN3 MB M VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP3 MB M VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN4 MF MB VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP4 MF MB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN5 MF CLK M VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP5 MF CLKB M VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* SLAVE, transparent while CLK is high
XN6 MB CLK S VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP6 MB CLKB S VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN7 SB S VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP7 SB S VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN8 SF SB VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP8 SF SB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN9 SF CLKB S VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP9 SF CLK S VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* OUTPUT
XN10 Q SB VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XP10 Q SB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
