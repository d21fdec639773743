// A vote cell without bitcells
module vote (A, B, C, Y);
  input A, B, C;
  output Y;

  gavote_1 vote (.A(A), .B(B), .C(C), .Y(Y));
endmodule
