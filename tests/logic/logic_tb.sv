// Loop logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam int CYCLES = 65536;
  localparam real SCALE = 16777216.0;

  logic        clk = 1'b0;
  logic        reset = 1'b0;
  logic [24:0] fraction = '0;
  logic [4:0]  m [3];
  logic [4:0]  dac [3];
  logic        dac_sign [3];

  int passed = 0;
  int failed = 0;

  // instances for both latencies and an undithered control
  mash #(.MMD_LATENCY(0)) latency0 (.clk, .reset, .fraction, .m(m[0]), .dac(dac[0]), .dac_sign(dac_sign[0]));
  mash #(.MMD_LATENCY(1)) latency1 (.clk, .reset, .fraction, .m(m[1]), .dac(dac[1]), .dac_sign(dac_sign[1]));
  mash #(.MMD_LATENCY(1), .DITHER(1'b0)) undithered (.clk, .reset, .fraction, .m(m[2]), .dac(dac[2]), .dac_sign(dac_sign[2]));

  // loop logic top, ports as in the loop deck
  logic        top_reset = 1'b0;
  logic        top_ref = 1'b0;
  logic        top_fdiv = 1'b0;
  logic [15:0] dout;
  loop_logic top (.din({1'b0, top_ref, top_fdiv, top_reset}), .dout);

  // records after each edge
  int  modulus [3][CYCLES];
  int  code [3][CYCLES];
  int  coarse [3][CYCLES];
  bit  dither [3][CYCLES];

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("pass  %s  %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %s  %s", name, detail);
    end
  endtask

  function automatic int signed_code(input int unit);
    case (unit)
      0: signed_code = dac_sign[0] ? -int'(dac[0]) : int'(dac[0]);
      1: signed_code = dac_sign[1] ? -int'(dac[1]) : int'(dac[1]);
      default: signed_code = dac_sign[2] ? -int'(dac[2]) : int'(dac[2]);
    endcase
  endfunction

  // run one fraction from reset
  task automatic run(input real value);
    fraction = 25'($rtoi(value * SCALE + 0.5));
    #1 reset = 1'b1;
    #9 reset = 1'b0;
    for (int k = 0; k < CYCLES; k++) begin
      dither[0][k] = latency0.dither1;
      dither[1][k] = latency1.dither1;
      dither[2][k] = undithered.dither1;
      #4 clk = 1'b1;
      #1;
      for (int unit = 0; unit < 3; unit++) begin
        modulus[unit][k] = int'(m[unit]);
        code[unit][k] = signed_code(unit);
      end
      coarse[0][k] = int'(latency0.residue2[23:20]);
      coarse[1][k] = int'(latency1.residue2[23:20]);
      coarse[2][k] = int'(undithered.residue2[23:20]);
      #3 clk = 1'b0;
    end
  endtask

  // phase at each strobe less code / 16, for an assumed divider latency
  // The exact phase counts each dither bit, which removes the half-LSB bias
  // and its random walk, leaving the truncation error alone.
  task automatic spread(input int unit, input int latency, input real value, input bit exact,
                        output real width, output real shaped_peak);
    real phase, low, high, mean;
    real difference [CYCLES];
    real running;
    phase = 0.0;
    low = 1.0e9;
    high = -1.0e9;
    mean = 0.0;
    for (int k = 0; k < CYCLES; k++) begin
      if (k - latency >= 0) begin
        phase += modulus[unit][k - latency] - 13 - value;
        if (exact) phase += dither[unit][k - latency] / SCALE;
      end
      difference[k] = phase - code[unit][k] / 16.0;
      if (k >= 16) mean += difference[k] / (CYCLES - 16);
    end
    running = 0.0;
    shaped_peak = 0.0;
    for (int k = 16; k < CYCLES; k++) begin
      if (difference[k] < low) low = difference[k];
      if (difference[k] > high) high = difference[k];
      running += difference[k] - mean;
      if (running > shaped_peak) shaped_peak = running;
      if (-running > shaped_peak) shaped_peak = -running;
    end
    width = high - low;
  endtask

  // checks for one fraction
  task automatic judge(input real value, input real expected);
    real mean_y, width, peak, wrong_width, wrong_peak, unused;
    int low, high, formula_errors, distinct;
    bit seen [-16:16];
    string label;

    for (int unit = 0; unit < 2; unit++) begin
      label = $sformatf("F=%.4f L=%0d", value, unit);
      mean_y = 0.0;
      low = 99;
      high = -99;
      formula_errors = 0;
      for (int k = 16; k < CYCLES; k++) begin
        mean_y += (modulus[unit][k] - 13.0) / (CYCLES - 16);
        if (modulus[unit][k] - 13 < low) low = modulus[unit][k] - 13;
        if (modulus[unit][k] - 13 > high) high = modulus[unit][k] - 13;
        if (code[unit][k] != coarse[unit][k - 1 - unit] - coarse[unit][k - unit]) formula_errors++;
      end
      check({"mean y ", label}, mean_y > expected - 1e-4 && mean_y < expected + 1e-4,
            $sformatf("mean %.7f against %.7f", mean_y, expected));
      check({"y range ", label}, low >= -1 && high <= 2, $sformatf("y from %0d to %0d", low, high));
      check({"code formula ", label}, formula_errors == 0, $sformatf("%0d mismatches", formula_errors));

      // Tracking uses the saturated fraction, so out-of-range cases track the limit.
      spread(unit, unit, expected, 1'b0, width, unused);
      check({"code tracks phase ", label}, width < 0.135,
            $sformatf("phase less code/16 spans %.4f periods", width));
      spread(unit, unit, expected, 1'b1, unused, peak);
      check({"truncation shaped ", label}, peak < 0.07,
            $sformatf("running sum peaks at %.4f periods", peak));
      spread(unit, 1 - unit, expected, 1'b0, wrong_width, wrong_peak);
      check({"wrong latency seen ", label}, wrong_width > 0.5,
            $sformatf("span %.3f periods with latency %0d", wrong_width, 1 - unit));
    end

    // dithered and undithered idle test at the top of the range
    if (expected == 1.0) begin
      for (int unit = 1; unit < 3; unit++) begin
        foreach (seen[i]) seen[i] = 1'b0;
        distinct = 0;
        for (int k = 16; k < CYCLES; k++) begin
          if (!seen[code[unit][k]]) distinct++;
          seen[code[unit][k]] = 1'b1;
        end
        if (unit == 1)
          check("no idle at F=1.0", distinct >= 3, $sformatf("%0d distinct codes", distinct));
        else
          check("idle seen without dither", distinct < 3, $sformatf("%0d distinct codes", distinct));
      end
    end
  endtask

  // top reset, packing and mean modulus
  // clk_en rises on the third reference edge, after the two-flop reset release.
  task automatic top_case();
    int unknown, packing, enabled_at;
    real mean_y;
    unknown = 0;
    packing = 0;
    enabled_at = -1;
    mean_y = 0.0;
    #1 top_reset = 1'b1;
    #20;
    if ((^dout) === 1'bx) unknown++;
    check("top reset state", (^dout) !== 1'bx && dout[15:13] == 3'd4 && dout[12] == 1'b0
          && dout[11] == 1'b0 && dout[10:5] == 6'd0 && dout[4:0] == 5'd14,
          $sformatf("dout %b", dout));
    top_reset = 1'b0;
    for (int k = 0; k < 8192; k++) begin
      #2 top_ref = 1'b1;
      #1 top_fdiv = 1'b1;
      #1;
      if ((^dout) === 1'bx) unknown++;
      if (dout[12] && enabled_at < 0) enabled_at = k;
      if (dout[4:0] != top.modulator.m || dout[9:5] != top.modulator.dac
          || dout[10] != top.modulator.dac_sign || dout[15:13] != 3'd4 || dout[11]) packing++;
      if (k >= 64) mean_y += ($itor(dout[4:0]) - 13.0) / (8192 - 64);
      #2 top_ref = 1'b0;
      #2 top_fdiv = 1'b0;
    end
    check("top outputs known", unknown == 0, $sformatf("%0d samples with X or Z", unknown));
    check("top packing", packing == 0, $sformatf("%0d mismatches", packing));
    check("top clk_en after reset", enabled_at == 2,
          $sformatf("clk_en high after reference edge %0d", enabled_at + 1));
    check("top mean y", mean_y > 0.929 && mean_y < 0.931, $sformatf("mean %.5f", mean_y));
  endtask

  // fractions, two beyond the limits
  real values [5] = '{0.93, 1.0, 0.965, 0.5, 1.5};
  real limited [5] = '{15602811.0 / SCALE, 1.0, 16190013.0 / SCALE, 15602811.0 / SCALE, 1.0};

  initial begin
    for (int i = 0; i < 5; i++) begin
      $display("case F=%.4f", values[i]);
      run(values[i]);
      judge(values[i], limited[i]);
    end
    $display("case loop_logic top");
    top_case();
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
