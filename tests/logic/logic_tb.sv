// Loop logic testbench

`timescale 1ns / 1fs

module logic_tb;

  localparam int CYCLES = 65536;
  localparam real SCALE = 16777216.0;
  localparam int UNITS = 6;

  int passed = 0;
  int failed = 0;
  int cases = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("pass  %s  %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %s  %s", name, detail);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    $display("case %0d: %s", cases, name);
  endtask

  // ---------------------------------------------------------------- modulator

  logic        clk = 1'b0;
  logic        reset = 1'b0;
  logic [24:0] fraction = '0;
  logic [4:0]  m [UNITS];
  logic [5:0]  dac [UNITS];

  // unit count of code 0 on the DAC pins
  localparam int DAC_OFFSET = 20;

  // two latencies, an undithered control, both trim ends, cancellation off
  mash #(.MMD_LATENCY(1)) latency1 (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd16), .trim(5'd16), .cancel(1'b1),
    .m(m[0]), .dac(dac[0]));
  mash #(.MMD_LATENCY(2)) latency2 (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd16), .trim(5'd16), .cancel(1'b1),
    .m(m[1]), .dac(dac[1]));
  mash #(.MMD_LATENCY(1), .DITHER(1'b0)) undithered (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd16), .trim(5'd16), .cancel(1'b1),
    .m(m[2]), .dac(dac[2]));
  mash #(.MMD_LATENCY(1)) trim_low (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd0), .trim(5'd0), .cancel(1'b1),
    .m(m[3]), .dac(dac[3]));
  mash #(.MMD_LATENCY(1)) trim_high (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd31), .trim(5'd31), .cancel(1'b1),
    .m(m[4]), .dac(dac[4]));
  mash #(.MMD_LATENCY(1)) uncancelled (.clk, .reset, .fraction, .reset_fraction(fraction), .reset_trim(5'd16), .trim(5'd16), .cancel(1'b0),
    .m(m[5]), .dac(dac[5]));

  // records after each edge
  int          modulus [UNITS][CYCLES];
  int          code [UNITS][CYCLES];
  bit          dither [3][CYCLES];
  int unsigned residue1_log [3][CYCLES];
  int unsigned residue2_log [5][CYCLES];

  function automatic int signed_code(input int unit);
    signed_code = int'(dac[unit]) - DAC_OFFSET;
  endfunction

  function automatic int coarse(input int unit, input int k, input int trim);
    longint unsigned scaled;
    scaled = longint'(residue2_log[unit][k]) * longint'(112 + trim);
    coarse = int'(scaled >> 27);
  endfunction

  // run one fraction from reset
  task automatic run(input real value);
    int reset_pins;
    fraction = 25'($rtoi(value * SCALE + 0.5));
    #1 reset = 1'b1;
    #1 reset_pins = 0;
    for (int unit = 0; unit < UNITS; unit++)
      if (dac[unit] != 6'(DAC_OFFSET)) reset_pins++;
    check($sformatf("DAC pins at %0d units in reset F=%.4f", DAC_OFFSET, value), reset_pins == 0,
          $sformatf("%0d units differ", reset_pins));
    #8 reset = 1'b0;
    for (int k = 0; k < CYCLES; k++) begin
      dither[0][k] = latency1.dither1;
      dither[1][k] = latency2.dither1;
      dither[2][k] = undithered.dither1;
      #4 clk = 1'b1;
      #1;
      for (int unit = 0; unit < UNITS; unit++) begin
        modulus[unit][k] = int'(m[unit]);
        code[unit][k] = signed_code(unit);
      end
      residue1_log[0][k] = latency1.residue1;
      residue1_log[1][k] = latency2.residue1;
      residue1_log[2][k] = undithered.residue1;
      residue2_log[0][k] = latency1.residue2;
      residue2_log[1][k] = latency2.residue2;
      residue2_log[2][k] = undithered.residue2;
      residue2_log[3][k] = trim_low.residue2;
      residue2_log[4][k] = trim_high.residue2;
      #3 clk = 1'b0;
    end
  endtask

  // phase at each strobe less code / 16, for an assumed divider latency
  // The exact phase counts each dither bit, which removes the half-LSB bias
  // and its random walk, leaving the truncation error alone. A first-stage
  // dither bit reaches the modulus output two edges after it is drawn.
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
        if (exact && k - latency > 1) phase += dither[unit][k - latency - 2] / SCALE;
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
    int low, high, formula_errors, distinct, zero_codes, moduli_differ, outside_codes;
    int stage1_moves, stage2_moves;
    int unsigned limited, predicted;
    bit seen [-32:32];
    string label;

    for (int unit = 0; unit < 2; unit++) begin
      int latency;
      latency = unit + 1;
      label = $sformatf("F=%.4f L=%0d", value, latency);
      mean_y = 0.0;
      low = 99;
      high = -99;
      formula_errors = 0;
      for (int k = 16; k < CYCLES; k++) begin
        mean_y += (modulus[unit][k] - 13.0) / (CYCLES - 16);
        if (modulus[unit][k] - 13 < low) low = modulus[unit][k] - 13;
        if (modulus[unit][k] - 13 > high) high = modulus[unit][k] - 13;
        if (code[unit][k] != coarse(unit, k - 2 - latency, 16) - coarse(unit, k - 1 - latency, 16)) formula_errors++;
      end
      check({"mean y ", label}, mean_y > expected - 1e-4 && mean_y < expected + 1e-4,
            $sformatf("mean %.7f against %.7f", mean_y, expected));
      check({"y range ", label}, low >= -1 && high <= 2, $sformatf("y from %0d to %0d", low, high));
      check({"code formula ", label}, formula_errors == 0, $sformatf("%0d mismatches", formula_errors));

      // Tracking uses the saturated fraction, so out-of-range cases track the limit.
      spread(unit, latency, expected, 1'b0, width, unused);
      check({"code tracks phase ", label}, width < 0.135,
            $sformatf("phase less code/16 spans %.4f periods", width));
      spread(unit, latency, expected, 1'b1, unused, peak);
      check({"truncation shaped ", label}, peak < 0.07,
            $sformatf("running sum peaks at %.4f periods", peak));
      spread(unit, 3 - latency, expected, 1'b0, wrong_width, wrong_peak);
      check({"wrong latency seen ", label}, wrong_width > 0.5,
            $sformatf("span %.3f periods with latency %0d", wrong_width, 3 - latency));
    end

    // gain trim scales the residue before truncation
    for (int unit = 3; unit < 5; unit++) begin
      int trim;
      trim = unit == 3 ? 0 : 31;
      formula_errors = 0;
      for (int k = 16; k < CYCLES; k++)
        if (code[unit][k] != coarse(unit, k - 3, trim) - coarse(unit, k - 2, trim)) formula_errors++;
      check($sformatf("trimmed code formula F=%.4f trim=%0d", value, trim), formula_errors == 0,
            $sformatf("%0d mismatches", formula_errors));
    end

    // cancellation off: code zero, moduli untouched
    zero_codes = 0;
    moduli_differ = 0;
    for (int k = 16; k < CYCLES; k++) begin
      if (code[5][k] == 0) zero_codes++;
      if (modulus[5][k] != modulus[1][k]) moduli_differ++;
    end
    check($sformatf("cancellation off F=%.4f", value), zero_codes == CYCLES - 16 && moduli_differ == 0,
          $sformatf("%0d zero codes of %0d, %0d moduli differ", zero_codes, CYCLES - 16, moduli_differ));

    // codes within -17..17, so the pins stay within 3..37 units
    outside_codes = 0;
    for (int unit = 0; unit < UNITS; unit++)
      for (int k = 16; k < CYCLES; k++)
        if (code[unit][k] < -17 || code[unit][k] > 17) outside_codes++;
    check($sformatf("codes within -17..17 F=%.4f", value), outside_codes == 0,
          $sformatf("%0d codes outside", outside_codes));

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

      // Each stage's residue must leave the undithered recursion on about
      // half the cycles. The second stage's dither hardly shows in the codes
      // at F = 1.0, so it is checked here, on the residue itself.
      limited = 32'h1000000;
      for (int unit = 1; unit < 3; unit++) begin
        stage1_moves = 0;
        stage2_moves = 0;
        for (int k = 1; k < CYCLES; k++) begin
          predicted = (residue1_log[unit][k - 1] + limited) & 32'hFFFFFF;
          if (residue1_log[unit][k] != predicted) stage1_moves++;
          predicted = (residue2_log[unit][k - 1] + residue1_log[unit][k - 1]) & 32'hFFFFFF;
          if (residue2_log[unit][k] != predicted) stage2_moves++;
        end
        if (unit == 1) begin
          check("first stage dithered at F=1.0", stage1_moves > CYCLES * 4 / 10 && stage1_moves < CYCLES * 6 / 10,
                $sformatf("%0d of %0d cycles moved by dither", stage1_moves, CYCLES - 1));
          check("second stage dithered at F=1.0", stage2_moves > CYCLES * 4 / 10 && stage2_moves < CYCLES * 6 / 10,
                $sformatf("%0d of %0d cycles moved by dither", stage2_moves, CYCLES - 1));
        end else begin
          check("no dither seen in the undithered control", stage1_moves == 0 && stage2_moves == 0,
                $sformatf("%0d and %0d cycles moved", stage1_moves, stage2_moves));
        end
      end
    end
  endtask

  // ---------------------------------------------------------------- loop

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] BAND   = 8'h04;
  localparam logic [7:0] NFRAC  = 8'h08;
  localparam logic [7:0] SSC    = 8'h0C;
  localparam logic [7:0] QNC    = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;

  localparam logic [31:0] DEFAULT_SSC = {12'd2000, 20'd587};
  localparam logic [8:0]  DEFAULT_QNC = {1'b1, 3'd0, 5'd18};
  localparam logic [23:0] NFRAC_2786  = 24'd1174405;

  localparam real REF_PERIOD = 8.0;
  localparam real VMID = 1.25;
  localparam real VCO_GAIN = 0.145;
  localparam real BAND_STEP = 0.025;
  localparam real BAND4_GHZ = 3.5;
  localparam real WINDOW_NS = 1.2;
  localparam real INTEGRAL_GAIN = 0.03;
  localparam real PROPORTIONAL_GAIN = 0.15;

  logic        ref_clk = 1'b0;
  logic        fdiv = 1'b0;
  logic        outside = 1'b0;
  logic        top_reset = 1'b0;
  logic        bus_clk = 1'b0;
  logic        bus_write = 1'b0;
  logic [7:0]  bus_address = '0;
  logic [31:0] bus_write_data = '0;
  logic [31:0] bus_read_data;
  logic [4:0]  strap_ctrl = 5'h00;
  logic [2:0]  strap_band = 3'd4;
  logic [23:0] strap_nfrac = '0;
  logic [31:0] strap_ssc = DEFAULT_SSC;
  logic [8:0]  strap_qnc = DEFAULT_QNC;
  logic [2:0]  band;
  logic        clk_en, cal;
  logic [5:0]  top_dac;
  logic [4:0]  top_m;
  logic        lock, cal_done, cal_fail, ref_lost;

  tonal_sweep_core dut (
    .ref_clk, .fdiv, .outside, .reset(top_reset),
    .bus_clk, .bus_write, .bus_address, .bus_write_data, .bus_read_data,
    .strap_ctrl, .strap_band, .strap_nfrac, .strap_ssc, .strap_qnc,
    .band, .clk_en, .cal, .dac(top_dac), .m(top_m),
    .lock, .cal_done, .cal_fail, .ref_lost
  );

  // behavioural oscillator, divider, detector and pump
  real vco_offset = 0.0;
  real control = VMID;
  real kick = 0.0;
  real error_ns = 0.0;
  bit  error_new = 1'b0;
  bit  ref_running = 1'b0;
  bit  divider_running = 1'b0;
  bit  outside_forced = 1'b0;
  bit  outside_value = 1'b0;
  real ref_edges [$];
  real fdiv_edges [$];
  int  divider_modulus;
  real divider_period;

  function automatic real limit(input real value, input real low, input real high);
    limit = value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real band_ghz(input int band_number);
    band_ghz = BAND4_GHZ * (1.0 + vco_offset) * (1.0 - BAND_STEP * (band_number - 4.0));
  endfunction

  function automatic real vco_ghz(input logic [2:0] band_number, input real volts);
    vco_ghz = band_ghz(int'(band_number)) + VCO_GAIN * (limit(volts, 0.3, 2.2) - VMID);
  endfunction

  // band whose vmid frequency lies nearest a divider setting
  function automatic int nearest_band(input real fraction_value);
    real target, best;
    target = 2.0 * (13.0 + fraction_value) / REF_PERIOD;
    best = 1.0e9;
    nearest_band = 0;
    for (int b = 0; b < 8; b++) begin
      if ((band_ghz(b) - target) ** 2 < best) begin
        best = (band_ghz(b) - target) ** 2;
        nearest_band = b;
      end
    end
  endfunction

  // pump held at vmid, detector restarted
  function automatic void hold_pump();
    control = VMID;
    kick = 0.0;
    error_new = 1'b0;
    ref_edges.delete();
    fdiv_edges.delete();
  endfunction

  function automatic void ref_rise();
    if (cal) begin
      hold_pump();
      return;
    end
    if (fdiv_edges.size() > 0) begin
      error_ns = fdiv_edges.pop_front() - $realtime;
      error_new = 1'b1;
    end else begin
      ref_edges.push_back($realtime);
      if (ref_edges.size() > 64) void'(ref_edges.pop_front());
    end
  endfunction

  // pump update and window flag, half a cycle after the reference edge
  function automatic void ref_fall();
    real phase_error;
    if (cal) begin
      hold_pump();
      outside = outside_forced ? outside_value : 1'b0;
      return;
    end
    if (error_new) phase_error = error_ns;
    else if (ref_edges.size() > 0) phase_error = $realtime - ref_edges[0];
    else if (fdiv_edges.size() > 0) phase_error = fdiv_edges[0] - $realtime;
    else phase_error = 0.0;
    error_new = 1'b0;
    control = limit(control + INTEGRAL_GAIN * phase_error, 0.3, 2.2);
    kick = limit(PROPORTIONAL_GAIN * phase_error, -2.0, 2.0);
    outside = outside_forced ? outside_value : (phase_error > WINDOW_NS || phase_error < -WINDOW_NS);
  endfunction

  function automatic void fdiv_rise();
    if (cal) begin
      hold_pump();
      return;
    end
    if (ref_edges.size() > 0) begin
      error_ns = $realtime - ref_edges.pop_front();
      error_new = 1'b1;
    end else begin
      fdiv_edges.push_back($realtime);
      if (fdiv_edges.size() > 64) void'(fdiv_edges.pop_front());
      // no reference edges: the detector holds the pump down
      if (fdiv_edges.size() > 2) control = limit(control - INTEGRAL_GAIN * REF_PERIOD, 0.3, 2.2);
    end
  endfunction

  // reference
  always begin
    if (ref_running) begin
      ref_clk = 1'b1;
      ref_rise();
      #(REF_PERIOD / 2) ref_clk = 1'b0;
      ref_fall();
      #(REF_PERIOD / 2);
    end else begin
      wait (ref_running);
    end
  end

  // divider on the modulus written one edge earlier
  always begin
    if (divider_running) begin
      divider_modulus = int'(top_m);
      fdiv = 1'b1;
      fdiv_rise();
      divider_period = limit(2.0 * divider_modulus / vco_ghz(band, control) - kick, 1.0, 20.0);
      kick = 0.0;
      #(divider_period / 2) fdiv = 1'b0;
      #(divider_period / 2);
    end else begin
      wait (divider_running);
    end
  end

  // register bus clock, 50 MHz, independent of the reference
  bit bus_running = 1'b1;

  always begin
    if (bus_running) #10 bus_clk = ~bus_clk;
    else wait (bus_running);
  end

  // monitors
  int enable_with_cal = 0;
  int enable_unlocked_run = 0;
  int enable_unlocked = 0;
  int search_cycles = 0;
  int lock_falls = 0;
  bit lock_last = 1'b0;

  always @(posedge ref_clk) begin
    if (clk_en && cal) enable_with_cal++;
    if (clk_en && !lock) enable_unlocked_run++;
    else enable_unlocked_run = 0;
    if (enable_unlocked_run > 1) enable_unlocked++;
    if (dut.search.busy) search_cycles++;
    if (lock_last && !lock) lock_falls++;
    lock_last = lock;
  end

  always @(posedge fdiv) if (clk_en && cal) enable_with_cal++;

  // counts of the search windows
  int window_bands [$];
  int window_counts [$];

  always @(posedge ref_clk) begin
    if (int'(dut.search.state) == 3) begin
      window_bands.push_back(int'(dut.search.band));
      window_counts.push_back(int'(dut.search.measured));
    end
  end

  // fraction in each search window against NFRAC plus half the depth, from the registers
  int window_edges = 0;
  int window_wrong = 0;

  function automatic int calibration_fraction();
    longint depth;
    depth = longint'(dut.ssc_step) * longint'(dut.ssc_half);
    calibration_fraction = 32'h1000000 - int'(dut.nfrac) - int'(depth / 2);
  endfunction

  always @(posedge fdiv) begin
    if (!top_reset && int'(dut.search.state) == 2) begin
      window_edges++;
      if (int'(dut.fraction) != calibration_fraction()) window_wrong++;
    end
  end

  // triangle offset below the static fraction at each fdiv edge, and lock edges, from each restart
  real triangle_times [$];
  int  triangle_offsets [$];
  real lock_rises [$];
  real lock_drops [$];
  bit  lock_pin_last = 1'b0;

  always @(posedge fdiv) begin
    if (!top_reset) begin
      triangle_times.push_back($realtime);
      triangle_offsets.push_back(int'(dut.fdiv_fraction_static) - int'(dut.fraction));
    end
  end

  always @(posedge ref_clk) begin
    if (lock && !lock_pin_last) lock_rises.push_back($realtime);
    if (!lock && lock_pin_last) lock_drops.push_back($realtime);
    lock_pin_last = lock;
  end

  // moduli and codes from reset
  bit start_logging = 1'b0;
  int start_moduli [$];
  int start_codes [$];

  always @(posedge top_reset) begin
    start_moduli.delete();
    start_codes.delete();
  end

  always @(posedge fdiv) begin
    if (start_logging && !top_reset) begin
      start_moduli.push_back(divider_modulus);
      start_codes.push_back(int'(top_dac) - DAC_OFFSET);
    end
  end

  // fraction log for the spreading case
  bit  spread_logging = 1'b0;
  int  fraction_log [$];
  int  modulus_log [$];

  always @(posedge fdiv) begin
    if (spread_logging) begin
      fraction_log.push_back(int'(dut.fraction));
      modulus_log.push_back(int'(top_m));
    end
  end

  // helpers
  task automatic bus_write_word(input logic [7:0] address, input logic [31:0] data);
    @(posedge bus_clk);
    #1;
    bus_write = 1'b1;
    bus_address = address;
    bus_write_data = data;
    @(posedge bus_clk);
    #1;
    bus_write = 1'b0;
  endtask

  task automatic bus_read_word(input logic [7:0] address, output logic [31:0] data);
    @(posedge bus_clk);
    #1;
    bus_address = address;
    #1;
    data = bus_read_data;
  endtask

  // STATUS crosses into the bus domain through two-flop synchronisers, so it
  // is polled once a bus cycle until it shows the value, up to a limit.
  localparam int POLL_LIMIT = 8;

  task automatic poll_status(input logic [31:0] mask, input logic [31:0] value, output logic [31:0] status,
                             output int polls);
    polls = -1;
    for (int i = 0; i < POLL_LIMIT; i++) begin
      bus_read_word(STATUS, status);
      if ((status & mask) == value) begin
        polls = i + 1;
        break;
      end
    end
  endtask

  // first triangle start after a time: the offset leaves zero by one step
  function automatic int triangle_start_after(input real after);
    triangle_start_after = -1;
    for (int k = 1; k < triangle_times.size(); k++) begin
      if (triangle_times[k] > after && triangle_offsets[k - 1] == 0 && triangle_offsets[k] != 0) begin
        triangle_start_after = k;
        break;
      end
    end
  endfunction

  // last rise of the lock pin before a time
  function automatic real lock_rise_before(input real moment);
    lock_rise_before = -1.0;
    foreach (lock_rises[i]) if (lock_rises[i] < moment) lock_rise_before = lock_rises[i];
  endfunction

  // first fall of the lock pin after a time
  function automatic real lock_drop_after(input real after);
    lock_drop_after = -1.0;
    foreach (lock_drops[i]) begin
      if (lock_drops[i] > after) begin
        lock_drop_after = lock_drops[i];
        break;
      end
    end
  endfunction

  // edges from one time to another whose offset is neither zero nor the calibration offset
  function automatic int stray_offsets(input real first_time, input real last_time, input int calibration_offset);
    stray_offsets = 0;
    foreach (triangle_times[k])
      if (triangle_times[k] > first_time && triangle_times[k] < last_time && triangle_offsets[k] != 0
          && triangle_offsets[k] != calibration_offset)
        stray_offsets++;
  endfunction

  // The triangle starts one step below the top, 4 us after the lock pin
  // rises, plus the crossing into the fdiv domain.
  task automatic check_triangle_start(input string label, input int start, input int step);
    real rise, delay;
    if (start < 0) begin
      check({"triangle starts ", label}, 1'b0, "no start found");
      return;
    end
    rise = lock_rise_before(triangle_times[start]);
    delay = triangle_times[start] - rise;
    check({"triangle starts at the top ", label}, triangle_offsets[start] == step,
          $sformatf("first offset %0d, step %0d", triangle_offsets[start], step));
    check({"triangle starts 4 us after lock ", label}, rise > 0.0 && delay >= 4000.0 && delay < 4100.0,
          $sformatf("%.3f us after the lock pin rose at %.3f us", delay / 1000.0, rise / 1000.0));
  endtask

  task automatic ref_cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  task automatic restart(input logic [4:0] ctrl, input logic [2:0] band_strap, input logic [23:0] nfrac,
                         input logic [31:0] ssc, input real offset);
    ref_running = 1'b0;
    divider_running = 1'b0;
    #20;
    strap_ctrl = ctrl;
    strap_band = band_strap;
    strap_nfrac = nfrac;
    strap_ssc = ssc;
    strap_qnc = DEFAULT_QNC;
    vco_offset = offset;
    outside_forced = 1'b0;
    outside = 1'b0;
    hold_pump();
    // The divider runs from the oscillator through reset, so its first edge
    // comes while the logic is still held and falls after the release.
    top_reset = 1'b1;
    #18;
    divider_running = 1'b1;
    #2;
    top_reset = 1'b0;
    #1;
    ref_running = 1'b1;
    // the register block ignores the bus until its own reset has been released
    repeat (3) @(posedge bus_clk);
    #1;
    enable_with_cal = 0;
    enable_unlocked = 0;
    search_cycles = 0;
    lock_falls = 0;
    window_edges = 0;
    window_wrong = 0;
    triangle_times.delete();
    triangle_offsets.delete();
    lock_rises.delete();
    lock_drops.delete();
  endtask

  task automatic wait_lock(input int limit_cycles, output int taken);
    taken = -1;
    for (int i = 0; i < limit_cycles; i++) begin
      @(posedge ref_clk);
      if (lock && clk_en) begin
        taken = i;
        break;
      end
    end
    #1;
  endtask

  task automatic common_checks(input string label);
    check({"clk_en never with cal ", label}, enable_with_cal == 0, $sformatf("%0d samples", enable_with_cal));
    check({"clk_en only in lock ", label}, enable_unlocked == 0, $sformatf("%0d samples", enable_unlocked));
  endtask

  // cold start, search and lock
  task automatic cold_start(input string label, input real offset, input logic [4:0] ctrl,
                            output int taken);
    logic [31:0] status;
    int expected, cal_cycles, polls;
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, offset);
    ref_cycles(4);
    check({"outputs at reset ", label}, cal && !clk_en && band == 3'd4,
          $sformatf("cal %b clk_en %b band %0d", cal, clk_en, band));
    bus_write_word(CTRL, {27'd0, ctrl});
    wait_lock(4000, taken);
    expected = nearest_band(1.0 - 587.0 * 1000.0 / SCALE);
    check({"locks ", label}, taken >= 0, $sformatf("lock after %0d reference cycles", taken));
    check({"lock time ", label}, taken >= 0 && taken * REF_PERIOD < 20000.0,
          $sformatf("%.2f us from enable", taken * REF_PERIOD / 1000.0));
    check({"band chosen ", label}, int'(band) == expected, $sformatf("band %0d, nearest %0d", band, expected));
    check({"lock point in the band ", label}, control > VMID - 0.46 && control < VMID + 0.46,
          $sformatf("control %.3f V", control));
    poll_status(32'h77, {25'd0, band, 4'h3}, status, polls);
    check({"status after lock ", label}, polls > 0, $sformatf("STATUS %h after %0d polls", status, polls));
    check({"fraction in the search windows ", label}, window_edges >= 3 * 240 && window_wrong == 0,
          $sformatf("%0d of %0d fdiv edges away from NFRAC plus half the depth", window_wrong, window_edges));
    cal_cycles = search_cycles;
    check({"search windows ", label}, cal_cycles >= 3 * 264 && cal_cycles <= 4 * 264 + 8,
          $sformatf("%0d cycles searching", cal_cycles));
    common_checks(label);
  endtask

  // preset start at N = 27.86 in band 4
  task automatic preset_start(output int taken);
    restart(5'h15, 3'd4, NFRAC_2786, {12'd2000, 20'd0}, 0.0);
    wait_lock(1000, taken);
  endtask

  // ---------------------------------------------------------------- cases

  task automatic case_cold_start();
    int taken;
    begin_case("cold start to lock");
    cold_start("cold", 0.0, 5'h01, taken);
  endtask

  task automatic case_direction();
    int taken;
    begin_case("search with the oscillator 2.5% high and low");
    cold_start("vco +2.5%", 0.025, 5'h01, taken);
    check("search moves up a band for a fast oscillator", band == 3'd5, $sformatf("band %0d", band));
    cold_start("vco -2.5%", -0.025, 5'h01, taken);
    check("search moves down a band for a slow oscillator", band == 3'd3, $sformatf("band %0d", band));
  endtask

  // Band 2 counts 2 slow and band 1 4 fast, both in reach, as at the slow corner.
  task automatic case_near_neighbours();
    int taken;
    string counts;
    begin_case("search between two near neighbours, spreading on");
    window_bands.delete();
    window_counts.delete();
    cold_start("near neighbours", -0.0571, 5'h03, taken);
    counts = "";
    foreach (window_counts[i]) counts = {counts, $sformatf(" band %0d %0d", window_bands[i], window_counts[i])};
    check("windows count 242, 254 and 260 within one", window_counts.size() == 3
          && window_bands[0] == 4 && window_counts[0] >= 241 && window_counts[0] <= 243
          && window_bands[1] == 2 && window_counts[1] >= 253 && window_counts[1] <= 255
          && window_bands[2] == 1 && window_counts[2] >= 259 && window_counts[2] <= 261, counts);
    check("nearer neighbour chosen without cal_fail", band == 3'd2 && cal_done && !cal_fail,
          $sformatf("band %0d cal_done %b cal_fail %b", band, cal_done, cal_fail));
  endtask

  // From the first edge after reset the phase less the code's phase stays
  // within the code's truncation, so no interval runs on a held modulus.
  task automatic case_modulator_start();
    real phase, residual, worst;
    string text;
    begin_case("modulator start after reset");
    start_logging = 1'b1;
    restart(5'h15, 3'd4, NFRAC_2786, {12'd2000, 20'd0}, 0.0);
    while (start_moduli.size() < 40) @(posedge fdiv);
    #1;
    start_logging = 1'b0;
    text = "";
    for (int i = 0; i < 12; i++) text = {text, $sformatf(" %0d/%0d", start_moduli[i], start_codes[i])};
    $display("moduli and codes from reset%s", text);
    check("no code before the first modulus", start_codes[0] == 0, text);

    // residual after the code, which comes one edge after its modulus
    phase = 0.0;
    worst = 0.0;
    for (int i = 0; i < 39; i++) begin
      phase += start_moduli[i] - 13.0 - (1.0 - real'(NFRAC_2786) / SCALE);
      residual = phase - start_codes[i + 1] / (16.0 * (112.0 + DEFAULT_QNC[4:0]) / 128.0);
      if (residual > worst || -residual > worst) worst = residual > 0.0 ? residual : -residual;
    end
    check("modulator commands every interval from the first edge", worst < 0.07,
          $sformatf("largest phase less the code's phase %.3f input periods", worst));
  endtask

  task automatic case_preset();
    int taken, cal_seen, total;
    real mean_y;
    begin_case("preset start");
    restart(5'h15, 3'd3, NFRAC_2786, {12'd2000, 20'd0}, -0.025);
    check("preset outputs at reset", !cal && !clk_en && band == 3'd3,
          $sformatf("cal %b clk_en %b band %0d", cal, clk_en, band));
    cal_seen = 0;
    taken = -1;
    for (int i = 0; i < 1000; i++) begin
      @(posedge ref_clk);
      if (cal) cal_seen++;
      if (lock && clk_en) begin
        taken = i;
        break;
      end
    end
    check("preset keeps cal low", cal_seen == 0, $sformatf("%0d cycles with cal", cal_seen));
    check("preset locks without bias wait or search", taken >= 63 && taken < 400 && search_cycles == 0,
          $sformatf("lock after %0d cycles, %0d searching", taken, search_cycles));
    total = 0;
    for (int i = 0; i < 4000; i++) begin
      @(posedge fdiv);
      total += int'(top_m) - 13;
    end
    mean_y = total / 4000.0;
    check("preset modulus mean", mean_y > 0.929 && mean_y < 0.931, $sformatf("mean y %.5f", mean_y));
    common_checks("preset");
  endtask

  // spreading strapped on with the preset, in force from reset
  task automatic case_preset_spreading();
    int taken, cal_seen;
    begin_case("preset start with spreading strapped on");
    restart(5'h17, 3'd3, 24'd0, DEFAULT_SSC, -0.025);
    cal_seen = 0;
    taken = -1;
    for (int i = 0; i < 3000; i++) begin
      @(posedge ref_clk);
      if (cal) cal_seen++;
      if (lock && clk_en) begin
        taken = i;
        break;
      end
    end
    check("spreading preset keeps cal low", cal_seen == 0, $sformatf("%0d cycles with cal", cal_seen));
    check("spreading preset locks", taken >= 63 && taken < 400 && search_cycles == 0 && band == 3'd3,
          $sformatf("lock after %0d cycles, %0d searching, band %0d", taken, search_cycles, band));
    ref_cycles(200);
    check("triangle held at the top in early lock", !dut.spreading && dut.fraction == 25'h1000000,
          $sformatf("running %b fraction %h", dut.spreading, dut.fraction));
    ref_cycles(400);
    check("triangle runs after 4 us of lock", dut.spreading && dut.fraction != 25'h1000000,
          $sformatf("running %b fraction %h", dut.spreading, dut.fraction));
    check_triangle_start("strapped on", triangle_start_after(0.0), 587);
    common_checks("spreading preset");
  endtask

  task automatic case_override();
    int taken, cal_cycles;
    begin_case("band override");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, -0.025);
    bus_write_word(BAND, 32'd3);
    bus_write_word(CTRL, 32'h05);
    cal_cycles = 0;
    taken = -1;
    for (int i = 0; i < 2000; i++) begin
      @(posedge ref_clk);
      if (cal) cal_cycles++;
      if (lock && clk_en) begin
        taken = i;
        break;
      end
    end
    check("override locks", taken >= 0, $sformatf("lock after %0d cycles", taken));
    check("override skips the search", search_cycles == 0 && cal_cycles >= 125 && cal_cycles < 140,
          $sformatf("%0d cycles searching, cal high for %0d", search_cycles, cal_cycles));
    check("override band in force", band == 3'd3 && !cal_done, $sformatf("band %0d cal_done %b", band, cal_done));
    common_checks("override");
  endtask

  // exact counts of the lock detector
  task automatic case_lock_counts();
    bit pattern [$];
    bit lock_seen [$];
    begin_case("lock and loss counts");
    restart(5'h15, 3'd4, NFRAC_2786, {12'd2000, 20'd0}, 0.0);
    outside_forced = 1'b1;
    outside_value = 1'b1;
    ref_cycles(8);
    // step j samples the value set at step j-1
    repeat (5) pattern.push_back(1'b1);
    repeat (63) pattern.push_back(1'b0);
    pattern.push_back(1'b1);
    repeat (64) pattern.push_back(1'b0);
    repeat (3) pattern.push_back(1'b1);
    pattern.push_back(1'b0);
    repeat (4) pattern.push_back(1'b1);
    repeat (4) pattern.push_back(1'b0);
    foreach (pattern[j]) begin
      @(posedge ref_clk);
      #1;
      lock_seen.push_back(lock);
      outside_value = pattern[j];
    end
    check("no lock after 63 cycles inside", lock_seen[68] == 1'b0 && lock_seen[132] == 1'b0, "");
    check("lock after 64 cycles inside", lock_seen[133] == 1'b1, "");
    check("lock kept over 3 cycles outside", lock_seen[136] && lock_seen[137] && lock_seen[140], "");
    check("lock lost after 4 cycles outside", lock_seen[141] == 1'b0, "");
    check("no recalibration without recal_on_loss", !cal, $sformatf("cal %b", cal));
    outside_forced = 1'b0;
  endtask

  task automatic case_spreading();
    int taken, first, peak, stops, jumps, out_of_range, start_index, stop_index, restart_index;
    int depth, offset, previous, nonzero_after_stop;
    real mean_y, phase, phase_low, phase_high;
    logic [31:0] status;
    begin_case("spreading on and off while locked, top crossing at F = 1.0");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    wait_lock(4000, taken);
    check("locked before spreading", taken >= 0, $sformatf("lock after %0d cycles", taken));
    bus_write_word(STATUS, 32'h200);
    lock_falls = 0;
    fraction_log.delete();
    modulus_log.delete();
    spread_logging = 1'b1;
    ref_cycles(100);
    bus_write_word(CTRL, 32'h03);
    ref_cycles(9000);
    bus_write_word(CTRL, 32'h01);
    ref_cycles(4500);
    stop_index = fraction_log.size();
    bus_write_word(CTRL, 32'h03);
    ref_cycles(1000);
    spread_logging = 1'b0;

    depth = 587 * 2000;
    first = -1;
    peak = 0;
    jumps = 0;
    out_of_range = 0;
    start_index = -1;
    restart_index = -1;
    stops = -1;
    previous = 0;
    foreach (fraction_log[k]) begin
      offset = 32'h1000000 - fraction_log[k];
      if (fraction_log[k] > 32'h1000000 || fraction_log[k] < 15602811) out_of_range++;
      if (offset > peak) peak = offset;
      if (k > 0 && offset != previous && offset - previous != 587 && previous - offset != 587) jumps++;
      if (start_index < 0 && offset != 0) start_index = k;
      if (k > 0 && offset == 0 && previous != 0 && k < stop_index) stops = k;
      if (k >= stop_index && restart_index < 0 && offset != 0) restart_index = k;
      previous = offset;
    end
    check("spreading starts at the top", start_index > 0 && 32'h1000000 - fraction_log[start_index] == 587,
          $sformatf("first offset %0d", start_index > 0 ? 32'h1000000 - fraction_log[start_index] : -1));
    check("triangle depth", peak == depth, $sformatf("peak offset %0d of %0d", peak, depth));
    check("no wrap and no jump", out_of_range == 0 && jumps == 0,
          $sformatf("%0d out of 0.93 to 1.0, %0d steps other than the depth step", out_of_range, jumps));
    nonzero_after_stop = 0;
    for (int k = stops; k < stop_index; k++) if (fraction_log[k] != 32'h1000000) nonzero_after_stop++;
    check("spreading stops at the top after whole periods",
          stops - start_index == 3 * 4000 - 1 && nonzero_after_stop == 0,
          $sformatf("back to zero %0d cycles after the start, %0d offsets after", stops - start_index,
                    nonzero_after_stop));
    check("spreading restarts at the top", restart_index > stops
          && 32'h1000000 - fraction_log[restart_index] == 587
          && 32'h1000000 - fraction_log[restart_index - 1] == 0, $sformatf("restart at %0d", restart_index));

    // mean modulus over the first period, and the modulator phase across every top
    mean_y = 0.0;
    for (int k = start_index + 1; k < start_index + 4001; k++) mean_y += (modulus_log[k] - 13.0) / 4000.0;
    check("mean modulus over a period", mean_y > 0.965 - 1e-3 && mean_y < 0.965 + 1e-3,
          $sformatf("mean y %.5f against 0.96501", mean_y));
    phase = 0.0;
    phase_low = 0.0;
    phase_high = 0.0;
    for (int k = 1; k < modulus_log.size(); k++) begin
      phase += modulus_log[k] - 13.0 - fraction_log[k - 1] / SCALE;
      if (phase < phase_low) phase_low = phase;
      if (phase > phase_high) phase_high = phase;
    end
    check("modulator phase bounded across the tops", phase_high - phase_low < 2.5,
          $sformatf("phase spans %.3f input periods", phase_high - phase_low));
    bus_read_word(STATUS, status);
    check("lock held while spreading", lock_falls == 0 && status[0] && !status[9],
          $sformatf("%0d lock losses, STATUS %h", lock_falls, status));
    common_checks("spreading");
  endtask

  task automatic case_limits();
    logic [31:0] value;
    int lowest, taken;
    begin_case("NFRAC plus depth refused");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(NFRAC, 32'd406);
    bus_read_word(NFRAC, value);
    check("NFRAC past the limit refused", value == 32'd0, $sformatf("NFRAC %0d", value));
    bus_write_word(NFRAC, 32'd405);
    bus_read_word(NFRAC, value);
    check("NFRAC at the limit taken", value == 32'd405, $sformatf("NFRAC %0d", value));
    bus_write_word(SSC, {12'd2000, 20'd588});
    bus_read_word(SSC, value);
    check("deeper spread refused", value == DEFAULT_SSC, $sformatf("SSC %h", value));
    bus_write_word(SSC, {12'd1000, 20'd587});
    bus_read_word(SSC, value);
    check("shallower spread taken", value == {12'd1000, 20'd587}, $sformatf("SSC %h", value));
    bus_write_word(SSC, DEFAULT_SSC);
    bus_write_word(QNC, 32'h105);
    ref_cycles(20);
    check("settings reach the fdiv domain", dut.fdiv_trim == 5'd5 && dut.fdiv_cancel
          && dut.fdiv_fraction_static == 25'h1000000 - 25'd405 && dut.fdiv_ssc_step == 20'd587,
          $sformatf("trim %0d, fraction %h", dut.fdiv_trim, dut.fdiv_fraction_static));
    bus_write_word(QNC, 32'h112);

    // a whole triangle at the limit reaches 0.93 and no further
    bus_write_word(CTRL, 32'h01);
    wait_lock(4000, taken);
    check("fraction in the search windows at NFRAC 405", window_edges >= 3 * 240 && window_wrong == 0,
          $sformatf("%0d of %0d fdiv edges away from NFRAC plus half the depth", window_wrong, window_edges));
    bus_write_word(CTRL, 32'h03);
    lowest = 32'h1000000;
    for (int i = 0; i < 4200; i++) begin
      @(posedge fdiv);
      if (int'(dut.fraction) < lowest) lowest = int'(dut.fraction);
    end
    check("bottom of the triangle at the limit", lowest == 15602811 && lock,
          $sformatf("lowest F %.7f, lock %b", lowest / SCALE, lock));
    bus_write_word(SSC, {12'd1000, 20'd587});
    bus_read_word(SSC, value);
    check("SSC refused while enabled", value == DEFAULT_SSC, $sformatf("SSC %h", value));
    bus_write_word(CTRL, 32'h00);
    bus_write_word(SSC, {12'd1000, 20'd587});
    bus_read_word(SSC, value);
    check("SSC taken once disabled", value == {12'd1000, 20'd587}, $sformatf("SSC %h", value));
    common_checks("limits");
  endtask

  task automatic case_reference_stop_locked();
    int taken, held_after, polls;
    logic [31:0] status;
    real stopped_at;
    begin_case("reference stopped while locked");
    preset_start(taken);
    check("locked before the stop", taken >= 0, $sformatf("lock after %0d cycles", taken));
    bus_write_word(STATUS, 32'h200);
    ref_running = 1'b0;
    stopped_at = $realtime;
    held_after = -1;
    for (int i = 0; i < 200; i++) begin
      @(posedge fdiv);
      if (held_after < 0 && cal && !clk_en) held_after = i;
    end
    check("output closed and pump held without the reference", held_after >= 0 && held_after < 40
          && ref_lost && !lock && control == VMID,
          $sformatf("held %0d fdiv cycles after the stop, ref_lost %b lock %b control %.3f",
                    held_after, ref_lost, lock, control));
    bus_read_word(STATUS, status);
    check("STATUS readable without the reference", status[8] && !status[0] && status[9],
          $sformatf("STATUS %h", status));
    #2000;
    check("still held", cal && !clk_en && control == VMID, $sformatf("cal %b clk_en %b", cal, clk_en));
    ref_running = 1'b1;
    wait_lock(2000, taken);
    check("relocks when the reference returns", taken >= 0 && !ref_lost,
          $sformatf("lock after %0d cycles, ref_lost %b", taken, ref_lost));
    poll_status(32'h301, 32'h201, status, polls);
    check("lost_lock sticky", polls > 0, $sformatf("STATUS %h after %0d polls", status, polls));
    bus_write_word(STATUS, 32'h200);
    bus_read_word(STATUS, status);
    check("lost_lock cleared by writing 1", !status[9], $sformatf("STATUS %h", status));
    common_checks("reference stop");
  endtask

  task automatic case_reference_stop_calibrating();
    int taken;
    logic [31:0] status;
    begin_case("reference stopped during calibration");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    ref_cycles(450);
    check("searching before the stop", dut.search.busy && cal, "");
    ref_running = 1'b0;
    #1000;
    check("reference loss seen during calibration", ref_lost && cal && !clk_en,
          $sformatf("ref_lost %b cal %b clk_en %b", ref_lost, cal, clk_en));
    bus_read_word(STATUS, status);
    check("STATUS shows the loss", status[8], $sformatf("STATUS %h", status));
    ref_running = 1'b1;
    ref_cycles(800);
    bus_read_word(STATUS, status);
    check("spoilt calibration fails", cal_fail && status[2] && cal && !clk_en && !lock,
          $sformatf("cal_fail %b cal %b clk_en %b STATUS %h", cal_fail, cal, clk_en, status));
    bus_write_word(CTRL, 32'h00);
    ref_cycles(4);
    bus_write_word(CTRL, 32'h01);
    wait_lock(4000, taken);
    check("enable again recovers", taken >= 0 && !cal_fail, $sformatf("lock after %0d cycles", taken));
    common_checks("reference stop in calibration");
  endtask

  task automatic case_divider_stop();
    int taken, held_after;
    logic [31:0] status;
    begin_case("fdiv stopped while locked");
    preset_start(taken);
    check("locked before the stop", taken >= 0, $sformatf("lock after %0d cycles", taken));
    bus_write_word(STATUS, 32'h200);
    divider_running = 1'b0;
    held_after = -1;
    for (int i = 0; i < 100; i++) begin
      @(posedge ref_clk);
      if (held_after < 0 && cal && !clk_en) held_after = i;
    end
    #1;
    bus_read_word(STATUS, status);
    check("output closed and pump held without fdiv", held_after >= 0 && held_after < 40 && !lock
          && control == VMID && status[9] && !status[8],
          $sformatf("held %0d cycles after the stop, control %.3f, STATUS %h", held_after, control, status));
    divider_running = 1'b1;
    wait_lock(2000, taken);
    check("relocks when fdiv returns", taken >= 0, $sformatf("lock after %0d cycles", taken));
    common_checks("fdiv stop");
  endtask

  task automatic case_calibration_fails();
    logic [31:0] status;
    int failed_after;
    begin_case("calibration that cannot succeed");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.12);
    bus_write_word(CTRL, 32'h01);
    ref_cycles(2000);
    bus_read_word(STATUS, status);
    check("no band in reach sets cal_fail", cal_fail && !cal_done && cal && !clk_en && status[2],
          $sformatf("cal_fail %b cal_done %b cal %b STATUS %h", cal_fail, cal_done, cal, status));
    common_checks("out of reach");

    // fdiv lost in a window: the 512-cycle time-out
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    ref_cycles(200);
    divider_running = 1'b0;
    failed_after = -1;
    for (int i = 0; i < 1000; i++) begin
      @(posedge ref_clk);
      if (cal_fail) begin
        failed_after = i;
        break;
      end
    end
    check("window time-out sets cal_fail", failed_after > 300 && failed_after < 520 && cal && !clk_en,
          $sformatf("cal_fail %0d cycles after fdiv stopped", failed_after));
    divider_running = 1'b1;
    ref_cycles(600);
    check("failure holds", cal_fail && cal && !clk_en, "");
    common_checks("time-out");
  endtask

  task automatic case_recalibration();
    int taken, searched, polls;
    logic [2:0] first_band;
    logic [31:0] status;
    begin_case("recalibration on loss of lock");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h09);
    wait_lock(4000, taken);
    first_band = band;
    check("first lock", taken >= 0 && band == 3'd4, $sformatf("band %0d", band));
    bus_write_word(STATUS, 32'h200);
    search_cycles = 0;
    vco_offset = -0.04;
    for (int i = 0; i < 6000; i++) begin
      @(posedge ref_clk);
      if (search_cycles > 0 && lock && clk_en) break;
    end
    #1;
    searched = search_cycles;
    poll_status(32'h203, 32'h203, status, polls);
    check("drift loses lock and recalibrates", searched >= 3 * 264 && polls > 0,
          $sformatf("%0d cycles searching, STATUS %h after %0d polls", searched, status, polls));
    check("relocks in the new nearest band", lock && band == 3'(nearest_band(1.0 - 587.0 * 1000.0 / SCALE))
          && band != first_band, $sformatf("band %0d, lock %b", band, lock));
    common_checks("recalibration");
  endtask

  // enable, poll STATUS for lock, then ssc_en, as the bring-up code does
  task automatic case_bringup_order();
    int polls, start, peak, before_start, first;
    logic [31:0] status, value;
    real mean_y, rise;
    begin_case("bring-up order: enable, lock, then ssc_en");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    polls = -1;
    for (int i = 0; i < 1000; i++) begin
      bus_read_word(STATUS, status);
      if (status[0]) begin
        polls = i + 1;
        break;
      end
    end
    check("lock seen in STATUS within 20 us", polls > 0, $sformatf("STATUS %h after %0d polls", status, polls));
    bus_write_word(STATUS, 32'h200);
    bus_write_word(CTRL, 32'h03);
    bus_write_word(SSC, {12'd1000, 20'd587});
    bus_read_word(SSC, value);
    check("SSC refused once enabled", value == DEFAULT_SSC, $sformatf("SSC %h", value));
    modulus_log.delete();
    fraction_log.delete();
    spread_logging = 1'b1;
    ref_cycles(5000);
    spread_logging = 1'b0;

    check("fraction in the search windows, spreading off", window_edges >= 3 * 240 && window_wrong == 0,
          $sformatf("%0d of %0d fdiv edges away from NFRAC plus half the depth", window_wrong, window_edges));
    start = triangle_start_after(0.0);
    check_triangle_start("after the bring-up order", start, 587);
    rise = start >= 0 ? lock_rise_before(triangle_times[start]) : 0.0;
    before_start = 0;
    if (start >= 0)
      foreach (triangle_times[k])
        if (triangle_times[k] > rise && k < start && triangle_offsets[k] != 0) before_start++;
    check("top held from lock to the start", start >= 0 && before_start == 0,
          $sformatf("%0d edges off the top", before_start));
    peak = 0;
    foreach (triangle_offsets[k]) if (start >= 0 && k >= start && triangle_offsets[k] > peak) peak = triangle_offsets[k];
    check("whole depth reached", peak == 587 * 2000, $sformatf("peak offset %0d", peak));

    // The triangle's mean is the calibration fraction, so its bottom stays in the window.
    mean_y = 0.0;
    first = 0;
    foreach (fraction_log[k]) begin
      if (fraction_log[k] != 32'h1000000 && first == 0) first = k;
    end
    if (first > 0 && first + 4001 <= modulus_log.size())
      for (int k = first + 1; k < first + 4001; k++) mean_y += (modulus_log[k] - 13.0) / 4000.0;
    check("triangle centred on the calibration fraction", first > 0 && mean_y > 0.965013 - 1e-3
          && mean_y < 0.965013 + 1e-3, $sformatf("mean y %.5f against 0.96501", mean_y));
    poll_status(32'h207, 32'h003, status, polls);
    check("lock held through the triangle", lock_falls == 0 && polls > 0,
          $sformatf("%0d lock losses, STATUS %h", lock_falls, status));
    common_checks("bring-up order");
  endtask

  task automatic case_recalibration_spreading();
    int taken, searched, polls, restart_index, stray, calibration_edges;
    real drop;
    logic [2:0] first_band;
    logic [31:0] status;
    begin_case("recalibration after a loss of lock while spreading");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h09);
    wait_lock(4000, taken);
    first_band = band;
    bus_write_word(CTRL, 32'h0B);
    ref_cycles(1500);
    check("spreading before the drift", taken >= 0 && dut.spreading && dut.fraction != dut.fdiv_fraction_static,
          $sformatf("lock after %0d cycles, running %b", taken, dut.spreading));
    bus_write_word(STATUS, 32'h200);
    search_cycles = 0;
    window_edges = 0;
    window_wrong = 0;
    drop = $realtime;
    vco_offset = -0.04;
    for (int i = 0; i < 8000; i++) begin
      @(posedge ref_clk);
      if (search_cycles > 0 && lock && clk_en) break;
    end
    ref_cycles(700);
    searched = search_cycles;
    poll_status(32'h203, 32'h203, status, polls);
    check("drift loses lock and recalibrates while spreading", searched >= 3 * 264 && polls > 0,
          $sformatf("%0d cycles searching, STATUS %h after %0d polls", searched, status, polls));
    check("relocks in the new nearest band while spreading",
          lock && band == 3'(nearest_band(1.0 - 587.0 * 1000.0 / SCALE)) && band != first_band,
          $sformatf("band %0d, lock %b", band, lock));
    check("fraction in the new search windows", window_edges >= 3 * 240 && window_wrong == 0,
          $sformatf("%0d of %0d fdiv edges away from NFRAC plus half the depth", window_wrong, window_edges));

    // from the loss to the restart only the top or the calibration fraction
    drop = lock_drop_after(drop);
    restart_index = triangle_start_after(drop + 100.0);
    stray = stray_offsets(drop + 100.0, restart_index >= 0 ? triangle_times[restart_index] : $realtime, 587000);
    calibration_edges = 0;
    foreach (triangle_offsets[k]) if (triangle_times[k] > drop && triangle_offsets[k] == 587000) calibration_edges++;
    check("triangle cleared from the loss to the restart", drop > 0.0 && stray == 0 && calibration_edges > 0,
          $sformatf("%0d edges off the top and calibration fractions, %0d at calibration", stray, calibration_edges));
    check_triangle_start("after recalibration", restart_index, 587);
    common_checks("recalibration while spreading");
  endtask

  task automatic case_reference_loss_spreading();
    int taken, polls, restart_index, stray, held_after;
    real stopped_at;
    logic [31:0] status;
    begin_case("reference lost and restored while spreading");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    wait_lock(4000, taken);
    bus_write_word(CTRL, 32'h03);
    ref_cycles(1500);
    check("spreading before the stop", taken >= 0 && dut.spreading && dut.fraction != dut.fdiv_fraction_static,
          $sformatf("lock after %0d cycles, running %b", taken, dut.spreading));
    bus_write_word(STATUS, 32'h200);
    ref_running = 1'b0;
    stopped_at = $realtime;
    held_after = -1;
    for (int i = 0; i < 200; i++) begin
      @(posedge fdiv);
      if (held_after < 0 && ref_lost && !dut.spreading) held_after = i;
    end
    #1;
    check("triangle cleared without the reference", held_after >= 0 && held_after < 40
          && dut.fraction == dut.fdiv_fraction_static && cal && !clk_en,
          $sformatf("cleared %0d fdiv cycles after the stop, fraction %h", held_after, dut.fraction));
    #2000;
    check("triangle still cleared", !dut.spreading && dut.fraction == dut.fdiv_fraction_static, "");
    ref_running = 1'b1;
    wait_lock(2000, taken);
    check("relocks when the reference returns", taken >= 0 && !ref_lost,
          $sformatf("lock after %0d cycles, ref_lost %b", taken, ref_lost));
    ref_cycles(200);
    check("top held in early renewed lock", !dut.spreading && dut.fraction == dut.fdiv_fraction_static,
          $sformatf("running %b fraction %h", dut.spreading, dut.fraction));
    ref_cycles(500);
    poll_status(32'h301, 32'h201, status, polls);
    check("loss recorded and reference back in STATUS", polls > 0,
          $sformatf("STATUS %h after %0d polls", status, polls));

    // The watchdog needs 16 fdiv cycles, so the clearing is judged from 400 ns after the stop.
    restart_index = triangle_start_after(stopped_at + 400.0);
    stray = stray_offsets(stopped_at + 400.0, restart_index >= 0 ? triangle_times[restart_index] : $realtime, 0);
    check("triangle cleared from the loss to the restart", restart_index > 0 && stray == 0,
          $sformatf("%0d edges off the top", stray));
    check_triangle_start("after the reference returns", restart_index, 587);
    common_checks("reference loss while spreading");
  endtask

  // The reference domain normally sees the loss, or the detector's loss of
  // lock, and withdraws the triangle's permission before the watchdog
  // releases ref_lost. Only with its synchroniser output and the detector
  // flag forced does the fdiv domain's own latch alone hold the triangle.
  task automatic case_reference_loss_unseen();
    int taken, released_at, stray, restarted;
    begin_case("reference loss that the reference domain never sees");
    restart(5'h00, 3'd4, 24'd0, DEFAULT_SSC, 0.0);
    bus_write_word(CTRL, 32'h01);
    wait_lock(4000, taken);
    bus_write_word(CTRL, 32'h03);
    ref_cycles(1500);
    check("spreading before the stop", taken >= 0 && dut.spreading,
          $sformatf("lock after %0d cycles, running %b", taken, dut.spreading));
    force dut.ref_lost_to_ref.out = 1'b0;
    outside_value = 1'b0;
    outside_forced = 1'b1;
    ref_running = 1'b0;
    repeat (200) @(posedge fdiv);
    #1;
    check("triangle cleared without the reference", ref_lost && !dut.spreading,
          $sformatf("ref_lost %b running %b", ref_lost, dut.spreading));
    ref_running = 1'b1;
    released_at = -1;
    for (int i = 0; i < 400; i++) begin
      @(posedge fdiv);
      if (!ref_lost) begin
        released_at = i;
        break;
      end
    end
    stray = 0;
    restarted = 0;
    for (int i = 0; i < 100; i++) begin
      @(posedge fdiv);
      #1;
      if (dut.fraction != dut.fdiv_fraction_static) stray++;
      if (dut.spreading) restarted++;
    end
    check("watchdog released with the permission still given", released_at >= 0 && dut.fdiv_spread_allowed,
          $sformatf("released %0d fdiv cycles after the return, permission %b", released_at,
                    dut.fdiv_spread_allowed));
    check("triangle held at the top after the release", stray == 0 && restarted == 0,
          $sformatf("%0d edges off the top, %0d edges running in 100", stray, restarted));
    release dut.ref_lost_to_ref.out;
    outside_forced = 1'b0;
    common_checks("reference loss unseen");
  endtask

  // ---------------------------------------------------------------- run

  real values [5] = '{0.93, 1.0, 0.965, 0.5, 1.5};
  real limited [5] = '{15602811.0 / SCALE, 1.0, 16190013.0 / SCALE, 15602811.0 / SCALE, 1.0};

  initial begin
    begin_case("modulator alone");
    for (int i = 0; i < 5; i++) begin
      $display("fraction F=%.4f", values[i]);
      run(values[i]);
      judge(values[i], limited[i]);
    end
    case_cold_start();
    case_direction();
    case_near_neighbours();
    case_preset();
    case_modulator_start();
    case_preset_spreading();
    case_override();
    case_lock_counts();
    case_spreading();
    case_limits();
    case_reference_stop_locked();
    case_reference_stop_calibrating();
    case_divider_stop();
    case_calibration_fails();
    case_recalibration();
    case_bringup_order();
    case_recalibration_spreading();
    case_reference_loss_spreading();
    case_reference_loss_unseen();
    // stop every clock, so the run ends on this line
    ref_running = 1'b0;
    divider_running = 1'b0;
    bus_running = 1'b0;
    $display("%0d cases", cases);
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
