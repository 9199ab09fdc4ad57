// Testbench of the CML_DLAT model, start-up, illegal pairs and timing checks

// Run it with iverilog without -gspecify on the model that quelm.verilog
// writes from the flip-flop case Liberty. Its setup and hold at 0.08 ns are
// 0.0269 and 0.0469 ns for a rising D and 0.0369 and 0.0569 ns for a falling D.

`timescale 1ns/10fs
module tb_latch;
  reg D, D_N, GATE, GATE_N;
  wire Q, Q_N;
  supply1 vdd;
  supply0 vss;
  integer checks = 0, misses = 0;
  reg seen_x = 1'b0;
  real window, step;

  // Setup and hold of the case
  localparam real SETUP_RISE = 0.0269, HOLD_RISE = 0.0469, SETUP_FALL = 0.0369, HOLD_FALL = 0.0569;

  // Margin of the cases beside each limit
  localparam real MARGIN = 0.001;

  CML_DLAT dut (.Q(Q), .Q_N(Q_N), .D(D), .D_N(D_N), .GATE(GATE), .GATE_N(GATE_N), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );

  // Watch the outputs for x or z
  always @(Q or Q_N)
    if ((Q !== 1'b0 && Q !== 1'b1) || (Q_N !== 1'b0 && Q_N !== 1'b1))
      seen_x = 1'b1;

  // Report one check
  task expect_bit(input [8*72:1] name, input actual, input expected);
    begin
      checks = checks + 1;
      if (actual === expected)
        $display("check %0s: ok, %b", name, actual);
      else begin
        misses = misses + 1;
        $display("check %0s: MISS, %b where %b is expected", name, actual, expected);
      end
    end
  endtask

  // Check both outputs for a value of Q
  task expect_outputs(input [8*64:1] name, input expected);
    begin
      expect_bit({name, ", Q"}, Q, expected);
      expect_bit({name, ", Q_N"}, Q_N, expected === 1'bx ? 1'bx : !expected);
    end
  endtask

  // Move both pins of a pair in one step
  task set_data(input value);
    begin
      D = value;
      D_N = !value;
    end
  endtask
  task set_gate(input value);
    begin
      GATE = value;
      GATE_N = !value;
    end
  endtask

  initial begin
    window = dut.WINDOW;
    step = dut.STEP;
    $display("window %.4f ns, step %.5f ns", window, step);

    // Start-up
    #1 expect_outputs("start-up, no input yet", 1'bx);
    set_data(1);
    set_gate(0);
    #1 expect_outputs("start-up, legal pairs, closed", 1'bx);
    set_gate(1);
    #1 expect_outputs("first opening", 1'b1);

    // Fall of D with D first, (0, 0) for the window
    seen_x = 0;
    D = 0;
    #(window / 2) expect_outputs("open, D falls, D first, inside", 1'b1);
    #(window / 2) D_N = 1;
    #1 expect_outputs("open, D falls, D first, after", 1'b0);
    expect_bit("open, D falls, D first, no x", seen_x, 1'b0);

    // Rise of D with D_N first, (0, 0) for the window
    seen_x = 0;
    D_N = 0;
    #(window) D = 1;
    #1 expect_outputs("open, D rises, D_N first, after", 1'b1);
    expect_bit("open, D rises, D_N first, no x", seen_x, 1'b0);

    // Close with GATE first, (0, 0) for the window, then move D
    seen_x = 0;
    GATE = 0;
    #(window) GATE_N = 1;
    #1 set_data(0);
    #1 expect_outputs("closed, GATE first, holds", 1'b1);
    expect_bit("closed, GATE first, no x", seen_x, 1'b0);

    // Open with GATE first, (1, 1) for the window
    seen_x = 0;
    GATE = 1;
    #(window) GATE_N = 0;
    #1 expect_outputs("opened, GATE first", 1'b0);
    expect_bit("opened, GATE first, no x", seen_x, 1'b0);

    // Close with GATE_N first, (1, 1) for the window, then move D
    seen_x = 0;
    GATE_N = 1;
    #(window) GATE = 0;
    #1 set_data(1);
    #1 expect_outputs("closed, GATE_N first, holds", 1'b0);
    expect_bit("closed, GATE_N first, no x", seen_x, 1'b0);

    // Open with GATE_N first, (0, 0) for the window
    seen_x = 0;
    GATE_N = 0;
    #(window) GATE = 1;
    #1 expect_outputs("opened, GATE_N first", 1'b1);
    expect_bit("opened, GATE_N first, no x", seen_x, 1'b0);

    // Illegal D two steps past the window while open
    seen_x = 0;
    D = 0;
    #(window + 2 * step) D_N = 1;
    #1 expect_bit("open, D past the window, x", seen_x, 1'b1);
    expect_outputs("open, D past the window, after", 1'b0);

    // Illegal gate two steps past the window while closed, with D unlike the state
    set_gate(0);
    #1 set_data(1);
    seen_x = 0;
    GATE_N = 0;
    #(window + 2 * step) GATE_N = 1;
    #1 expect_outputs("closed, gate past the window", 1'bx);

    // Open and close cleanly
    set_gate(1);
    #1 expect_outputs("reopened after the illegal gate", 1'b1);
    set_gate(0);
    #1;

    // Setup violation of a falling D, which the notifier turns into x
    set_gate(1);
    #1 seen_x = 0;
    #1 set_data(0);
    #(SETUP_FALL - MARGIN) set_gate(0);
    #1 expect_outputs("falling D inside setup", 1'bx);

    // Reopen, then meet the setup of a rising D
    set_gate(1);
    #1 expect_outputs("reopened after the violation", 1'b0);
    seen_x = 0;
    set_data(1);
    #(SETUP_RISE + MARGIN) set_gate(0);
    #1 expect_outputs("rising D just outside setup", 1'b1);
    expect_bit("rising D just outside setup, no x", seen_x, 1'b0);

    // Setup violation of a rising D
    set_gate(1);
    set_data(0);
    #1 seen_x = 0;
    set_data(1);
    #(SETUP_RISE - MARGIN) set_gate(0);
    #1 expect_outputs("rising D inside setup", 1'bx);

    // Hold violation of a falling D
    set_gate(1);
    #1 set_data(1);
    #1 set_gate(0);
    #(HOLD_FALL - MARGIN) set_data(0);
    #1 expect_outputs("falling D inside hold", 1'bx);

    // Meet the hold of a falling D
    set_gate(1);
    #1 set_data(1);
    #1 seen_x = 0;
    set_gate(0);
    #(HOLD_FALL + MARGIN) set_data(0);
    #1 expect_outputs("falling D just outside hold", 1'b1);
    expect_bit("falling D just outside hold, no x", seen_x, 1'b0);

    // Move D in the closing time step, as a zero-delay simulation does
    set_gate(1);
    #1 seen_x = 0;
    set_gate(0);
    set_data(1);
    #1 expect_bit("D in the closing time step, no x", seen_x, 1'b0);

    $display("done, %0d checks, %0d misses", checks, misses);
    $finish;
  end
endmodule
