module tiny_clock (CLK,
    WD,
    RD);
 input CLK;
 input [1:0] WD;
 output [1:0] RD;

 wire clknet_0_CLK;
 wire clknet_1_0__leaf_CLK;
 wire net1;
 wire \words[0].data[0] ;

 tiny_buf clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 tiny_buf clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK));
 tiny_dff \RD[0]$_DFF_P_  (.RESET_B(net1),
    .D(\words[0].data[0] ),
    .Q(RD[0]),
    .CLK(clknet_0_CLK));
 tiny_dff \words[0].data[0]$_DFFE_PP_  (.RESET_B(net1),
    .D(WD[0]),
    .Q(\words[0].data[0] ),
    .CLK(clknet_1_0__leaf_CLK));
 tiny_dff \words[0].data[1]$_DFFE_PP_  (.RESET_B(net1),
    .D(WD[1]),
    .Q(RD[1]),
    .CLK(clknet_1_0__leaf_CLK));
 tiny_tiehi \RD[0]$_DFF_P__1  (.L_HI(net1));
endmodule
