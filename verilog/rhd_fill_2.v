// Two-site filler with rails, ties, stripes and straps, with no logic, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_fill_2 ();
endmodule
