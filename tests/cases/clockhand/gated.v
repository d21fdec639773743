module gated_clock (CLK,
    WE,
    WD,
    RD);
 input CLK;
 input WE;
 input [1:0] WD;
 output RD;

 wire clk_root;
 wire clk_leaf;
 wire word_line;
 wire column;
 wire stored;
 wire keep_high;

 tiny_buf clock_root (.A(CLK),
    .X(clk_root));
 tiny_buf clock_leaf (.A(clk_root),
    .X(clk_leaf));
 tiny_lgcp word_gate (.CLK(clk_leaf),
    .GATE(WE),
    .GCLK(word_line));
 tiny_latch column_latch (.D(WD[1]),
    .GATE_N(clk_leaf),
    .RESET_B(keep_high),
    .Q(column));
 tiny_bit word_bit (.D(column),
    .G(word_line),
    .Q(stored));
 tiny_dff read_register (.RESET_B(keep_high),
    .D(stored),
    .Q(RD),
    .CLK(clk_root));
 tiny_tiehi tie_high (.L_HI(keep_high));
endmodule
