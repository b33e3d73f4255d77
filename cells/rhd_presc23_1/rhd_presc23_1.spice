* rhd_presc23_1
.subckt rhd_presc23_1 CLK MC Q VDD VSS
* FIRST FLIP-FLOP, FIRST STAGE: A1 = not (S1 or (N2 and MC)) while CLK is low
XP0 P1 N2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP1 P1 MC VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP2 P2 S1 P1 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP3 A1 CLK P2 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN0 A1 S1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN1 A1 N2 N1 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN2 N1 MC VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
* FIRST FLIP-FLOP, SECOND STAGE: B1 precharged while CLK is low, B1 = not A1 while CLK is high
XP4 B1 CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN3 B1 A1 M1 VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN4 M1 CLK VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* FIRST FLIP-FLOP, THIRD STAGE: S1 = not B1 while CLK is high, the first state bit
XP5 S1 B1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN5 S1 CLK R1 VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN6 R1 B1 VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* SECOND FLIP-FLOP, FIRST STAGE: A2 = not S1 while CLK is low
XP6 P3 S1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XP7 A2 CLK P3 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN7 A2 S1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
* SECOND FLIP-FLOP, SECOND STAGE
XP8 B2 CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN8 B2 A2 M2 VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN9 M2 CLK VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* SECOND FLIP-FLOP, THIRD STAGE: S2, the second state bit
XP9 S2 B2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN10 S2 CLK R2 VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XN11 R2 B2 VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
* KEEPERS, hold S1 and S2 high while CLK is low and Q, N2 are low
XP12 K1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP13 S1 Q K1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP14 K2 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP15 S2 N2 K2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* N2 = not S2, static, into the first stage of the first flip-flop
XN12 N2 S2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP10 N2 S2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
* OUTPUT: Q = not S1
XN13 Q S1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP11 Q S1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
