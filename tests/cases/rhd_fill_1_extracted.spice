* rhd_fill_1 as signoff extract writes it, without parasitics
.subckt rhd_fill_1 VDD VSS
.ends rhd_fill_1
