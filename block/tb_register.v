// Register testbench

// Drive the routed block's netlist, block/quelm_block.v, with the cells'
// models and their specify delays. A 24-bit pattern enters at D on a 1 GHz
// clock. Each stage must hold no x once the clock has filled it, and the
// output, retimed while the clock is low, must give the pattern four clocks
// later and hold it through the next high half. Then D and D_N are held both high over one rising edge, longer than
// any model's illegal-state window, and that x must come out four clocks
// later. The run ends with $fatal on the first miss.
`timescale 1ns/10fs
module tb_register;
  localparam PERIOD = 1.0;
  localparam BITS = 24;
  localparam STAGES = 4;

  // Supplies and inputs
  supply1 vdd;
  supply0 vss;
  reg d = 1'b0;
  reg d_n = 1'b1;
  reg clk = 1'b0;
  wire q, q_n;
  reg [BITS - 1:0] pattern = 24'b1011_0011_1000_1101_0110_0101;
  integer cycle;
  integer misses = 0;

  quelm_block dut (.IREF(1'b1), .D(d), .D_N(d_n), .CLK(clk), .CLK_N(~clk), .Q(q), .Q_N(q_n), .VDD(vdd), .VSS(vss));

  // Check one value, counting and printing a miss
  task expect_bit(input [127:0] what, input got, input want);
    if (got !== want) begin
      misses = misses + 1;
      $display("tb_register: cycle %0d: %0s is %b, expected %b", cycle, what, got, want);
    end
  endtask

  // Stage outputs, s1 the first
  function stage(input integer k);
    case (k)
      1: stage = dut.s1;
      2: stage = dut.s2;
      3: stage = dut.s3;
      default: stage = dut.s4;
    endcase
  endfunction

  // Check every filled stage and the retimed output, just before the rising
  // edge after the one at which they captured
  task check(input integer captured);
    for (integer k = 1; k <= STAGES; k = k + 1)
      if (captured + 1 >= k)
        expect_bit("stage", stage(k), pattern[(captured + 1 - k) % BITS]);
    if (captured >= STAGES - 1) begin
      expect_bit("Q", q, pattern[(captured + 1 - STAGES) % BITS]);
      expect_bit("Q_N", q_n, ~pattern[(captured + 1 - STAGES) % BITS]);
    end
    $display("tb_register: edge %0d stages %b%b%b%b Q %b Q_N %b", captured, dut.s1, dut.s2, dut.s3, dut.s4, q, q_n);
  endtask

  initial begin
    $display("tb_register: %0d bits at %0.1f GHz through %0d stages", BITS, 1.0 / PERIOD, STAGES);

    // Shift the pattern, D changing in the clock's low half, and read each
    // edge's capture 10 ps before the next rising edge
    for (cycle = 0; cycle <= BITS + STAGES; cycle = cycle + 1) begin
      #(PERIOD / 4) d = pattern[cycle % BITS];
      d_n = ~d;
      #(PERIOD / 4 - 0.01);
      if (cycle > 0) check(cycle - 1);
      #0.01 clk = 1'b1;

      // Check that the retiming latch holds through the high half
      #(PERIOD / 2 - 0.01);
      if (cycle >= STAGES) expect_bit("Q in the high half", q, pattern[(cycle - STAGES) % BITS]);
      #0.01 clk = 1'b0;
    end

    // Hold an illegal input pair over one rising edge, then shift legal data
    $display("tb_register: D and D_N held high over edge %0d", cycle);
    #(PERIOD / 4) d = 1'b1;
    d_n = 1'b1;
    #(PERIOD / 4) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    for (integer k = 1; k <= STAGES; k = k + 1) begin
      #(PERIOD / 4) d = 1'b0;
      d_n = 1'b1;
      #(PERIOD / 4 - 0.01);
      $display("tb_register: %0d edges after it stages %b%b%b%b Q %b Q_N %b", k - 1, dut.s1, dut.s2, dut.s3, dut.s4, q, q_n);
      if (k == STAGES)
        expect_bit("Q after the illegal pair", q, 1'bx);
      #0.01 clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end

    // Judge the run
    if (misses) $fatal(1, "tb_register: FAIL, %0d misses", misses);
    $display("tb_register: PASS, the pattern came out %0d clocks later and the illegal pair as x", STAGES);
    $finish;
  end
endmodule
