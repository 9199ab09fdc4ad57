// Testbench of the models in a chain, with the specify delays of the typical Liberty

// Run it with iverilog -gspecify on the committed models. Two CML_BUF_X1 in
// series drive the data pair and two the clock pair of a CML_DFF and a
// CML_DLAT. The rise and fall delays of each buffer differ, so each edge
// reaches the flip-flop and the latch through an illegal state as long as
// the buffer's gap, which is the whole window when the buffer holds the
// library's largest gap. Neither may show an x after its first capture.

`timescale 1ns/10fs
module tb_chain;
  reg data_in = 1'b0, clock_in = 1'b0;
  wire data_first, data_first_n, data, data_n, clock_first, clock_first_n, clock, clock_n;
  wire flip_flop_q, flip_flop_q_n, latch_q, latch_q_n;
  supply1 vdd;
  supply0 vss;
  integer checks = 0, misses = 0, cycle;
  reg seen_x = 1'b0, expected;
  reg [15:0] pattern = 16'b1011_0010_1110_0101;

  // Drivers
  CML_BUF_X1 data_buffer_first (.X(data_first), .X_N(data_first_n), .A(data_in), .A_N(~data_in), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );
  CML_BUF_X1 data_buffer (.X(data), .X_N(data_n), .A(data_first), .A_N(data_first_n), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );
  CML_BUF_X1 clock_buffer_first (.X(clock_first), .X_N(clock_first_n), .A(clock_in), .A_N(~clock_in), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );
  CML_BUF_X1 clock_buffer (.X(clock), .X_N(clock_n), .A(clock_first), .A_N(clock_first_n), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );

  // Loads
  CML_DFF flip_flop (.Q(flip_flop_q), .Q_N(flip_flop_q_n), .D(data), .D_N(data_n), .CLK(clock), .CLK_N(clock_n), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );
  CML_DLAT latch (.Q(latch_q), .Q_N(latch_q_n), .D(data), .D_N(data_n), .GATE(clock), .GATE_N(clock_n), .VBN(1'b0)
`ifdef USE_POWER_PINS
    , .VDD(vdd), .VSS(vss)
`endif
    );

  // Measure the illegal states of the pairs that the flip-flop and the latch
  // read, and count which pin moved first into each
  real data_since = -1.0, clock_since = -1.0, data_longest = 0.0, clock_longest = 0.0;
  integer data_first_moved = 0, data_n_first_moved = 0, clock_first_moved = 0, clock_n_first_moved = 0;
  reg data_before = 1'bx, clock_before = 1'bx;
  always @(data or data_n)
    if (data === data_n) begin
      data_since = $realtime;
      if (data !== data_before) data_first_moved = data_first_moved + 1;
      else data_n_first_moved = data_n_first_moved + 1;
    end
    else begin
      if (data_since >= 0.0 && $realtime - data_since > data_longest) data_longest = $realtime - data_since;
      data_since = -1.0;
      data_before = data;
    end
  always @(clock or clock_n)
    if (clock === clock_n) begin
      clock_since = $realtime;
      if (clock !== clock_before) clock_first_moved = clock_first_moved + 1;
      else clock_n_first_moved = clock_n_first_moved + 1;
    end
    else begin
      if (clock_since >= 0.0 && $realtime - clock_since > clock_longest) clock_longest = $realtime - clock_since;
      clock_since = -1.0;
      clock_before = clock;
    end

  // Watch every pin for x or z after the first capture. An output pair
  // passes through an illegal state at each edge too, which is no x.
  always @(flip_flop_q or flip_flop_q_n or latch_q or latch_q_n or data or data_n or clock or clock_n)
    if ($realtime > 1.5 && ^{flip_flop_q, flip_flop_q_n, latch_q, latch_q_n, data, data_n, clock, clock_n} === 1'bx) begin
      if (!seen_x) $display("x at %.5f ns", $realtime);
      seen_x = 1'b1;
    end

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

  // Clock of 1 GHz, data moving in the middle of the low phase
  initial begin
    $display("window %.4f ns", flip_flop.WINDOW);
    #0.5;
    for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
      #0.25 data_in = pattern[cycle];
      expected = pattern[cycle];
      #0.25 clock_in = 1'b1;
      #0.3;
      expect_bit("flip-flop takes D", flip_flop_q, expected);
      expect_bit("latch follows D", latch_q, expected);
      #0.2 clock_in = 1'b0;
    end
    #1;
    $display("illegal states at the data pair: %0d with D first, %0d with D_N first, longest %.5f ns",
             data_first_moved, data_n_first_moved, data_longest);
    $display("illegal states at the clock pair: %0d with CLK first, %0d with CLK_N first, longest %.5f ns",
             clock_first_moved, clock_n_first_moved, clock_longest);
    expect_bit("data pair with D first", data_first_moved > 0, 1'b1);
    expect_bit("data pair with D_N first", data_n_first_moved > 0, 1'b1);
    expect_bit("clock pair with CLK first", clock_first_moved > 0, 1'b1);
    expect_bit("clock pair with CLK_N first", clock_n_first_moved > 0, 1'b1);

    // Compare with half a step of room, since $realtime differences carry rounding
    expect_bit("data pair's longest illegal state within the window", data_longest <= flip_flop.WINDOW + flip_flop.STEP / 2, 1'b1);
    expect_bit("clock pair's longest illegal state within the window", clock_longest <= flip_flop.WINDOW + flip_flop.STEP / 2, 1'b1);
    expect_bit("no x after the first capture", seen_x, 1'b0);
    $display("done, %0d checks, %0d misses", checks, misses);
    $finish;
  end
endmodule
