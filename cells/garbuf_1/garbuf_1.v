// tri-state read driver onto a local bit line: Z = !A while E is high
`timescale 1ns/1ps

module garbuf_1 (A, E, Z);
  input A;
  input E;
  output Z;

  notif1 driver (Z, A, E);

endmodule
