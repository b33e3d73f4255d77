// Tie-low cell, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_tielo (LO);
  output LO;

  assign LO = 1'b0;
endmodule
