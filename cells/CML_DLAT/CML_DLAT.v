// CML_DLAT functional model

`timescale 1ns/1ps
`celldefine
module CML_DLAT (Q, Q_N, D, D_N, GATE, GATE_N, VBN);
  output Q, Q_N;
  input D, D_N, GATE, GATE_N, VBN;
  reg state;

  // latch, transparent while GATE = 1, with D_N and GATE_N the complements
  always @(D or GATE)
    if (GATE)
      state <= D;
  buf (Q, state);
  not (Q_N, state);
  // specify begin
  // Written by make verilog, from quelm_tt_1p20V_25C
  // at an input slew of 0.08 ns and a load of 0.01 pF on each output
  // setup and hold at a slew of 0.08 ns on both the data and the clock
  specify
    (D => Q) = (0.0603, 0.0662);
    (posedge GATE => (Q +: D)) = (0.0976, 0.1036);
    (D => Q_N) = (0.0618, 0.0671);
    (posedge GATE => (Q_N -: D)) = (0.0988, 0.1059);
    $setuphold(negedge GATE, posedge D, 0.0266, 0.0653);
    $setuphold(negedge GATE, negedge D, 0.0257, 0.0650);
  endspecify
  // specify end
endmodule
`endcelldefine
