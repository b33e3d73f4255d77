// TSPC divide-by-2, rising edge, no reset; the power-up state is declared to signoff with start, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_div2_1 (CLK, Q);
  input CLK;
  output Q;
  parameter START = 1'b0;          // IQ at power-up; 0 is the declared start, QB at vdd
  reg IQ;
  wire IQN = ~IQ;

  initial IQ = START;
  always @(posedge CLK)
    IQ <= IQN;
  buf (Q, IQ);

  specify
    // delays at 0.025 ns clock slew and 0.004 pF load
    (posedge CLK => (Q : IQN)) = (0.0926, 0.1490);
  endspecify
endmodule
