// Buffer, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_buf_1 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    // rise and fall at 0.025 ns input slew and 0.004 pF load
    (A => X) = (0.0614, 0.0710);
  endspecify
endmodule
