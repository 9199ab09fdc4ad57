// Testbench of the CML_BUF_X1 model, start-up and illegal pairs

// Run it with iverilog without -gspecify, so that the outputs follow the
// model's state at once and show an x as short as one step of 10 fs.

`timescale 1ns/10fs
module tb_buffer;
  reg A, A_N;
  wire X, X_N;
  supply1 vdd;
  supply0 vss;
  integer checks = 0, misses = 0;
  reg seen_x = 1'b0;
  real window, step;

  CML_BUF_X1 dut (.X(X), .X_N(X_N), .A(A), .A_N(A_N), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );

  // Watch the outputs for x or z
  always @(X or X_N)
    if ((X !== 1'b0 && X !== 1'b1) || (X_N !== 1'b0 && X_N !== 1'b1))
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

  // Check both outputs for a value of X
  task expect_outputs(input [8*64:1] name, input expected);
    begin
      expect_bit({name, ", X"}, X, expected);
      expect_bit({name, ", X_N"}, X_N, expected === 1'bx ? 1'bx : !expected);
    end
  endtask

  initial begin
    window = dut.WINDOW;
    step = dut.STEP;
    $display("window %.4f ns, step %.5f ns", window, step);

    // Start-up
    #1 expect_outputs("start-up, no input yet", 1'bx);
    A = 1; A_N = 1;
    #1 expect_outputs("start-up, illegal pair", 1'bx);
    A_N = 0;
    #1 expect_outputs("first legal input", 1'b1);

    // Fall with A first, (0, 0) for the window
    seen_x = 0;
    A = 0;
    #(window / 2) expect_outputs("fall, A first, inside the illegal state", 1'b1);
    #(window / 2) A_N = 1;
    #1 expect_outputs("fall, A first, after", 1'b0);
    expect_bit("fall, A first, no x", seen_x, 1'b0);

    // Rise with A first, (1, 1) for the window
    seen_x = 0;
    A = 1;
    #(window / 2) expect_outputs("rise, A first, inside the illegal state", 1'b0);
    #(window / 2) A_N = 0;
    #1 expect_outputs("rise, A first, after", 1'b1);
    expect_bit("rise, A first, no x", seen_x, 1'b0);

    // Fall with A_N first, (1, 1) for the window
    seen_x = 0;
    A_N = 1;
    #(window / 2) expect_outputs("fall, A_N first, inside the illegal state", 1'b1);
    #(window / 2) A = 0;
    #1 expect_outputs("fall, A_N first, after", 1'b0);
    expect_bit("fall, A_N first, no x", seen_x, 1'b0);

    // Rise with A_N first, (0, 0) for the window
    seen_x = 0;
    A_N = 0;
    #(window / 2) expect_outputs("rise, A_N first, inside the illegal state", 1'b0);
    #(window / 2) A = 1;
    #1 expect_outputs("rise, A_N first, after", 1'b1);
    expect_bit("rise, A_N first, no x", seen_x, 1'b0);

    // Fall with A first, two steps past the window
    seen_x = 0;
    A = 0;
    #(window + 2 * step) A_N = 1;
    #1 expect_bit("fall, A first, past the window, x", seen_x, 1'b1);
    expect_outputs("fall, A first, past the window, after", 1'b0);

    // Rise with A_N first, two steps past the window
    seen_x = 0;
    A_N = 0;
    #(window + 2 * step) A = 1;
    #1 expect_bit("rise, A_N first, past the window, x", seen_x, 1'b1);
    expect_outputs("rise, A_N first, past the window, after", 1'b1);

    // Hold an illegal pair
    A_N = 1;
    #1 expect_outputs("held (1, 1)", 1'bx);
    A = 0;
    #1 expect_outputs("legal after the held pair", 1'b0);

    // Float one pin
    A_N = 1'bz;
    #1 expect_outputs("A_N floating", 1'bx);
    A_N = 1;
    #1 expect_outputs("legal after the floating pin", 1'b0);

    $display("done, %0d checks, %0d misses", checks, misses);
    $finish;
  end
endmodule
