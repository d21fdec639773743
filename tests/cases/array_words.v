// Two words of kit latches behind clock gates, for place_array
module array_words (CLK, EN, D, Q);
  input CLK;
  input [1:0] EN;
  input D;
  output [3:0] Q;
  wire [1:0] G;
  wire data;

  sg13g2_buf_1 drive (.A(D), .X(data));
  sg13g2_lgcp_1 gate0 (.GATE(EN[0]), .CLK(CLK), .GCLK(G[0]));
  sg13g2_lgcp_1 gate1 (.GATE(EN[1]), .CLK(CLK), .GCLK(G[1]));
  sg13g2_dlhq_1 bit00 (.D(data), .GATE(G[0]), .Q(Q[0]));
  sg13g2_dlhq_1 bit01 (.D(data), .GATE(G[0]), .Q(Q[1]));
  sg13g2_dlhq_1 bit10 (.D(data), .GATE(G[1]), .Q(Q[2]));
  sg13g2_dlhq_1 bit11 (.D(data), .GATE(G[1]), .Q(Q[3]));
endmodule
