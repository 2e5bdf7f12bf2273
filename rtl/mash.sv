// MASH 1-1 with quantisation code

module mash #(
  parameter int MMD_LATENCY = 1,
  parameter bit DITHER = 1'b1
) (
  input  logic        clk,
  input  logic        reset,
  input  logic [24:0] fraction,
  input  logic [24:0] reset_fraction,
  input  logic [4:0]  reset_trim,
  input  logic [4:0]  trim,
  input  logic        cancel,
  output logic [4:0]  m,
  output logic [5:0]  dac
);

  // fraction limits, 0.93 and 1.0 with 24 fraction bits
  localparam logic [24:0] FRACTION_MIN = 25'd15602811;
  localparam logic [24:0] FRACTION_MAX = 25'h1000000;
  localparam logic [22:0] SEED = 23'h5a3c71;

  // unit count of code 0 on the DAC pins
  localparam logic signed [6:0] DAC_OFFSET = 7'sd20;

  logic [24:0] fraction_limited, reset_limited, fraction_held;
  logic [22:0] lfsr;
  logic        dither1, dither2;
  logic [23:0] residue1, residue2;
  logic [24:0] sum1, sum2;
  logic        carry1, carry2, carry1_last, carry2_last;
  logic signed [2:0] step;
  logic [7:0]  gain;
  logic [31:0] scaled;
  logic [4:0]  coarse, coarse_held, coarse_last;
  logic [4:0]  m_early;
  logic signed [6:0] code;
  logic [5:0]  code_pipe [MMD_LATENCY];
  logic [24:0] start_sum1 [3];
  logic [24:0] start_sum2;
  logic [7:0]  start_gain;
  logic [31:0] start_scaled;

  function automatic logic [24:0] saturate(input logic [24:0] value);
    if (value < FRACTION_MIN)
      saturate = FRACTION_MIN;
    else if (value > FRACTION_MAX)
      saturate = FRACTION_MAX;
    else
      saturate = value;
  endfunction

  // saturate the fraction, registered
  assign fraction_limited = saturate(fraction);
  assign reset_limited = saturate(reset_fraction);

  // dither bits from x^23 + x^18 + 1
  assign dither1 = DITHER & lfsr[0];
  assign dither2 = DITHER & lfsr[12];

  // Subtract the first dither bit so that F = 1.0 cannot carry twice. It biases
  // the mean modulus by half an LSB (3e-8), far below any loop figure.
  assign sum1 = {1'b0, residue1} + fraction_held - {24'd0, dither1};
  assign carry1 = sum1[24];

  // The second stage takes the first stage's registered residue and the first
  // carry waits a cycle to match, so the two adders work side by side. The
  // output is still z^-1 F - (1 - z^-1)^2 e2.
  assign sum2 = {1'b0, residue2} + {1'b0, residue1} + {24'd0, dither2};
  assign carry2 = sum2[24];

  // modulus offset y in -1..2
  assign step = $signed({2'b00, carry1_last}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_last});

  // floor(16 g e2) with g = (112 + trim) / 128, up to 17. The multiplier has
  // a cycle of its own, and the modulus waits a cycle to stay in step.
  assign gain = 8'd112 + {3'd0, trim};
  assign scaled = residue2 * gain;
  assign coarse = scaled[31:27];

  // code = floor(16 g e2[n-1]) - floor(16 g e2[n])
  assign code = $signed({2'b00, coarse_last}) - $signed({2'b00, coarse_held});

  // Reset loads the state three undithered steps after zero residues, so
  // the modulus and code on the pins through reset and at the first edges
  // are the modulator's own sequence, and no interval runs uncommanded.
  // The first step's modulus is never output; the phase counts from its end.
  assign start_sum1[0] = reset_limited;
  assign start_sum1[1] = {1'b0, start_sum1[0][23:0]} + reset_limited;
  assign start_sum1[2] = {1'b0, start_sum1[1][23:0]} + reset_limited;
  assign start_sum2    = {1'b0, start_sum1[0][23:0]} + {1'b0, start_sum1[1][23:0]};
  assign start_gain    = 8'd112 + {3'd0, reset_trim};
  assign start_scaled  = start_sum1[0][23:0] * start_gain;

  // advance the modulator
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      fraction_held <= reset_limited;
      lfsr          <= SEED;
      residue1      <= start_sum1[2][23:0];
      residue2      <= start_sum2[23:0];
      carry1_last   <= start_sum1[2][24];
      carry2_last   <= start_sum2[24];
      coarse_held   <= start_scaled[31:27];
      coarse_last   <= '0;
    end else begin
      fraction_held <= fraction_limited;
      lfsr          <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      residue1      <= sum1[23:0];
      residue2      <= sum2[23:0];
      carry1_last   <= carry1;
      carry2_last   <= carry2;
      coarse_held   <= coarse;
      coarse_last   <= coarse_held;
    end
  end

  // register modulus and code together
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      m_early <= 5'd13 + {4'd0, start_sum1[1][24]} + {4'd0, start_sum2[24]};
      m       <= 5'd13 + {4'd0, start_sum1[0][24]};
      for (int i = 0; i < MMD_LATENCY; i++) code_pipe[i] <= DAC_OFFSET[5:0];
    end else begin
      m_early      <= 5'(5'sd13 + step);
      m            <= m_early;
      // The pins carry the pump's unit count, code + 20, because the DAC sinks that many
      // units against a fixed 20-unit source. The code never leaves -17..17 at trim 31.
      code_pipe[0] <= cancel ? 6'(code + DAC_OFFSET) : DAC_OFFSET[5:0];
      for (int i = 1; i < MMD_LATENCY; i++) code_pipe[i] <= code_pipe[i-1];
    end
  end

  // MMD_LATENCY counts the divider edges between writing a modulus and the
  // start of the interval it sets, at least 1. The code waits as long, so that
  // the strobe before that interval's closing edge latches the code for the
  // same modulus. The code's first stage is written one edge after its modulus.
  assign dac = code_pipe[MMD_LATENCY-1];

endmodule
