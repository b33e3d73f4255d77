* rhd_fill_1
.subckt rhd_fill_1 VDD VSS
.ends
