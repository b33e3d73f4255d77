// Inverter, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    // rise and fall at 0.025 ns input slew and 0.004 pF load
    (A => Y) = (0.0320, 0.0305);
  endspecify
endmodule
