// CML_BUF_X1 functional model whose end marker comes before its begin marker

`timescale 1ns/1ps
`celldefine
module CML_BUF_X1 (X, X_N, A, A_N, VBN);
  output X, X_N;
  input A, A_N, VBN;

  // function, with A_N the complement of A
  buf (X, A);
  not (X_N, A);
  // specify end
  specify
    (A => X) = (0.0419, 0.0472);
    (A => X_N) = (0.0413, 0.0467);
  endspecify
  // specify begin
endmodule
`endcelldefine
