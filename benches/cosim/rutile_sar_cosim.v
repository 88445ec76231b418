// Packs rutile_sar into one input and two output vectors for d_cosim.
module rutile_sar_cosim (
  input  logic [3:0]  logic_in,   // CLKL RST_N COMP TRIM_MID
  output logic [20:0] drive_out,  // SAMPLE CAL LATCH_EN UP8..UP0 DN8..DN0
  output logic [17:0] result_out  // T5..T0 D9..D0 DVALID DONE
);

  // The outputs are split because the d_cosim shim selects bits with a shift
  // of a 32-bit int, which fails above bit 31. Both halves are kept between
  // 17 and 32 bits and declared in alphabetical order, so that vlnggen, which
  // sorts ports by width, keeps them in this order.
  logic [5:0] trim;

  rutile_sar sar (
    .clk      (logic_in[3]),
    .rst_n    (logic_in[2]),
    .comp     (logic_in[1]),
    .sample   (drive_out[20]),
    .cal      (drive_out[19]),
    .latch_en (drive_out[18]),
    .dac_up   (drive_out[17:9]),
    .dac_dn   (drive_out[8:0]),
    .trim     (trim),
    .data     (result_out[11:2]),
    .dvalid   (result_out[1]),
    .done     (result_out[0])
  );

  // TRIM_MID is bench equipment: the offset bench raises it to read the
  // untrimmed offset at mid code after the trimmed one, in the same draw.
  assign result_out[17:12] = logic_in[0] ? 6'b100000 : trim;

endmodule
