// CML_DFF functional model

`timescale 1ns/10fs
`celldefine
module CML_DFF (Q, Q_N, D, D_N, CLK, CLK_N, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
  );
  output Q, Q_N;
  input D, D_N, CLK, CLK_N, VBN;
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
    (posedge CLK => (Q : D)) = (0.0949, 0.1171);
    (posedge CLK => (Q_N : D)) = (0.0958, 0.1212);
    $setuphold(posedge CLK, posedge D, 0.0689, -0.0232, notifier);
    $setuphold(posedge CLK, negedge D, 0.0598, -0.0166, notifier);
  endspecify
`ifdef __ICARUS__
  // Repeat each $setuphold, because Icarus Verilog makes no timing checks. A data
  // edge in the clock's own time step is no violation, so that a zero-delay
  // simulation, in which data moves at the clock edge, runs without x.
  realtime CLK_rise_time = -1.0e9, D_fall_time = -1.0e9, D_rise_time = -1.0e9;

  // Check setup at posedge CLK
  always @(posedge CLK) begin
    CLK_rise_time = $realtime;
    if (D_rise_time != CLK_rise_time && D_rise_time > CLK_rise_time - 0.0689 && D_rise_time < CLK_rise_time + -0.0232)
      notifier = (notifier === 1'b0);
    if (D_fall_time != CLK_rise_time && D_fall_time > CLK_rise_time - 0.0598 && D_fall_time < CLK_rise_time + -0.0166)
      notifier = (notifier === 1'b0);
  end

  // Check hold at negedge D
  always @(negedge D) begin
    D_fall_time = $realtime;
    if (D_fall_time != CLK_rise_time && D_fall_time > CLK_rise_time - 0.0598 && D_fall_time < CLK_rise_time + -0.0166)
      notifier = (notifier === 1'b0);
  end

  // Check hold at posedge D
  always @(posedge D) begin
    D_rise_time = $realtime;
    if (D_rise_time != CLK_rise_time && D_rise_time > CLK_rise_time - 0.0689 && D_rise_time < CLK_rise_time + -0.0232)
      notifier = (notifier === 1'b0);
  end
`endif
  // specify end

  // Input pairs
  wire data_illegal, data_held_illegal, clock_illegal, clock_held_illegal;
  reg data, clock;

  // Read both pins of each pair, legal while they are opposite 0 and 1
  assign data_illegal = ((D ^ D_N) !== 1'b1);
  assign clock_illegal = ((CLK ^ CLK_N) !== 1'b1);

  // Mark an illegal state that outlasts the window. Rise and fall delays
  // differ, so each edge of a driven pair passes briefly through both high or
  // both low. The inertial delay drops such a state, and the extra step also
  // drops one exactly as long as the window, which the driver with the
  // largest gap gives.
  assign #(WINDOW + STEP) data_held_illegal = data_illegal;
  assign #(WINDOW + STEP) clock_held_illegal = clock_illegal;

  // Keep the last legal values, x before the first one and after a long illegal state
  always @(D or D_N or data_held_illegal)
    if ((D ^ D_N) === 1'b1)
      data = D;
    else if (data_held_illegal === 1'b1)
      data = 1'bx;
  always @(CLK or CLK_N or clock_held_illegal)
    if ((CLK ^ CLK_N) === 1'b1)
      clock = CLK;
    else if (clock_held_illegal === 1'b1)
      clock = 1'bx;

  // State
  reg state, clock_before, violated;

  // Flip-flop, Q takes D at the rise of CLK. Assign the state after the time
  // step's other events, so that in a zero-delay simulation the next register
  // on the same clock still takes the old Q.
  always @(clock) begin

    // Take D at a rising edge, and x at an edge from or to x that could be one
    if (clock_before === 1'b0 && clock === 1'b1)
      state <= (violated === 1'b1) ? 1'bx : data;
    else if (clock_before !== 1'b1 && clock !== 1'b0 && state !== data)
      state <= 1'bx;

    // Clear a timing violation while CLK = 0
    if (clock === 1'b0)
      violated = 1'b0;
    clock_before = clock;
  end

  // Take x at a timing violation. Keep it until CLK falls, because the clock
  // pair may rise up to the window after CLK does and would take D again.
  always @(notifier) begin
    violated = 1'b1;
    state <= 1'bx;
  end

  // Outputs
  buf (Q, state);
  not (Q_N, state);
endmodule
`endcelldefine
