* inverter with extracted wiring capacitors, as signoff extract writes them
.subckt inv_wires A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
Cw0 A Y 4e-16
Cw1 VDD Y 5e-16
Cw2 A VSS 3e-16
.ends inv_wires
