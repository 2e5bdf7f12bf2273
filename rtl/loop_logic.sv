// Loop logic top

module loop_logic #(
  parameter real        FRACTION = 0.93,
  parameter logic [2:0] BAND = 3'd4,
  parameter int         MMD_LATENCY = 1
) (
  input  logic [3:0]  din,
  output logic [15:0] dout
);

  localparam logic [24:0] FRACTION_CODE = 25'($rtoi(FRACTION * 16777216.0 + 0.5));

  logic outside, ref_clock, fdiv, reset;
  logic [1:0] fdiv_reset_sync, ref_reset_sync;
  logic fdiv_reset, ref_reset;
  logic clk_en, cal;
  logic [4:0] m, dac;
  logic dac_sign;

  assign {outside, ref_clock, fdiv, reset} = din;

  // release reset on each clock
  always_ff @(posedge fdiv or posedge reset) begin
    if (reset) fdiv_reset_sync <= '0;
    else       fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};
  end
  assign fdiv_reset = ~fdiv_reset_sync[1];

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset) ref_reset_sync <= '0;
    else       ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end
  assign ref_reset = ~ref_reset_sync[1];

  // output enable after reset
  always_ff @(posedge ref_clock or posedge ref_reset) begin
    if (ref_reset) clk_en <= 1'b0;
    else           clk_en <= 1'b1;
  end
  assign cal = 1'b0;

  // modulator
  mash #(.MMD_LATENCY(MMD_LATENCY)) modulator (
    .clk(fdiv),
    .reset(fdiv_reset),
    .fraction(FRACTION_CODE),
    .m(m),
    .dac(dac),
    .dac_sign(dac_sign)
  );

  assign dout = {BAND, clk_en, cal, dac_sign, dac, m};

  // outside is unused until the lock detector lands
  logic unused;
  assign unused = outside;

endmodule
