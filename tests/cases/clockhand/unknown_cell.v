module tiny_clock (CLK,
    RD);
 input CLK;
 output RD;

 wire clknet_0_CLK;

 tiny_buf clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 tiny_dff_9 \RD$_DFF_P_  (.D(RD),
    .Q(RD),
    .CLK(clknet_0_CLK));
endmodule
