// Successive-approximation controller of the Rutile channel, with the start-up comparator trim.
module rutile_sar (
  input  logic       clk,       // CLKL, the inverse of CLK
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic       cal,
  output logic       latch_en,
  output logic       done,
  output logic       dvalid,
  output logic [8:0] dac_up,
  output logic [8:0] dac_dn,
  output logic [5:0] trim,
  output logic [9:0] data
);

  // RESET SYNCHRONISER
  logic [1:0] sync_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= '0;
    else        sync_q <= {sync_q[0], 1'b1};

  wire run = sync_q[1];

  // SEQUENCER
  logic       search_q;  // trim search under way
  logic [3:0] count_q;   // clock within a settling wait, trim step or conversion
  logic [2:0] bit_q;     // trim bit on trial
  logic [2:0] ones_q;    // votes of 1 so far in a trim step

  wire idle        = !search_q && !done;
  wire settle_end  = idle && run && count_q == 4'd3;
  wire vote_last   = search_q && count_q == 4'd7;
  wire search_end  = vote_last && bit_q == 3'd0;
  wire convert_end = done && count_q == 4'd11;
  wire keep        = {1'b0, ones_q} + {3'b000, comp} >= 4'd4;

  // CAL is loaded from the first synchroniser flop, so it rises on the same
  // edge as the synchronised release and the four settling clocks follow it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal      <= 1'b0;
      search_q <= 1'b0;
      done     <= 1'b0;
      sample   <= 1'b0;
      latch_en <= 1'b0;
      dvalid   <= 1'b0;
      count_q  <= '0;
    end else begin
      dvalid <= convert_end;

      if (idle) begin
        cal <= sync_q[0];
        if (settle_end) begin
          search_q <= 1'b1;
          count_q  <= '0;
        end else if (run) begin
          count_q <= count_q + 4'd1;
        end

      end else if (search_q) begin
        latch_en <= !vote_last;
        count_q  <= vote_last ? 4'd0 : count_q + 4'd1;
        if (search_end) begin
          search_q <= 1'b0;
          cal      <= 1'b0;
          done     <= 1'b1;
          sample   <= 1'b1;
        end

      end else begin
        count_q <= convert_end ? 4'd0 : count_q + 4'd1;
        if (count_q == 4'd1) begin
          sample   <= 1'b0;
          latch_en <= 1'b1;
        end else if (convert_end) begin
          sample   <= 1'b1;
          latch_en <= 1'b0;
        end
      end
    end

  // CLOCK GATES
  // Latch-based gates: the enable is caught while clk is low, so the gated
  // clock is a clean copy of the selected rising edges.
  localparam int Gates = 12;
  localparam int GateTrim = 9, GateSearch = 10, GateData = 11;

  logic [Gates-1:0] gate_enable;
  logic [Gates-1:0] gate_q;
  logic [Gates-1:0] gclk;

  always_comb begin
    for (int k = 0; k < 9; k++)
      gate_enable[k] = done && (count_q == 4'(10 - k) || count_q == 4'd11);
    gate_enable[GateTrim]   = settle_end || vote_last;
    gate_enable[GateSearch] = settle_end || search_q;
    gate_enable[GateData]   = convert_end;
  end

  always_latch
    if (!clk) gate_q = gate_enable;

  assign gclk = {Gates{clk}} & gate_q;

  // TRIM SEARCH
  always_ff @(posedge gclk[GateSearch] or negedge rst_n)
    if (!rst_n) begin
      bit_q  <= '0;
      ones_q <= '0;
    end else if (settle_end) begin
      bit_q  <= 3'd5;
      ones_q <= '0;
    end else if (vote_last) begin
      bit_q  <= bit_q - 3'd1;
      ones_q <= '0;
    end else if (count_q != 4'd0) begin
      ones_q <= ones_q + {2'b00, comp};
    end

  // The trial bit is resolved and the next one set on the same edge.
  wire [5:0] trial = 6'b000001 << bit_q;

  always_ff @(posedge gclk[GateTrim] or negedge rst_n)
    if (!rst_n)          trim <= '0;
    else if (settle_end) trim <= 6'b100000;
    else                 trim <= (trim & ~trial) | (keep ? trial : 6'b0) | (trial >> 1);

  // DAC BITS
  // Bit k is set by decision 9 - k and cleared after the tenth decision.
  for (genvar k = 0; k < 9; k++) begin : g_dac
    logic up_q, dn_q;

    always_ff @(posedge gclk[k] or negedge rst_n)
      if (!rst_n) begin
        up_q <= 1'b0;
        dn_q <= 1'b0;
      end else begin
        up_q <= !convert_end && !comp;
        dn_q <= !convert_end && comp;
      end

    assign dac_up[k] = up_q;
    assign dac_dn[k] = dn_q;
  end

  // OUTPUT CODE
  // The DN register of bit k holds decision 9 - k, the sign in bit 8.
  always_ff @(posedge gclk[GateData] or negedge rst_n)
    if (!rst_n) data <= '0;
    else        data <= {dac_dn, comp};

endmodule
