// Divider stand-in on a half-rate clock

`timescale 1ps / 1ps

module divider_model #(
  parameter logic [4:0] START = 5'd13,
  parameter logic       RESET_STROBE = 1'b0
) (
  input  logic [6:0] din,
  output logic [1:0] dout
);

  logic       reset, half;
  logic [4:0] m;
  logic [4:0] count, count_next;
  logic [4:0] elapsed, elapsed_next;
  logic       fdiv, strobe;

  assign {reset, half, m} = din;

  // Count both edges of clk_div / 2, so the cosimulation wakes once per input period
  // instead of twice. Each edge stands for one rising edge of clk_div.
  assign count_next   = (count == 5'd0) ? m - 5'd1 : count - 5'd1;
  assign elapsed_next = (count == 5'd0) ? 5'd0 : elapsed + 5'd1;

  always @(half or posedge reset) begin
    if (reset) begin
      count   <= START;
      elapsed <= 5'd8;
      fdiv    <= 1'b0;
      strobe  <= RESET_STROBE;
    end else begin
      count   <= count_next;
      elapsed <= elapsed_next;
      fdiv    <= elapsed_next < 5'd7;
      strobe  <= count_next == 5'd0;
    end
  end

  assign dout = {fdiv, strobe};

endmodule
