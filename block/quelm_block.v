// Quelm routed block

// Four-stage shift register of release one. An input buffer takes the serial
// data D, four CML_DFF shift it on the rising clock, and a CML_DLAT retimes
// the last stage while the clock is low, into an output buffer. The clock
// comes through a CML_BUF_X1 root, two CML_BUF_X1 branches and one
// CML_BUF_X1 leaf per flip-flop and one for the latch, because a CLK pin is
// 21 fF and a CML_BUF_X1 output takes at most 40 fF (design review, finding
// L2). One CML_BIAS feeds VBN to every tail.
module quelm_block (IREF, D, D_N, CLK, CLK_N, Q, Q_N, VDD, VSS);
  input IREF;
  input D, D_N;
  input CLK, CLK_N;
  output Q, Q_N;
  inout VDD, VSS;

  // internal nets
  wire VBN;
  wire s0, s0_N;
  wire s1, s1_N;
  wire s2, s2_N;
  wire s3, s3_N;
  wire s4, s4_N;
  wire r, r_N;
  wire c, c_N;
  wire b0, b0_N;
  wire b1, b1_N;
  wire k0, k0_N;
  wire k1, k1_N;
  wire k2, k2_N;
  wire k3, k3_N;
  wire k4, k4_N;

  // bias
  CML_BIAS bias (.IREF(IREF), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // clock root, two branches and one leaf per flip-flop and for the latch
  CML_BUF_X1 clock_root (.A(CLK), .A_N(CLK_N), .X(c), .X_N(c_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_branch0 (.A(c), .A_N(c_N), .X(b0), .X_N(b0_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_branch1 (.A(c), .A_N(c_N), .X(b1), .X_N(b1_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf0 (.A(b0), .A_N(b0_N), .X(k0), .X_N(k0_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf1 (.A(b0), .A_N(b0_N), .X(k1), .X_N(k1_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf2 (.A(b0), .A_N(b0_N), .X(k2), .X_N(k2_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf3 (.A(b1), .A_N(b1_N), .X(k3), .X_N(k3_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_BUF_X1 clock_leaf4 (.A(b1), .A_N(b1_N), .X(k4), .X_N(k4_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // input buffer
  CML_BUF_X1 data_in (.A(D), .A_N(D_N), .X(s0), .X_N(s0_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // four stages
  CML_DFF stage1 (.D(s0), .D_N(s0_N), .CLK(k0), .CLK_N(k0_N), .Q(s1), .Q_N(s1_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_DFF stage2 (.D(s1), .D_N(s1_N), .CLK(k1), .CLK_N(k1_N), .Q(s2), .Q_N(s2_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_DFF stage3 (.D(s2), .D_N(s2_N), .CLK(k2), .CLK_N(k2_N), .Q(s3), .Q_N(s3_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  CML_DFF stage4 (.D(s3), .D_N(s3_N), .CLK(k3), .CLK_N(k3_N), .Q(s4), .Q_N(s4_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // retiming latch, transparent while the clock is low, its GATE on the
  // leaf's inverted output
  CML_DLAT retime (.D(s4), .D_N(s4_N), .GATE(k4_N), .GATE_N(k4), .Q(r), .Q_N(r_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // output buffer
  CML_BUF_X1 data_out (.A(r), .A_N(r_N), .X(Q), .X_N(Q_N), .VBN(VBN), .VDD(VDD), .VSS(VSS));
endmodule
