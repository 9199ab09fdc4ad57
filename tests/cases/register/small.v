// Small register of the register tests, one flip-flop and an output buffer

module small (IREF, D, D_N, CLK, CLK_N, Q, Q_N, VDD, VSS);
  input IREF;
  input D, D_N;
  input CLK, CLK_N;
  output Q, Q_N;
  inout VDD, VSS;

  wire VBN;
  wire k, k_N;
  wire s0, s0_N;
  wire s1, s1_N;

  CML_BIAS bias (.IREF(IREF), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf (.A(CLK), .A_N(CLK_N), .X(k), .X_N(k_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 data_in (.A(D), .A_N(D_N), .X(s0), .X_N(s0_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_DFF stage1 (.D(s0), .D_N(s0_N), .CLK(k), .CLK_N(k_N), .Q(s1), .Q_N(s1_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 data_out (.A(s1), .A_N(s1_N), .X(Q), .X_N(Q_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
endmodule
