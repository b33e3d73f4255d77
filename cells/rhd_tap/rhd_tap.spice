* rhd_tap
.subckt rhd_tap VDD VSS
.ends
