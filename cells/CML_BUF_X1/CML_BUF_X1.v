// CML_BUF_X1 functional model

`timescale 1ns/10fs
`celldefine
module CML_BUF_X1 (X, X_N, A, A_N, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  output X, X_N;
  input A, A_N, VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // One step of the 10 fs precision
  localparam real STEP = 0.00001;

  // specify begin
  // Written by make verilog, from quelm_tt_1p20V_25C
  // at an input slew of 0.08 ns and a load of 0.01 pF on each output
  // illegal-state window, the largest gap between the edges of an output pair of
  // the library at that point, CML_DFF posedge CLK => Q rise, Q_N fall
  localparam real WINDOW = 0.0263;
  specify
    (A => X) = (0.0392, 0.0504);
    (A => X_N) = (0.0392, 0.0506);
  endspecify
  // specify end

  // Input pair
  wire input_illegal, input_held_illegal;
  reg value;

  // Read both pins, legal while they are opposite 0 and 1
  assign input_illegal = ((A ^ A_N) !== 1'b1);

  // Mark an illegal state that outlasts the window. Rise and fall delays
  // differ, so each edge of a driven pair passes briefly through both high or
  // both low. The inertial delay drops such a state, and the extra step also
  // drops one exactly as long as the window, which the driver with the
  // largest gap gives.
  assign #(WINDOW + STEP) input_held_illegal = input_illegal;

  // Keep the last legal value, x before the first one and after a long illegal state
  always @(A or A_N or input_held_illegal)
    if ((A ^ A_N) === 1'b1)
      value = A;
    else if (input_held_illegal === 1'b1)
      value = 1'bx;

  // Function, X = A
  buf (X, value);
  not (X_N, value);
endmodule
`endcelldefine
