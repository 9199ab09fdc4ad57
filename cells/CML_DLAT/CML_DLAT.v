// CML_DLAT functional model

`timescale 1ns/10fs
`celldefine
module CML_DLAT (Q, Q_N, D, D_N, GATE, GATE_N, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  output Q, Q_N;
  input D, D_N, GATE, GATE_N, VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  // Toggled by a setup or hold violation
  reg notifier;

  // One step of the 10 fs precision
  localparam real STEP = 0.00001;

  // specify begin
  // Written by make verilog, from quelm_tt_1p20V_25C
  // at an input slew of 0.08 ns and a load of 0.01 pF on each output
  // setup and hold at a slew of 0.08 ns on both the data and the clock
  // illegal-state window, the largest gap between the edges of an output pair of
  // the library at that point, CML_DFF posedge CLK => Q rise, Q_N fall
  localparam real WINDOW = 0.0263;
  specify
    (D => Q) = (0.0603, 0.0662);
    (posedge GATE => (Q : D)) = (0.0976, 0.1036);
    (D => Q_N) = (0.0618, 0.0671);
    (posedge GATE => (Q_N : D)) = (0.0988, 0.1059);
    $setuphold(negedge GATE, posedge D, 0.0266, 0.0653, notifier);
    $setuphold(negedge GATE, negedge D, 0.0257, 0.0650, notifier);
  endspecify
`ifdef __ICARUS__
  // Repeat each $setuphold, because Icarus Verilog makes no timing checks. A data
  // edge in the clock's own time step is no violation, so that a zero-delay
  // simulation, in which data moves at the clock edge, runs without x.
  realtime GATE_fall_time = -1.0e9, D_fall_time = -1.0e9, D_rise_time = -1.0e9;

  // Check setup at negedge GATE
  always @(negedge GATE) begin
    GATE_fall_time = $realtime;
    if (D_rise_time != GATE_fall_time && D_rise_time > GATE_fall_time - 0.0266 && D_rise_time < GATE_fall_time + 0.0653)
      notifier = (notifier === 1'b0);
    if (D_fall_time != GATE_fall_time && D_fall_time > GATE_fall_time - 0.0257 && D_fall_time < GATE_fall_time + 0.0650)
      notifier = (notifier === 1'b0);
  end

  // Check hold at negedge D
  always @(negedge D) begin
    D_fall_time = $realtime;
    if (D_fall_time != GATE_fall_time && D_fall_time > GATE_fall_time - 0.0257 && D_fall_time < GATE_fall_time + 0.0650)
      notifier = (notifier === 1'b0);
  end

  // Check hold at posedge D
  always @(posedge D) begin
    D_rise_time = $realtime;
    if (D_rise_time != GATE_fall_time && D_rise_time > GATE_fall_time - 0.0266 && D_rise_time < GATE_fall_time + 0.0653)
      notifier = (notifier === 1'b0);
  end
`endif
  // specify end

  // Input pairs
  wire data_illegal, data_held_illegal, gate_illegal, gate_held_illegal;
  reg data, gate;

  // Read both pins of each pair, legal while they are opposite 0 and 1
  assign data_illegal = ((D ^ D_N) !== 1'b1);
  assign gate_illegal = ((GATE ^ GATE_N) !== 1'b1);

  // Mark an illegal state that outlasts the window. Rise and fall delays
  // differ, so each edge of a driven pair passes briefly through both high or
  // both low. The inertial delay drops such a state, and the extra step also
  // drops one exactly as long as the window, which the driver with the
  // largest gap gives.
  assign #(WINDOW + STEP) data_held_illegal = data_illegal;
  assign #(WINDOW + STEP) gate_held_illegal = gate_illegal;

  // Keep the last legal values, x before the first one and after a long illegal state
  always @(D or D_N or data_held_illegal)
    if ((D ^ D_N) === 1'b1)
      data = D;
    else if (data_held_illegal === 1'b1)
      data = 1'bx;
  always @(GATE or GATE_N or gate_held_illegal)
    if ((GATE ^ GATE_N) === 1'b1)
      gate = GATE;
    else if (gate_held_illegal === 1'b1)
      gate = 1'bx;

  // State
  reg state, gate_before, violated;

  // Latch, transparent while GATE = 1. Assign the state after the time step's
  // other events, so that in a zero-delay simulation a register on the same
  // clock still takes the old Q.
  always @(data or gate) begin

    // Clear a timing violation as the latch opens
    if (gate === 1'b1 && gate_before !== 1'b1)
      violated = 1'b0;

    // Follow D while open, and take x for an unknown gate that could change the state
    if (gate === 1'b1)
      state <= (violated === 1'b1) ? 1'bx : data;
    else if (gate !== 1'b0 && state !== data)
      state <= 1'bx;
    gate_before = gate;
  end

  // Take x at a timing violation. Keep it until the latch opens again, because
  // the gate pair may still be open for up to the window after GATE falls.
  always @(notifier) begin
    violated = 1'b1;
    state <= 1'bx;
  end

  // Outputs
  buf (Q, state);
  not (Q_N, state);
endmodule
`endcelldefine
