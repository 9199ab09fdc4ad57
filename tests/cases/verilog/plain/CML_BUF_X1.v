// CML_BUF_X1 functional model

`timescale 1ns/1ps
`celldefine
module CML_BUF_X1 (X, X_N, A, A_N, VBN);
  output X, X_N;
  input A, A_N, VBN;

  // function, with A_N the complement of A
  buf (X, A);
  not (X_N, A);
endmodule
`endcelldefine
