// Divider stand-in for the model loop

`timescale 1ps / 1ps

module mmd_model #(
  parameter logic [4:0] START = 5'd13
) (
  input  logic [6:0] din,
  output logic [1:0] dout
);

  logic       reset, clk;
  logic [4:0] m;
  logic [4:0] count, count_next;
  logic [4:0] elapsed, elapsed_next;
  logic       fdiv, strobe;

  assign {reset, clk, m} = din;

  // The modulus is loaded at the output edge, so a value written after
  // fdiv edge k sets the interval that starts at edge k+1.
  assign count_next   = (count == 5'd0) ? m - 5'd1 : count - 5'd1;
  assign elapsed_next = (count == 5'd0) ? 5'd0 : elapsed + 5'd1;

  // count input periods
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      count   <= START;
      elapsed <= 5'd8;
      fdiv    <= 1'b0;
      strobe  <= 1'b0;
    end else begin
      count   <= count_next;
      elapsed <= elapsed_next;
      fdiv    <= elapsed_next < 5'd7;
      strobe  <= count_next == 5'd0;
    end
  end

  assign dout = {fdiv, strobe};

endmodule
