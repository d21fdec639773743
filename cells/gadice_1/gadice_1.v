// DICE latch bitcell: Q follows D while G is high
`timescale 1ns/1ps

module gadice_1 (D, DN, G, Q);
  input D;
  input DN;
  input G;
  output Q;

  reg Q;

  // D and DN alike while G is high is no write: Q goes unknown
  always @(D or DN or G)
    if (G)
      Q <= (D ^ DN) ? D : 1'bx;

endmodule
