* rhd_fill_4
.subckt rhd_fill_4 VDD VSS
.ends
