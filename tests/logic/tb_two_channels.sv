`timescale 1ns / 1ps

module tb_two_channels;

  logic clk = 1'b0;
  logic rst_n;
  logic [1:0] comp = '0;
  logic [1:0] sample, cal, latch_en, done, dvalid;
  logic [8:0] dac_up [2], dac_dn [2];
  logic [5:0] trim [2];
  logic [9:0] data [2];

  always #5 clk = ~clk;

  // TWO CHANNELS ON ONE CLOCK AND RESET
  for (genvar c = 0; c < 2; c++) begin : g_channel
    rutile_sar sar (
      .clk, .rst_n, .comp(comp[c]),
      .sample(sample[c]), .cal(cal[c]), .latch_en(latch_en[c]), .done(done[c]),
      .dvalid(dvalid[c]), .dac_up(dac_up[c]), .dac_dn(dac_dn[c]), .trim(trim[c]),
      .data(data[c])
    );
  end

  // Unequal decision streams, so the channels trim and convert differently
  logic [15:0] pattern [2] = '{16'hace1, 16'h1d0f};
  always @(negedge clk)
    for (int c = 0; c < 2; c++) begin
      pattern[c] <= {pattern[c][14:0], pattern[c][15] ^ pattern[c][13] ^ pattern[c][12] ^ pattern[c][10]};
      comp[c] <= #2 pattern[c][0];
    end

  // CHECKS
  int passed = 0;
  int failed = 0;
  realtime rise_a [$];
  realtime rise_b [$];

  always @(posedge sample[0]) rise_a.push_back($realtime);
  always @(posedge sample[1]) rise_b.push_back($realtime);

  always @(posedge clk) begin
    #1;
    if ({sample[0], cal[0], latch_en[0], done[0], dvalid[0]} === {sample[1], cal[1], latch_en[1], done[1], dvalid[1]})
      passed++;
    else begin
      failed++;
      $display("FAIL %0t: channels differ in SAMPLE CAL LATCH_EN DONE DVALID", $time);
    end
  end

  task automatic compare_edges();
    if (rise_a.size() == 0) begin
      failed++;
      $display("FAIL %0t: no conversion", $time);
    end
    while (rise_a.size() > 0 || rise_b.size() > 0) begin
      if (rise_a.size() == 0 || rise_b.size() == 0) begin
        failed++;
        $display("FAIL: unequal number of SAMPLE edges");
        break;
      end
      if (rise_a.pop_front() == rise_b.pop_front()) passed++;
      else begin
        failed++;
        $display("FAIL: SAMPLE edges at different times");
      end
    end
  endtask

  // RESET RELEASED ON THE FALLING CLOCK EDGE
  // Half a clock of setup and of hold to the rising edge of clk that follows.
  initial begin
    rst_n = 1'b0;
    for (int run = 0; run < 4; run++) begin
      repeat (2 + run) @(posedge clk);
      @(negedge clk) rst_n = 1'b1;
      repeat (54 + 12 * (4 + run) + run) @(posedge clk);
      compare_edges();
      @(negedge clk) rst_n = 1'b0;
    end
    $display("tb_two_channels: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
