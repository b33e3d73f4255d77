// Inverter of the rhd library.
`timescale 1ns/1ps
module rhd_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
