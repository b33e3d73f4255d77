// Routed block of the rhd row cells: a shift register with buffered and inverted outputs, two tied flip-flops, two prescalers and a divider.
module rhd_block (clk, d, q, qn, high, low, sixth, half);
  input clk;
  input d;
  output q;
  output qn;
  output high;
  output low;
  output sixth;
  output half;

  wire [3:0] stage;
  wire tie_high;
  wire tie_low;
  wire held_high;
  wire held_low;
  wire third;
  wire halved;

  // SHIFT REGISTER
  rhd_dfftg_1 chain0 (.CLK(clk), .D(d), .Q(stage[0]));
  rhd_dfftg_1 chain1 (.CLK(clk), .D(stage[0]), .Q(stage[1]));
  rhd_dfftg_1 chain2 (.CLK(clk), .D(stage[1]), .Q(stage[2]));
  rhd_dfftg_1 chain3 (.CLK(clk), .D(stage[2]), .Q(stage[3]));

  // OUTPUTS
  rhd_buf_1 q_buffer (.A(stage[3]), .X(q));
  rhd_inv_1 qn_inverter (.A(stage[3]), .Y(qn));

  // TIES
  rhd_tiehi high_tie (.HI(tie_high));
  rhd_dfftg_1 high_flop (.CLK(clk), .D(tie_high), .Q(held_high));
  rhd_buf_1 high_buffer (.A(held_high), .X(high));

  rhd_tielo low_tie (.LO(tie_low));
  rhd_dfftg_1 low_flop (.CLK(clk), .D(tie_low), .Q(held_low));
  rhd_buf_1 low_buffer (.A(held_low), .X(low));

  // DIVIDERS, one prescaler held in each mode by a tie
  rhd_presc23_1 by_three (.CLK(clk), .MC(tie_high), .Q(third));
  rhd_div2_1 divider (.CLK(third), .Q(sixth));
  rhd_presc23_1 by_two (.CLK(clk), .MC(tie_low), .Q(halved));
  rhd_buf_1 half_buffer (.A(halved), .X(half));
endmodule
