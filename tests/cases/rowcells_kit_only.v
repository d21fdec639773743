// The bitcells were swapped for kit latches; the names below are comments only
module word (CLK, GATE, D, Q);
  input CLK, GATE, D;
  output [1:0] Q;
  wire G;

  sg13g2_lgcp_1 gate (.GATE(GATE), .CLK(CLK), .GCLK(G));
  // gadice_1 bit0 (.D(D), .G(G), .Q(Q[0]));
  /* gadice_1 bit1 (
     .D(D), .G(G), .Q(Q[1])); */
  sg13g2_dlhq_1 bit0 (.D(D), .GATE(G), .Q(Q[0]));
  sg13g2_dlhq_1 bit1 (.D(D), .GATE(G), .Q(Q[1]));
endmodule
