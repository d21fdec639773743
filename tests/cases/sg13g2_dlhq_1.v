// Function of the kit latch sg13g2_dlhq_1
`timescale 1ns/1ps

module sg13g2_dlhq_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;

  reg Q;

  always @(D or GATE)
    if (GATE)
      Q <= D;

endmodule
