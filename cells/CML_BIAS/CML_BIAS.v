// CML_BIAS functional model

`timescale 1ns/10fs
`celldefine
module CML_BIAS (VBN, IREF
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  output VBN;
  input IREF;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // Analog bias, no logic function
endmodule
`endcelldefine
