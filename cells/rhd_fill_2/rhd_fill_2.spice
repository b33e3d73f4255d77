* rhd_fill_2
.subckt rhd_fill_2 VDD VSS
.ends
