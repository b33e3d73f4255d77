// Row-end tap that closes both guard rings, with no logic, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_tap ();
endmodule
