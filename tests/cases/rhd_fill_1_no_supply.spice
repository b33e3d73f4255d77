* rhd_fill_1 with its supply ports swapped out
.subckt rhd_fill_1 VPWR VGND
.ends rhd_fill_1
