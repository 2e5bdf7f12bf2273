// MASH 1-1 with quantisation code

module mash #(
  parameter int MMD_LATENCY = 1,
  parameter bit DITHER = 1'b1
) (
  input  logic        clk,
  input  logic        reset,
  input  logic [24:0] fraction,
  output logic [4:0]  m,
  output logic [4:0]  dac,
  output logic        dac_sign
);

  // fraction limits, 0.93 and 1.0 with 24 fraction bits
  localparam logic [24:0] FRACTION_MIN = 25'd15602811;
  localparam logic [24:0] FRACTION_MAX = 25'h1000000;
  localparam logic [22:0] SEED = 23'h5a3c71;

  logic [24:0] fraction_limited;
  logic [22:0] lfsr;
  logic        dither1, dither2;
  logic [23:0] residue1, residue2;
  logic [24:0] sum1, sum2;
  logic        carry1, carry2, carry2_last;
  logic signed [2:0] step;
  logic signed [5:0] code;
  logic [4:0]  code_magnitude;
  logic [5:0]  code_pipe [MMD_LATENCY+1];

  // saturate the fraction
  always_comb begin
    if (fraction < FRACTION_MIN)
      fraction_limited = FRACTION_MIN;
    else if (fraction > FRACTION_MAX)
      fraction_limited = FRACTION_MAX;
    else
      fraction_limited = fraction;
  end

  // dither bits from x^23 + x^18 + 1
  assign dither1 = DITHER & lfsr[0];
  assign dither2 = DITHER & lfsr[12];

  // Subtract the first dither bit so that F = 1.0 cannot carry twice. It biases
  // the mean modulus by half an LSB (3e-8), far below any loop figure.
  assign sum1 = {1'b0, residue1} + fraction_limited - {24'd0, dither1};
  assign carry1 = sum1[24];
  assign sum2 = {1'b0, residue2} + {1'b0, sum1[23:0]} + {24'd0, dither2};
  assign carry2 = sum2[24];

  // modulus offset y in -1..2
  assign step = $signed({2'b00, carry1}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_last});

  // code = floor(16 e2[n-1]) - floor(16 e2[n])
  assign code = $signed({2'b00, residue2[23:20]}) - $signed({2'b00, sum2[23:20]});
  assign code_magnitude = code[5] ? 5'(-code) : 5'(code);

  // advance the modulator
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      lfsr        <= SEED;
      residue1    <= '0;
      residue2    <= '0;
      carry2_last <= 1'b0;
    end else begin
      lfsr        <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      residue1    <= sum1[23:0];
      residue2    <= sum2[23:0];
      carry2_last <= carry2;
    end
  end

  // register modulus and code together
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      m <= 5'd14;
      for (int i = 0; i <= MMD_LATENCY; i++) code_pipe[i] <= '0;
    end else begin
      m            <= 5'(5'sd13 + step);
      code_pipe[0] <= {code[5], code_magnitude};
      for (int i = 1; i <= MMD_LATENCY; i++) code_pipe[i] <= code_pipe[i-1];
    end
  end

  // MMD_LATENCY counts the divider edges between writing a modulus and the
  // start of the interval it sets. The code waits as long, so that the strobe
  // before that interval's closing edge latches the code for the same modulus.
  assign dac_sign = code_pipe[MMD_LATENCY][5];
  assign dac      = code_pipe[MMD_LATENCY][4:0];

endmodule
