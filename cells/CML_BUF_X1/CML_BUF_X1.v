// CML_BUF_X1 functional model

`timescale 1ns/1ps
`celldefine
module CML_BUF_X1 (X, X_N, A, A_N, VBN);
  output X, X_N;
  input A, A_N, VBN;

  // function, with A_N the complement of A
  buf (X, A);
  not (X_N, A);
  // specify begin
  // Written by make verilog, from quelm_tt_1p20V_25C
  // at an input slew of 0.08 ns and a load of 0.01 pF on each output
  specify
    (A => X) = (0.0392, 0.0504);
    (A => X_N) = (0.0392, 0.0506);
  endspecify
  // specify end
endmodule
`endcelldefine
