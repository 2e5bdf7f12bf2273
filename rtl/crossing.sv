// Clock domain crossings

// asynchronous assertion, release on the second edge
module reset_sync (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);

  logic [1:0] stages;

  always_ff @(posedge clk or posedge reset_in) begin
    if (reset_in) stages <= '0;
    else          stages <= {stages[0], 1'b1};
  end

  assign reset_out = ~stages[1];

endmodule

// Asynchronous assertion, release on the first falling edge. The release
// has the low phase, most of a cycle, to settle before the rising edge that
// first uses it, as much as a second stage would give, and the domain takes
// its first step on the first rising edge after a falling one.
module reset_sync_fall (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);

  // The flop holds the reset itself, so that a reset present from time zero
  // still reaches the domain as an edge in simulation.
  always_ff @(negedge clk or posedge reset_in) begin
    if (reset_in) reset_out <= 1'b1;
    else          reset_out <= 1'b0;
  end

endmodule

// two-flop synchroniser for a level
module bit_sync (
  input  logic clk,
  input  logic reset,
  input  logic reset_value,
  input  logic in,
  output logic out
);

  logic first;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      first <= reset_value;
      out   <= reset_value;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule

// Multi-bit setting behind a toggle handshake. The source holds the word
// until the destination has taken it and its acknowledge has come back,
// so a word is never sampled while it changes. Both sides reset to
// reset_value, which makes a strap setting valid from reset in both domains.
module setting_crossing #(
  parameter int WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_reset,
  input  logic [WIDTH-1:0] source_data,
  input  logic             destination_clk,
  input  logic             destination_reset,
  input  logic [WIDTH-1:0] reset_value,
  output logic [WIDTH-1:0] destination_data
);

  logic [WIDTH-1:0] held;
  logic request, acknowledge_synced;
  logic request_synced, taken;
  logic load, take;
  logic source_gated_clk, destination_gated_clk;

  // The word registers clock only when they load, since a setting is
  // written rarely and both sides otherwise hold it on every edge.
  assign load = request == acknowledge_synced && source_data != held;
  assign take = request_synced != taken;

  clock_gate source_gate (.clk(source_clk), .enable(load), .gated_clk(source_gated_clk));
  clock_gate destination_gate (.clk(destination_clk), .enable(take), .gated_clk(destination_gated_clk));

  // source side
  always_ff @(posedge source_gated_clk or posedge source_reset) begin
    if (source_reset) begin
      held    <= reset_value;
      request <= 1'b0;
    end else begin
      held    <= source_data;
      request <= ~request;
    end
  end

  bit_sync acknowledge_sync (
    .clk(source_clk), .reset(source_reset), .reset_value(1'b0),
    .in(taken), .out(acknowledge_synced)
  );

  // destination side
  bit_sync request_sync (
    .clk(destination_clk), .reset(destination_reset), .reset_value(1'b0),
    .in(request), .out(request_synced)
  );

  always_ff @(posedge destination_gated_clk or posedge destination_reset) begin
    if (destination_reset) begin
      taken            <= 1'b0;
      destination_data <= reset_value;
    end else begin
      taken            <= request_synced;
      destination_data <= held;
    end
  end

endmodule
