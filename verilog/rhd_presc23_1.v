// TSPC divide-by-2/3 prescaler, rising edge, MC high divides by 3, no reset; the power-up state is declared to signoff with start, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_presc23_1 (CLK, MC, Q);
  input CLK;
  input MC;
  output Q;
  // {IS1, IS2} at power-up. The cell has no reset and can power up in any state; the default is state 0,
  // the start declared to signoff (S1 at 0, S2 at 0).
  parameter [1:0] START = 2'b00;
  reg IS1, IS2;

  initial {IS1, IS2} = START;

  always @(posedge CLK)
    case ({MC, IS1, IS2})
      3'b000: {IS1, IS2} <= 2'b11;
      3'b001: {IS1, IS2} <= 2'b11;
      3'b010: {IS1, IS2} <= 2'b00;
      3'b011: {IS1, IS2} <= 2'b00;
      3'b100: {IS1, IS2} <= 2'b01;
      3'b101: {IS1, IS2} <= 2'b11;
      3'b110: {IS1, IS2} <= 2'b00;
      3'b111: {IS1, IS2} <= 2'b00;
      default: {IS1, IS2} <= 2'bxx;
    endcase
  assign Q = ~IS1;

  specify
    // delays at 0.025 ns clock slew and 0.004 pF load; setup and hold at 0.025 ns slews, the later edge
    (posedge CLK => (Q : IS1)) = (0.1242, 0.1695);
    $setuphold(posedge CLK, MC, 0.1412, 0.0181);
  endspecify
endmodule
