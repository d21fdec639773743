// Three-state buffer tbuf_1
`timescale 1ns/1ps

module tbuf_1 (A, B, E, Y);
  input A;
  input B;
  input E;
  output Y;

  assign Y = E ? A : 1'bz;

endmodule
