// Latch lat_1: Q follows D while G is high
`timescale 1ns/1ps

module lat_1 (D, DN, G, Q);
  input D;
  input DN;
  input G;
  output Q;

  reg Q;

  always @(D or G)
    if (G)
      Q <= D;

endmodule
