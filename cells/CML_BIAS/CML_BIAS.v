// CML_BIAS functional model

`timescale 1ns/1ps
`celldefine
module CML_BIAS (VBN, IREF);
  output VBN;
  input IREF;

  // analog bias, no logic function
endmodule
`endcelldefine
