`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n;        // unknown until reset is applied at time 0
  logic       comp = 1'b0;
  logic       sample, cal, latch_en, done, dvalid;
  logic [8:0] dac_up, dac_dn;
  logic [5:0] trim;
  logic [9:0] data;

  always #5 clk = ~clk;

  rutile_sar dut (.*);

  wire [38:0] outputs = {sample, cal, latch_en, done, dvalid, dac_up, dac_dn, trim, data};
  logic [38:0] unknown = '0;  // output bits seen unknown after reset was applied

  // COMPARATOR PATTERN
  // The decisions alternate in a fixed pattern, so every register is exercised.
  logic [15:0] pattern = 16'hb38e;
  always @(negedge clk) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    comp <= #2 pattern[0];
  end

  // SAMPLING
  // Outputs are checked at both clock edges, from 1 ns into reset onwards.
  task automatic look();
    for (int i = 0; i < 39; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    #1 look();
    forever begin
      @(clk) #1 look();
    end
  end

  initial begin
    int count;
    rst_n = 1'b0;
    // Release away from the clock edge, run through calibration and several
    // conversions, then reset again in the middle of a conversion.
    #33 rst_n = 1'b1;
    repeat (120) @(posedge clk);
    #2 rst_n = 1'b0;
    #1 look();
    repeat (3) @(posedge clk);
    #4 rst_n = 1'b1;
    repeat (100) @(posedge clk);

    count = 0;
    for (int i = 0; i < 39; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
