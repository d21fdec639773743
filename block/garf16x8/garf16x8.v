// First slice of garf16x8: four words of gadice_1 with kit clock gates, write decode, column drivers and read path
module garf16x8 (CLK, WE, WA, WD, RA, RD);
  input CLK;
  input [2:0] WE;
  input [1:0] WA;
  input [7:0] WD;
  input [1:0] RA;
  output [7:0] RD;

  wire we_01, we_12, we_02, we_voted;
  wire [1:0] wa_n;
  wire [3:0] enable, word_line;
  wire [7:0] column, d, dn, read;
  wire [7:0] q0;
  wire [7:0] q1;
  wire [7:0] q2;
  wire [7:0] q3;
  wire keep_high;

  // WE vote
  sg13g2_nand2_1 vote_01 (.A(WE[0]), .B(WE[1]), .Y(we_01));
  sg13g2_nand2_1 vote_12 (.A(WE[1]), .B(WE[2]), .Y(we_12));
  sg13g2_nand2_1 vote_02 (.A(WE[0]), .B(WE[2]), .Y(we_02));
  sg13g2_nand3_1 vote (.A(we_01), .B(we_12), .C(we_02), .Y(we_voted));

  // write decode
  sg13g2_inv_1 wa0_inv (.A(WA[0]), .Y(wa_n[0]));
  sg13g2_inv_1 wa1_inv (.A(WA[1]), .Y(wa_n[1]));
  sg13g2_and3_1 word0_enable (.A(we_voted), .B(wa_n[1]), .C(wa_n[0]), .X(enable[0]));
  sg13g2_and3_1 word1_enable (.A(we_voted), .B(wa_n[1]), .C(WA[0]), .X(enable[1]));
  sg13g2_and3_1 word2_enable (.A(we_voted), .B(WA[1]), .C(wa_n[0]), .X(enable[2]));
  sg13g2_and3_1 word3_enable (.A(we_voted), .B(WA[1]), .C(WA[0]), .X(enable[3]));

  // word clock gates
  sg13g2_lgcp_1 word0_gate (.GATE(enable[0]), .CLK(CLK), .GCLK(word_line[0]));
  sg13g2_lgcp_1 word1_gate (.GATE(enable[1]), .CLK(CLK), .GCLK(word_line[1]));
  sg13g2_lgcp_1 word2_gate (.GATE(enable[2]), .CLK(CLK), .GCLK(word_line[2]));
  sg13g2_lgcp_1 word3_gate (.GATE(enable[3]), .CLK(CLK), .GCLK(word_line[3]));

  // column latches, open while CLK is low, and D and DN drivers
  sg13g2_tiehi tie_high (.L_HI(keep_high));
  sg13g2_dllrq_1 column0_latch (.D(WD[0]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[0]));
  sg13g2_buf_2 column0_d (.A(column[0]), .X(d[0]));
  sg13g2_inv_2 column0_dn (.A(column[0]), .Y(dn[0]));
  sg13g2_dllrq_1 column1_latch (.D(WD[1]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[1]));
  sg13g2_buf_2 column1_d (.A(column[1]), .X(d[1]));
  sg13g2_inv_2 column1_dn (.A(column[1]), .Y(dn[1]));
  sg13g2_dllrq_1 column2_latch (.D(WD[2]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[2]));
  sg13g2_buf_2 column2_d (.A(column[2]), .X(d[2]));
  sg13g2_inv_2 column2_dn (.A(column[2]), .Y(dn[2]));
  sg13g2_dllrq_1 column3_latch (.D(WD[3]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[3]));
  sg13g2_buf_2 column3_d (.A(column[3]), .X(d[3]));
  sg13g2_inv_2 column3_dn (.A(column[3]), .Y(dn[3]));
  sg13g2_dllrq_1 column4_latch (.D(WD[4]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[4]));
  sg13g2_buf_2 column4_d (.A(column[4]), .X(d[4]));
  sg13g2_inv_2 column4_dn (.A(column[4]), .Y(dn[4]));
  sg13g2_dllrq_1 column5_latch (.D(WD[5]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[5]));
  sg13g2_buf_2 column5_d (.A(column[5]), .X(d[5]));
  sg13g2_inv_2 column5_dn (.A(column[5]), .Y(dn[5]));
  sg13g2_dllrq_1 column6_latch (.D(WD[6]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[6]));
  sg13g2_buf_2 column6_d (.A(column[6]), .X(d[6]));
  sg13g2_inv_2 column6_dn (.A(column[6]), .Y(dn[6]));
  sg13g2_dllrq_1 column7_latch (.D(WD[7]), .GATE_N(CLK), .RESET_B(keep_high), .Q(column[7]));
  sg13g2_buf_2 column7_d (.A(column[7]), .X(d[7]));
  sg13g2_inv_2 column7_dn (.A(column[7]), .Y(dn[7]));

  // bitcells
  gadice_1 word0_bit0 (.D(d[0]), .DN(dn[0]), .G(word_line[0]), .Q(q0[0]));
  gadice_1 word0_bit1 (.D(d[1]), .DN(dn[1]), .G(word_line[0]), .Q(q0[1]));
  gadice_1 word0_bit2 (.D(d[2]), .DN(dn[2]), .G(word_line[0]), .Q(q0[2]));
  gadice_1 word0_bit3 (.D(d[3]), .DN(dn[3]), .G(word_line[0]), .Q(q0[3]));
  gadice_1 word0_bit4 (.D(d[4]), .DN(dn[4]), .G(word_line[0]), .Q(q0[4]));
  gadice_1 word0_bit5 (.D(d[5]), .DN(dn[5]), .G(word_line[0]), .Q(q0[5]));
  gadice_1 word0_bit6 (.D(d[6]), .DN(dn[6]), .G(word_line[0]), .Q(q0[6]));
  gadice_1 word0_bit7 (.D(d[7]), .DN(dn[7]), .G(word_line[0]), .Q(q0[7]));

  gadice_1 word1_bit0 (.D(d[0]), .DN(dn[0]), .G(word_line[1]), .Q(q1[0]));
  gadice_1 word1_bit1 (.D(d[1]), .DN(dn[1]), .G(word_line[1]), .Q(q1[1]));
  gadice_1 word1_bit2 (.D(d[2]), .DN(dn[2]), .G(word_line[1]), .Q(q1[2]));
  gadice_1 word1_bit3 (.D(d[3]), .DN(dn[3]), .G(word_line[1]), .Q(q1[3]));
  gadice_1 word1_bit4 (.D(d[4]), .DN(dn[4]), .G(word_line[1]), .Q(q1[4]));
  gadice_1 word1_bit5 (.D(d[5]), .DN(dn[5]), .G(word_line[1]), .Q(q1[5]));
  gadice_1 word1_bit6 (.D(d[6]), .DN(dn[6]), .G(word_line[1]), .Q(q1[6]));
  gadice_1 word1_bit7 (.D(d[7]), .DN(dn[7]), .G(word_line[1]), .Q(q1[7]));

  gadice_1 word2_bit0 (.D(d[0]), .DN(dn[0]), .G(word_line[2]), .Q(q2[0]));
  gadice_1 word2_bit1 (.D(d[1]), .DN(dn[1]), .G(word_line[2]), .Q(q2[1]));
  gadice_1 word2_bit2 (.D(d[2]), .DN(dn[2]), .G(word_line[2]), .Q(q2[2]));
  gadice_1 word2_bit3 (.D(d[3]), .DN(dn[3]), .G(word_line[2]), .Q(q2[3]));
  gadice_1 word2_bit4 (.D(d[4]), .DN(dn[4]), .G(word_line[2]), .Q(q2[4]));
  gadice_1 word2_bit5 (.D(d[5]), .DN(dn[5]), .G(word_line[2]), .Q(q2[5]));
  gadice_1 word2_bit6 (.D(d[6]), .DN(dn[6]), .G(word_line[2]), .Q(q2[6]));
  gadice_1 word2_bit7 (.D(d[7]), .DN(dn[7]), .G(word_line[2]), .Q(q2[7]));

  gadice_1 word3_bit0 (.D(d[0]), .DN(dn[0]), .G(word_line[3]), .Q(q3[0]));
  gadice_1 word3_bit1 (.D(d[1]), .DN(dn[1]), .G(word_line[3]), .Q(q3[1]));
  gadice_1 word3_bit2 (.D(d[2]), .DN(dn[2]), .G(word_line[3]), .Q(q3[2]));
  gadice_1 word3_bit3 (.D(d[3]), .DN(dn[3]), .G(word_line[3]), .Q(q3[3]));
  gadice_1 word3_bit4 (.D(d[4]), .DN(dn[4]), .G(word_line[3]), .Q(q3[4]));
  gadice_1 word3_bit5 (.D(d[5]), .DN(dn[5]), .G(word_line[3]), .Q(q3[5]));
  gadice_1 word3_bit6 (.D(d[6]), .DN(dn[6]), .G(word_line[3]), .Q(q3[6]));
  gadice_1 word3_bit7 (.D(d[7]), .DN(dn[7]), .G(word_line[3]), .Q(q3[7]));

  // read path: a kit mux per column into the RD register
  sg13g2_mux4_1 column0_read (.A0(q0[0]), .A1(q1[0]), .A2(q2[0]), .A3(q3[0]), .S0(RA[0]), .S1(RA[1]), .X(read[0]));
  sg13g2_dfrbpq_1 column0_rd (.D(read[0]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[0]));
  sg13g2_mux4_1 column1_read (.A0(q0[1]), .A1(q1[1]), .A2(q2[1]), .A3(q3[1]), .S0(RA[0]), .S1(RA[1]), .X(read[1]));
  sg13g2_dfrbpq_1 column1_rd (.D(read[1]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[1]));
  sg13g2_mux4_1 column2_read (.A0(q0[2]), .A1(q1[2]), .A2(q2[2]), .A3(q3[2]), .S0(RA[0]), .S1(RA[1]), .X(read[2]));
  sg13g2_dfrbpq_1 column2_rd (.D(read[2]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[2]));
  sg13g2_mux4_1 column3_read (.A0(q0[3]), .A1(q1[3]), .A2(q2[3]), .A3(q3[3]), .S0(RA[0]), .S1(RA[1]), .X(read[3]));
  sg13g2_dfrbpq_1 column3_rd (.D(read[3]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[3]));
  sg13g2_mux4_1 column4_read (.A0(q0[4]), .A1(q1[4]), .A2(q2[4]), .A3(q3[4]), .S0(RA[0]), .S1(RA[1]), .X(read[4]));
  sg13g2_dfrbpq_1 column4_rd (.D(read[4]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[4]));
  sg13g2_mux4_1 column5_read (.A0(q0[5]), .A1(q1[5]), .A2(q2[5]), .A3(q3[5]), .S0(RA[0]), .S1(RA[1]), .X(read[5]));
  sg13g2_dfrbpq_1 column5_rd (.D(read[5]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[5]));
  sg13g2_mux4_1 column6_read (.A0(q0[6]), .A1(q1[6]), .A2(q2[6]), .A3(q3[6]), .S0(RA[0]), .S1(RA[1]), .X(read[6]));
  sg13g2_dfrbpq_1 column6_rd (.D(read[6]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[6]));
  sg13g2_mux4_1 column7_read (.A0(q0[7]), .A1(q1[7]), .A2(q2[7]), .A3(q3[7]), .S0(RA[0]), .S1(RA[1]), .X(read[7]));
  sg13g2_dfrbpq_1 column7_rd (.D(read[7]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[7]));

endmodule
