// First slice of garf16x8: four words of gadice_1 with kit clock gates, write decode, column drivers and a
// two-level tri-state read path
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
  wire [7:0] column, d, dn;
  wire [1:0] ra_n;
  wire [3:0] read_enable;
  wire [7:0] local_line, output_line;
  wire group_enable;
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

  // read decode
  // The complements come straight off the RA ports, so each word's enable is a single NOR stage.
  sg13g2_inv_1 ra0_inv (.A(RA[0]), .Y(ra_n[0]));
  sg13g2_inv_1 ra1_inv (.A(RA[1]), .Y(ra_n[1]));
  sg13g2_nor2_2 word0_read (.A(RA[1]), .B(RA[0]), .Y(read_enable[0]));
  sg13g2_nor2_2 word1_read (.A(RA[1]), .B(ra_n[0]), .Y(read_enable[1]));
  sg13g2_nor2_2 word2_read (.A(ra_n[1]), .B(RA[0]), .Y(read_enable[2]));
  sg13g2_nor2_2 word3_read (.A(ra_n[1]), .B(ra_n[0]), .Y(read_enable[3]));

  // local line drivers, inverting
  garbuf_1 word0_driver0 (.A(q0[0]), .E(read_enable[0]), .Z(local_line[0]));
  garbuf_1 word0_driver1 (.A(q0[1]), .E(read_enable[0]), .Z(local_line[1]));
  garbuf_1 word0_driver2 (.A(q0[2]), .E(read_enable[0]), .Z(local_line[2]));
  garbuf_1 word0_driver3 (.A(q0[3]), .E(read_enable[0]), .Z(local_line[3]));
  garbuf_1 word0_driver4 (.A(q0[4]), .E(read_enable[0]), .Z(local_line[4]));
  garbuf_1 word0_driver5 (.A(q0[5]), .E(read_enable[0]), .Z(local_line[5]));
  garbuf_1 word0_driver6 (.A(q0[6]), .E(read_enable[0]), .Z(local_line[6]));
  garbuf_1 word0_driver7 (.A(q0[7]), .E(read_enable[0]), .Z(local_line[7]));

  garbuf_1 word1_driver0 (.A(q1[0]), .E(read_enable[1]), .Z(local_line[0]));
  garbuf_1 word1_driver1 (.A(q1[1]), .E(read_enable[1]), .Z(local_line[1]));
  garbuf_1 word1_driver2 (.A(q1[2]), .E(read_enable[1]), .Z(local_line[2]));
  garbuf_1 word1_driver3 (.A(q1[3]), .E(read_enable[1]), .Z(local_line[3]));
  garbuf_1 word1_driver4 (.A(q1[4]), .E(read_enable[1]), .Z(local_line[4]));
  garbuf_1 word1_driver5 (.A(q1[5]), .E(read_enable[1]), .Z(local_line[5]));
  garbuf_1 word1_driver6 (.A(q1[6]), .E(read_enable[1]), .Z(local_line[6]));
  garbuf_1 word1_driver7 (.A(q1[7]), .E(read_enable[1]), .Z(local_line[7]));

  garbuf_1 word2_driver0 (.A(q2[0]), .E(read_enable[2]), .Z(local_line[0]));
  garbuf_1 word2_driver1 (.A(q2[1]), .E(read_enable[2]), .Z(local_line[1]));
  garbuf_1 word2_driver2 (.A(q2[2]), .E(read_enable[2]), .Z(local_line[2]));
  garbuf_1 word2_driver3 (.A(q2[3]), .E(read_enable[2]), .Z(local_line[3]));
  garbuf_1 word2_driver4 (.A(q2[4]), .E(read_enable[2]), .Z(local_line[4]));
  garbuf_1 word2_driver5 (.A(q2[5]), .E(read_enable[2]), .Z(local_line[5]));
  garbuf_1 word2_driver6 (.A(q2[6]), .E(read_enable[2]), .Z(local_line[6]));
  garbuf_1 word2_driver7 (.A(q2[7]), .E(read_enable[2]), .Z(local_line[7]));

  garbuf_1 word3_driver0 (.A(q3[0]), .E(read_enable[3]), .Z(local_line[0]));
  garbuf_1 word3_driver1 (.A(q3[1]), .E(read_enable[3]), .Z(local_line[1]));
  garbuf_1 word3_driver2 (.A(q3[2]), .E(read_enable[3]), .Z(local_line[2]));
  garbuf_1 word3_driver3 (.A(q3[3]), .E(read_enable[3]), .Z(local_line[3]));
  garbuf_1 word3_driver4 (.A(q3[4]), .E(read_enable[3]), .Z(local_line[4]));
  garbuf_1 word3_driver5 (.A(q3[5]), .E(read_enable[3]), .Z(local_line[5]));
  garbuf_1 word3_driver6 (.A(q3[6]), .E(read_enable[3]), .Z(local_line[6]));
  garbuf_1 word3_driver7 (.A(q3[7]), .E(read_enable[3]), .Z(local_line[7]));

  // output line drivers, inverting again, and the RD register
  // The slice is a single group of four words, so the group drivers are always enabled. In garf16x8 their
  // enables come from the RA[3:2] decode.
  sg13g2_tiehi group_tie (.L_HI(group_enable));
  garbuf_2 column0_group (.A(local_line[0]), .E(group_enable), .Z(output_line[0]));
  sg13g2_dfrbpq_1 column0_rd (.D(output_line[0]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[0]));
  garbuf_2 column1_group (.A(local_line[1]), .E(group_enable), .Z(output_line[1]));
  sg13g2_dfrbpq_1 column1_rd (.D(output_line[1]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[1]));
  garbuf_2 column2_group (.A(local_line[2]), .E(group_enable), .Z(output_line[2]));
  sg13g2_dfrbpq_1 column2_rd (.D(output_line[2]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[2]));
  garbuf_2 column3_group (.A(local_line[3]), .E(group_enable), .Z(output_line[3]));
  sg13g2_dfrbpq_1 column3_rd (.D(output_line[3]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[3]));
  garbuf_2 column4_group (.A(local_line[4]), .E(group_enable), .Z(output_line[4]));
  sg13g2_dfrbpq_1 column4_rd (.D(output_line[4]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[4]));
  garbuf_2 column5_group (.A(local_line[5]), .E(group_enable), .Z(output_line[5]));
  sg13g2_dfrbpq_1 column5_rd (.D(output_line[5]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[5]));
  garbuf_2 column6_group (.A(local_line[6]), .E(group_enable), .Z(output_line[6]));
  sg13g2_dfrbpq_1 column6_rd (.D(output_line[6]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[6]));
  garbuf_2 column7_group (.A(local_line[7]), .E(group_enable), .Z(output_line[7]));
  sg13g2_dfrbpq_1 column7_rd (.D(output_line[7]), .CLK(CLK), .RESET_B(keep_high), .Q(RD[7]));

endmodule
