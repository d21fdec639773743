// One word of two bitcells behind a clock gate
module word (CLK, GATE, D, DN, Q);
  input CLK, GATE, D, DN;
  output [1:0] Q;
  wire G;

  sg13g2_lgcp_1 gate (.GATE(GATE), .CLK(CLK), .GCLK(G));
  gadice_1 \bit[0]  (.D(D), .DN(DN), .G(G), .Q(Q[0]));
  \gadice_1  \bit[1]  (.D(D),
    .DN(DN),
    .G(G),
    .Q(Q[1]));
endmodule
