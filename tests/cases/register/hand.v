// Hand netlist of the register tests, two buffers on one bias

module hand (IREF, A, A_N, X, X_N, VDD, VSS);
  input IREF;
  input A, A_N;
  output X, X_N;
  inout VDD, VSS;

  wire VBN;
  wire n1, n1_N;

  CML_BIAS bias (.IREF(IREF), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 b1 (.A(A), .A_N(A_N), .X(n1), .X_N(n1_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 b2 (.A(n1), .A_N(n1_N), .X(X), .X_N(X_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
endmodule
