* inverter whose wiring capacitor has no value
.subckt inv_wires A Y VDD VSS
Cw0 A Y
.ends inv_wires
