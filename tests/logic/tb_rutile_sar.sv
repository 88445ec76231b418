`timescale 1ns / 1ps

module tb_rutile_sar;

  // STIMULUS AND DUT
  logic       clk = 1'b0;  // CLKL
  logic       rst_n = 1'b0;
  logic       comp = 1'b0;
  logic       sample, cal, latch_en, done, dvalid;
  logic [8:0] dac_up, dac_dn;
  logic [5:0] trim;
  logic [9:0] data;

  always #5 clk = ~clk;

  rutile_sar dut (.*);

  // BEHAVIOURAL CONVERTER
  localparam real Lsb = 1.0 / 512.0;  // V differential, 1.0 V reference span
  real vin = 0.0;         // differential input
  real offset = 0.0;      // comparator offset
  real trim_step = 1.5e-3;
  real held = 0.0;
  int  flip_votes = 0;    // bit i set: vote i of every trim step is inverted
  int  vote = 0;

  always @(posedge latch_en) vote = 0;

  function automatic real dac_shift();
    real total = 0.0;
    for (int k = 0; k < 9; k++)
      total += (real'(dac_up[k]) - real'(dac_dn[k])) * (2.0 ** k) * Lsb;
    return total;
  endfunction

  function automatic real comparator_input();
    real top = cal ? 0.0 : held + dac_shift();
    return top + offset + trim_step * (31.5 - trim) + (cal ? trim_step / 2.0 : 0.0);
  endfunction

  always @* if (sample) held = vin;

  // The latch evaluates while CLK (the inverse of clk) is high and holds its
  // decision until the next evaluation.
  always @(negedge clk)
    if (latch_en) begin
      logic decision;
      decision = comparator_input() > 0.0;
      if (cal) begin
        if (flip_votes[vote % 8]) decision = !decision;
        vote = vote + 1;
      end
      comp <= #2 decision;
    end

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  always @(posedge clk) begin
    #1;
    if (|(dac_up & dac_dn))
      check(0, $sformatf("UP and DN both set: %b %b", dac_up, dac_dn));
    if (sample && latch_en) check(0, "LATCH_EN high while tracking");
    if (cal && sample) check(0, "sampler closed during calibration");
  end

  int clocks = 0;  // clk edges since reset release
  always @(posedge clk or negedge rst_n)
    if (!rst_n) clocks <= 0;
    else        clocks <= clocks + 1;

  // ACTIONS
  task automatic reset_and_calibrate(input real channel_offset, input int flips);
    int done_clock;
    int expected;
    offset = channel_offset;
    flip_votes = flips;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    @(posedge done);
    done_clock = clocks;
    check(done_clock == 54, $sformatf("DONE after %0d clocks, not 54", done_clock));
    expected = int'($floor(offset / trim_step + 32.0));
    if (expected < 0) expected = 0;
    if (expected > 63) expected = 63;
    check(trim == expected, $sformatf("offset %0.2f steps: trim %0d, expected %0d",
                                      offset / trim_step, trim, expected));
    check(!cal, "CAL still high with DONE");
  endtask

  task automatic convert(input real value);
    real effective;
    int expected;
    int start;
    vin = value;
    @(posedge dvalid);
    // The conversion now reported was sampled before vin changed, so take the next.
    @(posedge dvalid);
    start = clocks;
    effective = value + offset + trim_step * (31.5 - trim);
    expected = int'($floor(effective / Lsb)) + 512;
    if (expected < 0) expected = 0;
    if (expected > 1023) expected = 1023;
    check(data == expected, $sformatf("vin %0.4f V: code %0d, expected %0d", value, data, expected));
    check((start - 66) % 12 == 0, $sformatf("DVALID at clock %0d, not 66 + 12n", start));
    @(posedge clk);
    #1 check(!dvalid, "DVALID longer than one clock");
  endtask

  real inputs[] = '{0.0013, -0.0013, 0.5007, -0.7003, 0.9987, -0.9993, 0.2509, -0.0371, 1.2, -1.2};

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_rutile_sar.vcd");
      $dumpvars(0, tb_rutile_sar);
    end

    // Offsets in trim steps, one on each side and a clipped one
    reset_and_calibrate(3.3 * 1.5e-3, 0);
    foreach (inputs[i]) convert(inputs[i]);
    reset_and_calibrate(-10.2 * 1.5e-3, 0);
    convert(0.3333);
    convert(-0.0021);
    reset_and_calibrate(40.0 * 1.5e-3, 0);
    reset_and_calibrate(0.4 * 1.5e-3, 0);
    convert(0.0004);

    // Wrong votes that the majority must outvote
    reset_and_calibrate(-3.7 * 1.5e-3, 8'b0000_0001);
    reset_and_calibrate(7.6 * 1.5e-3, 8'b0001_0101);
    convert(-0.4444);

    // Reset in the middle of a conversion
    vin = 0.8;
    repeat (5) @(posedge clk);
    reset_and_calibrate(1.2 * 1.5e-3, 0);
    convert(0.1234);

    $display("tb_rutile_sar: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL timeout");
    $display("tb_rutile_sar: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
