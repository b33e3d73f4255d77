// Tie-high cell, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_tiehi (HI);
  output HI;

  assign HI = 1'b1;
endmodule
