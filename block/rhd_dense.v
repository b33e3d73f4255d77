// Dense routing trial of the rhd row cells: eight flip-flop chains that cross over and branch, at over 60% utilisation.
module rhd_dense (clk, d, q, high, low);
  input clk;
  input d;
  output [7:0] q;
  output high;
  output low;

  wire [13:0] stage0, stage1, stage2, stage3, stage4, stage5, stage6, stage7;
  wire tie_high, tie_low, held_high, held_low;

  // CHAIN 0
  rhd_dfftg_1 flop0_0 (.CLK(clk), .D(d), .Q(stage0[0]));
  rhd_dfftg_1 flop0_1 (.CLK(clk), .D(stage0[0]), .Q(stage0[1]));
  rhd_dfftg_1 flop0_2 (.CLK(clk), .D(stage4[1]), .Q(stage0[2]));
  rhd_dfftg_1 flop0_3 (.CLK(clk), .D(stage0[2]), .Q(stage0[3]));
  rhd_dfftg_1 flop0_4 (.CLK(clk), .D(stage1[3]), .Q(stage0[4]));
  rhd_dfftg_1 flop0_5 (.CLK(clk), .D(stage0[4]), .Q(stage0[5]));
  rhd_dfftg_1 flop0_6 (.CLK(clk), .D(stage4[5]), .Q(stage0[6]));
  rhd_dfftg_1 flop0_7 (.CLK(clk), .D(stage0[6]), .Q(stage0[7]));
  rhd_dfftg_1 flop0_8 (.CLK(clk), .D(stage1[7]), .Q(stage0[8]));
  rhd_dfftg_1 flop0_9 (.CLK(clk), .D(stage0[8]), .Q(stage0[9]));
  rhd_dfftg_1 flop0_10 (.CLK(clk), .D(stage4[9]), .Q(stage0[10]));
  rhd_dfftg_1 flop0_11 (.CLK(clk), .D(stage0[10]), .Q(stage0[11]));
  rhd_dfftg_1 flop0_12 (.CLK(clk), .D(stage1[11]), .Q(stage0[12]));
  rhd_dfftg_1 flop0_13 (.CLK(clk), .D(stage0[12]), .Q(stage0[13]));
  rhd_buf_1 out0 (.A(stage0[13]), .X(q[0]));

  // CHAIN 1
  rhd_dfftg_1 flop1_0 (.CLK(clk), .D(stage0[7]), .Q(stage1[0]));
  rhd_dfftg_1 flop1_1 (.CLK(clk), .D(stage1[0]), .Q(stage1[1]));
  rhd_dfftg_1 flop1_2 (.CLK(clk), .D(stage5[1]), .Q(stage1[2]));
  rhd_dfftg_1 flop1_3 (.CLK(clk), .D(stage1[2]), .Q(stage1[3]));
  rhd_dfftg_1 flop1_4 (.CLK(clk), .D(stage0[3]), .Q(stage1[4]));
  rhd_dfftg_1 flop1_5 (.CLK(clk), .D(stage1[4]), .Q(stage1[5]));
  rhd_dfftg_1 flop1_6 (.CLK(clk), .D(stage5[5]), .Q(stage1[6]));
  rhd_dfftg_1 flop1_7 (.CLK(clk), .D(stage1[6]), .Q(stage1[7]));
  rhd_dfftg_1 flop1_8 (.CLK(clk), .D(stage0[7]), .Q(stage1[8]));
  rhd_dfftg_1 flop1_9 (.CLK(clk), .D(stage1[8]), .Q(stage1[9]));
  rhd_dfftg_1 flop1_10 (.CLK(clk), .D(stage5[9]), .Q(stage1[10]));
  rhd_dfftg_1 flop1_11 (.CLK(clk), .D(stage1[10]), .Q(stage1[11]));
  rhd_dfftg_1 flop1_12 (.CLK(clk), .D(stage0[11]), .Q(stage1[12]));
  rhd_dfftg_1 flop1_13 (.CLK(clk), .D(stage1[12]), .Q(stage1[13]));
  rhd_inv_1 out1 (.A(stage1[13]), .Y(q[1]));

  // CHAIN 2
  rhd_dfftg_1 flop2_0 (.CLK(clk), .D(stage1[7]), .Q(stage2[0]));
  rhd_dfftg_1 flop2_1 (.CLK(clk), .D(stage2[0]), .Q(stage2[1]));
  rhd_dfftg_1 flop2_2 (.CLK(clk), .D(stage6[1]), .Q(stage2[2]));
  rhd_dfftg_1 flop2_3 (.CLK(clk), .D(stage2[2]), .Q(stage2[3]));
  rhd_dfftg_1 flop2_4 (.CLK(clk), .D(stage3[3]), .Q(stage2[4]));
  rhd_dfftg_1 flop2_5 (.CLK(clk), .D(stage2[4]), .Q(stage2[5]));
  rhd_dfftg_1 flop2_6 (.CLK(clk), .D(stage6[5]), .Q(stage2[6]));
  rhd_dfftg_1 flop2_7 (.CLK(clk), .D(stage2[6]), .Q(stage2[7]));
  rhd_dfftg_1 flop2_8 (.CLK(clk), .D(stage3[7]), .Q(stage2[8]));
  rhd_dfftg_1 flop2_9 (.CLK(clk), .D(stage2[8]), .Q(stage2[9]));
  rhd_dfftg_1 flop2_10 (.CLK(clk), .D(stage6[9]), .Q(stage2[10]));
  rhd_dfftg_1 flop2_11 (.CLK(clk), .D(stage2[10]), .Q(stage2[11]));
  rhd_dfftg_1 flop2_12 (.CLK(clk), .D(stage3[11]), .Q(stage2[12]));
  rhd_dfftg_1 flop2_13 (.CLK(clk), .D(stage2[12]), .Q(stage2[13]));
  rhd_buf_1 out2 (.A(stage2[13]), .X(q[2]));

  // CHAIN 3
  rhd_dfftg_1 flop3_0 (.CLK(clk), .D(stage2[7]), .Q(stage3[0]));
  rhd_dfftg_1 flop3_1 (.CLK(clk), .D(stage3[0]), .Q(stage3[1]));
  rhd_dfftg_1 flop3_2 (.CLK(clk), .D(stage7[1]), .Q(stage3[2]));
  rhd_dfftg_1 flop3_3 (.CLK(clk), .D(stage3[2]), .Q(stage3[3]));
  rhd_dfftg_1 flop3_4 (.CLK(clk), .D(stage2[3]), .Q(stage3[4]));
  rhd_dfftg_1 flop3_5 (.CLK(clk), .D(stage3[4]), .Q(stage3[5]));
  rhd_dfftg_1 flop3_6 (.CLK(clk), .D(stage7[5]), .Q(stage3[6]));
  rhd_dfftg_1 flop3_7 (.CLK(clk), .D(stage3[6]), .Q(stage3[7]));
  rhd_dfftg_1 flop3_8 (.CLK(clk), .D(stage2[7]), .Q(stage3[8]));
  rhd_dfftg_1 flop3_9 (.CLK(clk), .D(stage3[8]), .Q(stage3[9]));
  rhd_dfftg_1 flop3_10 (.CLK(clk), .D(stage7[9]), .Q(stage3[10]));
  rhd_dfftg_1 flop3_11 (.CLK(clk), .D(stage3[10]), .Q(stage3[11]));
  rhd_dfftg_1 flop3_12 (.CLK(clk), .D(stage2[11]), .Q(stage3[12]));
  rhd_dfftg_1 flop3_13 (.CLK(clk), .D(stage3[12]), .Q(stage3[13]));
  rhd_inv_1 out3 (.A(stage3[13]), .Y(q[3]));

  // CHAIN 4
  rhd_dfftg_1 flop4_0 (.CLK(clk), .D(stage3[7]), .Q(stage4[0]));
  rhd_dfftg_1 flop4_1 (.CLK(clk), .D(stage4[0]), .Q(stage4[1]));
  rhd_dfftg_1 flop4_2 (.CLK(clk), .D(stage0[1]), .Q(stage4[2]));
  rhd_dfftg_1 flop4_3 (.CLK(clk), .D(stage4[2]), .Q(stage4[3]));
  rhd_dfftg_1 flop4_4 (.CLK(clk), .D(stage5[3]), .Q(stage4[4]));
  rhd_dfftg_1 flop4_5 (.CLK(clk), .D(stage4[4]), .Q(stage4[5]));
  rhd_dfftg_1 flop4_6 (.CLK(clk), .D(stage0[5]), .Q(stage4[6]));
  rhd_dfftg_1 flop4_7 (.CLK(clk), .D(stage4[6]), .Q(stage4[7]));
  rhd_dfftg_1 flop4_8 (.CLK(clk), .D(stage5[7]), .Q(stage4[8]));
  rhd_dfftg_1 flop4_9 (.CLK(clk), .D(stage4[8]), .Q(stage4[9]));
  rhd_dfftg_1 flop4_10 (.CLK(clk), .D(stage0[9]), .Q(stage4[10]));
  rhd_dfftg_1 flop4_11 (.CLK(clk), .D(stage4[10]), .Q(stage4[11]));
  rhd_dfftg_1 flop4_12 (.CLK(clk), .D(stage5[11]), .Q(stage4[12]));
  rhd_dfftg_1 flop4_13 (.CLK(clk), .D(stage4[12]), .Q(stage4[13]));
  rhd_buf_1 out4 (.A(stage4[13]), .X(q[4]));

  // CHAIN 5
  rhd_dfftg_1 flop5_0 (.CLK(clk), .D(stage4[7]), .Q(stage5[0]));
  rhd_dfftg_1 flop5_1 (.CLK(clk), .D(stage5[0]), .Q(stage5[1]));
  rhd_dfftg_1 flop5_2 (.CLK(clk), .D(stage1[1]), .Q(stage5[2]));
  rhd_dfftg_1 flop5_3 (.CLK(clk), .D(stage5[2]), .Q(stage5[3]));
  rhd_dfftg_1 flop5_4 (.CLK(clk), .D(stage4[3]), .Q(stage5[4]));
  rhd_dfftg_1 flop5_5 (.CLK(clk), .D(stage5[4]), .Q(stage5[5]));
  rhd_dfftg_1 flop5_6 (.CLK(clk), .D(stage1[5]), .Q(stage5[6]));
  rhd_dfftg_1 flop5_7 (.CLK(clk), .D(stage5[6]), .Q(stage5[7]));
  rhd_dfftg_1 flop5_8 (.CLK(clk), .D(stage4[7]), .Q(stage5[8]));
  rhd_dfftg_1 flop5_9 (.CLK(clk), .D(stage5[8]), .Q(stage5[9]));
  rhd_dfftg_1 flop5_10 (.CLK(clk), .D(stage1[9]), .Q(stage5[10]));
  rhd_dfftg_1 flop5_11 (.CLK(clk), .D(stage5[10]), .Q(stage5[11]));
  rhd_dfftg_1 flop5_12 (.CLK(clk), .D(stage4[11]), .Q(stage5[12]));
  rhd_dfftg_1 flop5_13 (.CLK(clk), .D(stage5[12]), .Q(stage5[13]));
  rhd_inv_1 out5 (.A(stage5[13]), .Y(q[5]));

  // CHAIN 6
  rhd_dfftg_1 flop6_0 (.CLK(clk), .D(stage5[7]), .Q(stage6[0]));
  rhd_dfftg_1 flop6_1 (.CLK(clk), .D(stage6[0]), .Q(stage6[1]));
  rhd_dfftg_1 flop6_2 (.CLK(clk), .D(stage2[1]), .Q(stage6[2]));
  rhd_dfftg_1 flop6_3 (.CLK(clk), .D(stage6[2]), .Q(stage6[3]));
  rhd_dfftg_1 flop6_4 (.CLK(clk), .D(stage7[3]), .Q(stage6[4]));
  rhd_dfftg_1 flop6_5 (.CLK(clk), .D(stage6[4]), .Q(stage6[5]));
  rhd_dfftg_1 flop6_6 (.CLK(clk), .D(stage2[5]), .Q(stage6[6]));
  rhd_dfftg_1 flop6_7 (.CLK(clk), .D(stage6[6]), .Q(stage6[7]));
  rhd_dfftg_1 flop6_8 (.CLK(clk), .D(stage7[7]), .Q(stage6[8]));
  rhd_dfftg_1 flop6_9 (.CLK(clk), .D(stage6[8]), .Q(stage6[9]));
  rhd_dfftg_1 flop6_10 (.CLK(clk), .D(stage2[9]), .Q(stage6[10]));
  rhd_dfftg_1 flop6_11 (.CLK(clk), .D(stage6[10]), .Q(stage6[11]));
  rhd_dfftg_1 flop6_12 (.CLK(clk), .D(stage7[11]), .Q(stage6[12]));
  rhd_dfftg_1 flop6_13 (.CLK(clk), .D(stage6[12]), .Q(stage6[13]));
  rhd_buf_1 out6 (.A(stage6[13]), .X(q[6]));

  // CHAIN 7
  rhd_dfftg_1 flop7_0 (.CLK(clk), .D(stage6[7]), .Q(stage7[0]));
  rhd_dfftg_1 flop7_1 (.CLK(clk), .D(stage7[0]), .Q(stage7[1]));
  rhd_dfftg_1 flop7_2 (.CLK(clk), .D(stage3[1]), .Q(stage7[2]));
  rhd_dfftg_1 flop7_3 (.CLK(clk), .D(stage7[2]), .Q(stage7[3]));
  rhd_dfftg_1 flop7_4 (.CLK(clk), .D(stage6[3]), .Q(stage7[4]));
  rhd_dfftg_1 flop7_5 (.CLK(clk), .D(stage7[4]), .Q(stage7[5]));
  rhd_dfftg_1 flop7_6 (.CLK(clk), .D(stage3[5]), .Q(stage7[6]));
  rhd_dfftg_1 flop7_7 (.CLK(clk), .D(stage7[6]), .Q(stage7[7]));
  rhd_dfftg_1 flop7_8 (.CLK(clk), .D(stage6[7]), .Q(stage7[8]));
  rhd_dfftg_1 flop7_9 (.CLK(clk), .D(stage7[8]), .Q(stage7[9]));
  rhd_dfftg_1 flop7_10 (.CLK(clk), .D(stage3[9]), .Q(stage7[10]));
  rhd_dfftg_1 flop7_11 (.CLK(clk), .D(stage7[10]), .Q(stage7[11]));
  rhd_dfftg_1 flop7_12 (.CLK(clk), .D(stage6[11]), .Q(stage7[12]));
  rhd_dfftg_1 flop7_13 (.CLK(clk), .D(stage7[12]), .Q(stage7[13]));
  rhd_inv_1 out7 (.A(stage7[13]), .Y(q[7]));

  // TIES
  rhd_tiehi tie_high_cell (.HI(tie_high));
  rhd_dfftg_1 high_flop (.CLK(clk), .D(tie_high), .Q(held_high));
  rhd_buf_1 high_buffer (.A(held_high), .X(high));
  rhd_tielo tie_low_cell (.LO(tie_low));
  rhd_dfftg_1 low_flop (.CLK(clk), .D(tie_low), .Q(held_low));
  rhd_buf_1 low_buffer (.A(held_low), .X(low));
endmodule
