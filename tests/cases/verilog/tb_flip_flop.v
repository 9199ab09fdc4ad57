// Testbench of the CML_DFF model, start-up, capture, illegal pairs and timing checks

// Run it with iverilog without -gspecify on the model that quelm.verilog
// writes from the flip-flop case Liberty. Its setup and hold at 0.08 ns are
// 0.0300 and 0.0200 ns for a rising D and 0.0350 and 0.0250 ns for a falling D.

`timescale 1ns/10fs
module tb_flip_flop;
  reg D, D_N, CLK, CLK_N;
  wire Q, Q_N;
  supply1 vdd;
  supply0 vss;
  integer checks = 0, misses = 0;
  reg seen_x = 1'b0;
  real window, step;

  // Setup and hold of the case
  localparam real SETUP_RISE = 0.0300, HOLD_RISE = 0.0200, SETUP_FALL = 0.0350, HOLD_FALL = 0.0250;

  // Margin of the cases beside each limit
  localparam real MARGIN = 0.001;

  CML_DFF dut (.Q(Q), .Q_N(Q_N), .D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .VBN(1'b0)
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
  task set_clock(input value);
    begin
      CLK = value;
      CLK_N = !value;
    end
  endtask

  initial begin
    window = dut.WINDOW;
    step = dut.STEP;
    $display("window %.4f ns, step %.5f ns", window, step);

    // Start-up
    #1 expect_outputs("start-up, no input yet", 1'bx);
    set_data(1);
    set_clock(0);
    #1 expect_outputs("start-up, legal pairs, no edge yet", 1'bx);
    set_clock(1);
    #1 expect_outputs("first rising edge", 1'b1);

    // Capture on the rising edge only
    set_clock(0);
    #1 expect_outputs("falling edge keeps", 1'b1);
    set_data(0);
    #1 expect_outputs("D moves while CLK = 0", 1'b1);
    set_clock(1);
    #1 expect_outputs("rising edge takes D", 1'b0);
    set_data(1);
    #1 expect_outputs("D moves while CLK = 1", 1'b0);
    set_clock(0);
    #1 expect_outputs("falling edge with new D keeps", 1'b0);

    // Rise with CLK first, (1, 1) for the window
    seen_x = 0;
    CLK = 1;
    #(window / 2) expect_outputs("rise, CLK first, inside", 1'b0);
    #(window / 2) CLK_N = 0;
    #1 expect_outputs("rise, CLK first, after", 1'b1);
    expect_bit("rise, CLK first, no x", seen_x, 1'b0);

    // Fall with CLK first, (0, 0) for the window
    set_data(0);
    #1 seen_x = 0;
    CLK = 0;
    #(window) CLK_N = 1;
    #1 expect_outputs("fall, CLK first, keeps", 1'b1);
    expect_bit("fall, CLK first, no x", seen_x, 1'b0);

    // Rise with CLK_N first, (0, 0) for the window
    seen_x = 0;
    CLK_N = 0;
    #(window / 2) expect_outputs("rise, CLK_N first, inside", 1'b1);
    #(window / 2) CLK = 1;
    #1 expect_outputs("rise, CLK_N first, after", 1'b0);
    expect_bit("rise, CLK_N first, no x", seen_x, 1'b0);

    // Fall with CLK_N first, (1, 1) for the window
    set_data(1);
    #1 seen_x = 0;
    CLK_N = 1;
    #(window) CLK = 0;
    #1 expect_outputs("fall, CLK_N first, keeps", 1'b0);
    expect_bit("fall, CLK_N first, no x", seen_x, 1'b0);

    // D through the window in both orders, then a capture
    seen_x = 0;
    D = 0;
    #(window) D_N = 1;
    #1 D_N = 0;
    #(window) D = 1;
    #1 set_clock(1);
    #1 expect_outputs("D through the window in both orders, captured", 1'b1);
    expect_bit("D through the window in both orders, no x", seen_x, 1'b0);
    set_clock(0);
    #1;

    // Illegal clock two steps past the window at a rising edge, with D unlike the state
    set_data(0);
    #1 CLK = 1;
    #(window + 2 * step) CLK_N = 0;
    #1 expect_outputs("rise, clock past the window", 1'bx);
    set_clock(0);
    #1 set_clock(1);
    #1 expect_outputs("clean edge after the illegal clock", 1'b0);
    set_clock(0);

    // Illegal D past the window at a rising edge
    #1 D = 1;
    #1 set_clock(1);
    #1 expect_outputs("D held illegal at the edge", 1'bx);
    set_clock(0);
    D_N = 0;
    #1 set_clock(1);
    #1 expect_outputs("clean edge after the illegal D", 1'b1);
    set_clock(0);

    // Setup violation of a falling D, which the notifier turns into x
    #1 set_data(0);
    #(SETUP_FALL - MARGIN) set_clock(1);
    #1 expect_outputs("falling D inside setup", 1'bx);
    set_clock(0);
    #1 set_clock(1);
    #1 expect_outputs("clean edge after the violation", 1'b0);
    set_clock(0);

    // Meet the setup of a rising D
    #1 seen_x = 0;
    set_data(1);
    #(SETUP_RISE + MARGIN) set_clock(1);
    #1 expect_outputs("rising D just outside setup", 1'b1);
    expect_bit("rising D just outside setup, no x", seen_x, 1'b0);
    set_clock(0);

    // Setup violation of a rising D
    #1 set_data(0);
    #1 set_clock(1);
    #1 set_clock(0);
    #1 set_data(1);
    #(SETUP_RISE - MARGIN) set_clock(1);
    #1 expect_outputs("rising D inside setup", 1'bx);
    set_clock(0);

    // Hold violation of a falling D
    #1 set_clock(1);
    #(HOLD_FALL - MARGIN) set_data(0);
    #1 expect_outputs("falling D inside hold", 1'bx);
    set_clock(0);

    // Meet the hold of a falling D
    #1 set_data(1);
    #1 seen_x = 0;
    set_clock(1);
    #(HOLD_FALL + MARGIN) set_data(0);
    #1 expect_outputs("falling D just outside hold", 1'b1);
    expect_bit("falling D just outside hold, no x", seen_x, 1'b0);
    set_clock(0);

    // Move D in the clock's time step, as a zero-delay simulation does
    #1 seen_x = 0;
    set_clock(1);
    set_data(1);
    #1 expect_bit("D in the clock's time step, no x", seen_x, 1'b0);

    $display("done, %0d checks, %0d misses", checks, misses);
    $finish;
  end
endmodule
