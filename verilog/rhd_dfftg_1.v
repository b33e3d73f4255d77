// Rising-edge D flip-flop with static transmission-gate master and slave latches, written by char/verilog.py from the typical Liberty; do not edit.
`timescale 1ns/1ps
module rhd_dfftg_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  reg IQ;
  wire IQN = ~IQ;

  always @(posedge CLK)
    IQ <= D;
  buf (Q, IQ);

  specify
    // delays at 0.025 ns clock slew and 0.004 pF load; setup and hold at 0.025 ns data and clock slew, the later data edge
    (posedge CLK => (Q +: D)) = (0.1763, 0.1357);
    $setuphold(posedge CLK, D, 0.1371, -0.0248);
  endspecify
endmodule
