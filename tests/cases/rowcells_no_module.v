// Instances with no module around them
  gadice_1 bit0 (.D(D), .DN(DN), .G(G), .Q(Q));
  gavote_1 vote (.A(A), .B(B), .C(C), .Y(Y));
