// CML_BUF_X1 functional model with a begin marker given twice

`timescale 1ns/1ps
`celldefine
module CML_BUF_X1 (X, X_N, A, A_N, VBN);
  output X, X_N;
  input A, A_N, VBN;

  // function, with A_N the complement of A
  buf (X, A);
  not (X_N, A);
  // specify begin
  // specify begin
  // Written by make verilog, from quelm_tt_1p20V_25C
  specify
    (A => X) = (0.0419, 0.0472);
    (A => X_N) = (0.0413, 0.0467);
  endspecify
  // specify end
endmodule
`endcelldefine
