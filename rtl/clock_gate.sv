// Clock gate

// Latch-based gate: the enable is taken while the clock is low and holds
// through the high phase, so the gated clock has no glitch. The flow maps it
// to the kit's sg13g2_lgcp_1, which the resizer leaves alone as a don't-use cell.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef KIT_CLOCK_GATE
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
