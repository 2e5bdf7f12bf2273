// Spreading triangle

module ssc_profile (
  input  logic        clk,
  input  logic        reset,
  input  logic        ssc_en,
  input  logic        allowed,
  input  logic        calibrating,
  input  logic [24:0] fraction_static,
  input  logic [19:0] half_depth,
  input  logic [24:0] reset_fraction,
  input  logic [19:0] ssc_step,
  input  logic [11:0] ssc_half,
  output logic [24:0] fraction,
  output logic        running
);

  // The register block keeps NFRAC plus the depth within 1174405, so the
  // offset never needs more than 21 bits.
  logic [20:0] offset;
  logic [19:0] step;
  logic [11:0] half, count;
  logic        rising;
  logic        spread_wanted;
  logic        load_profile, profile_clk;

  assign spread_wanted = ssc_en && allowed && ssc_half != 12'd0;

  // clock the step and half period only where the triangle takes them
  assign load_profile = allowed && (running ? rising && count == half - 1'b1 : spread_wanted);

  clock_gate profile_gate (.clk, .enable(load_profile), .gated_clk(profile_clk));

  always_ff @(posedge profile_clk or posedge reset) begin
    if (reset) begin
      step <= '0;
      half <= '0;
    end else begin
      step <= ssc_step;
      half <= ssc_half;
    end
  end

  // The triangle starts and ends at its top, zero offset, and takes a new
  // step and half period only there, so it always returns exactly to zero.
  // Only a withdrawn permission clears it part way, because the loop has
  // then left lock and acquires again from the top.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      running <= 1'b0;
      rising  <= 1'b0;
      offset  <= '0;
      count   <= '0;
    end else if (!allowed) begin
      running <= 1'b0;
      rising  <= 1'b0;
      offset  <= '0;
      count   <= '0;
    end else if (!running) begin
      offset <= '0;
      count  <= '0;
      rising <= 1'b0;
      if (spread_wanted) running <= 1'b1;
    end else begin
      offset <= rising ? offset - {1'b0, step} : offset + {1'b0, step};
      count  <= count + 1'b1;
      if (count == half - 1'b1) begin
        count  <= '0;
        rising <= !rising;
        if (rising) running <= spread_wanted;
      end
    end
  end

  // fraction one cycle ahead of the modulator, half the depth down while calibrating
  always_ff @(posedge clk or posedge reset) begin
    if (reset)
      fraction <= reset_fraction;
    else
      fraction <= fraction_static - {4'd0, calibrating ? {1'b0, half_depth} : offset};
  end

endmodule
