module tiny_rows (CLK,
    D,
    Q);
 input CLK;
 input D;
 output Q;

 wire net1;
 wire net2;
 wire net3;

 sg13g2_buf_1 input1 (.A(D),
    .X(net1));
 sg13g2_dfrbpq_1 \Q$_DFF_P_  (.RESET_B(net2),
    .D(net1),
    .Q(net3),
    .CLK(CLK));
 sg13g2_tiehi \Q$_DFF_P__1  (.L_HI(net2));
 sg13g2_buf_1 output2 (.A(net3),
    .X(Q));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
