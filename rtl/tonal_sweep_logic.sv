// Loop logic top

module tonal_sweep_core #(
  parameter int MMD_LATENCY = 1
) (
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        outside,
  input  logic        reset,

  // register bus
  input  logic        bus_clk,
  input  logic        bus_write,
  input  logic [7:0]  bus_address,
  input  logic [31:0] bus_write_data,
  output logic [31:0] bus_read_data,

  // register reset values
  input  logic [4:0]  strap_ctrl,
  input  logic [2:0]  strap_band,
  input  logic [23:0] strap_nfrac,
  input  logic [31:0] strap_ssc,
  input  logic [8:0]  strap_qnc,

  output logic [2:0]  band,
  output logic        clk_en,
  output logic        cal,
  output logic [5:0]  dac,
  output logic [4:0]  m,

  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        ref_lost
);

  localparam int COUNT_WIDTH = 10;
  localparam int FDIV_WIDTH = 80;

  logic bus_reset, ref_reset, fdiv_reset;

  // settings in the bus domain
  logic [4:0]  ctrl;
  logic [2:0]  override_band;
  logic [23:0] nfrac;
  logic [19:0] ssc_step;
  logic [11:0] ssc_half;
  logic [4:0]  trim;
  logic        cancel;
  logic [20:0] depth;

  // strap values of the derived settings
  logic        preset_start;
  logic [31:0] strap_depth;
  logic [24:0] strap_fraction_static, strap_fraction_cal;

  // reference domain
  logic [4:0]  ref_ctrl;
  logic [2:0]  ref_override_band;
  logic [COUNT_WIDTH-1:0] fdiv_count;
  logic        detector_lock, lock_lost, fdiv_lost, lock_enable;
  logic        search_start, search_abort, search_done, search_fail, search_busy;
  logic [2:0]  search_band;
  logic        ref_lost_in_ref;
  logic        sequencer_clk_en, sequencer_cal, calibrating, spread_allowed;
  logic        lost_lock_toggle;
  logic [1:0]  ref_divider;

  // fdiv domain
  logic [COUNT_WIDTH-1:0] gray;
  logic [FDIV_WIDTH-1:0]  fdiv_settings;
  logic [20:0] fdiv_nfrac;
  logic [19:0] fdiv_half_depth;
  logic [24:0] fdiv_fraction_static, fraction;
  logic [19:0] fdiv_ssc_step;
  logic [11:0] fdiv_ssc_half;
  logic [4:0]  fdiv_trim;
  logic        fdiv_cancel, fdiv_ssc_en, fdiv_calibrating, spreading;
  logic        fdiv_spread_allowed, spread_blocked, triangle_allowed;
  logic        ref_lost_in_fdiv;

  // bus domain status
  logic        bus_lock, bus_cal_done, bus_cal_fail, bus_ref_lost;
  logic [2:0]  bus_band;
  logic        bus_lost_toggle, bus_lost_toggle_last;

  assign preset_start          = strap_ctrl[0] & strap_ctrl[4];
  assign strap_depth           = strap_ssc[19:0] * strap_ssc[31:20];
  assign strap_fraction_static = 25'h1000000 - {1'b0, strap_nfrac};
  assign strap_fraction_cal    = strap_fraction_static - strap_depth[25:1];

  // reset release in each domain
  reset_sync bus_reset_sync (.clk(bus_clk), .reset_in(reset), .reset_out(bus_reset));
  reset_sync ref_reset_sync (.clk(ref_clk), .reset_in(reset), .reset_out(ref_reset));
  reset_sync_fall fdiv_reset_sync (.clk(fdiv), .reset_in(reset), .reset_out(fdiv_reset));

  // register block
  reg_block registers (
    .clk(bus_clk), .reset(bus_reset),
    .bus_write, .bus_address, .bus_write_data, .bus_read_data,
    .strap_ctrl, .strap_band, .strap_nfrac, .strap_ssc, .strap_qnc,
    .status_lock(bus_lock), .status_cal_done(bus_cal_done), .status_cal_fail(bus_cal_fail),
    .status_band(bus_band), .status_ref_lost(bus_ref_lost),
    .lock_lost_event(bus_lost_toggle != bus_lost_toggle_last),
    .ctrl, .override_band, .nfrac, .ssc_step, .ssc_half, .trim, .cancel, .depth
  );

  // settings into the reference domain
  setting_crossing #(.WIDTH(8)) ref_settings (
    .source_clk(bus_clk), .source_reset(bus_reset), .source_data({ctrl, override_band}),
    .destination_clk(ref_clk), .destination_reset(ref_reset),
    .reset_value({strap_ctrl, strap_band}),
    .destination_data({ref_ctrl, ref_override_band})
  );

  // Settings into the fdiv domain. NFRAC crosses at 21 bits and half the
  // depth at 20, which the register block's limit of 1174405 on their sum allows.
  setting_crossing #(.WIDTH(FDIV_WIDTH)) fdiv_settings_crossing (
    .source_clk(bus_clk), .source_reset(bus_reset),
    .source_data({nfrac[20:0], depth[20:1], ssc_step, ssc_half, trim, cancel, ctrl[1]}),
    .destination_clk(fdiv), .destination_reset(fdiv_reset),
    .reset_value({strap_nfrac[20:0], strap_depth[20:1], strap_ssc[19:0], strap_ssc[31:20],
                  strap_qnc[4:0], strap_qnc[8], strap_ctrl[1]}),
    .destination_data(fdiv_settings)
  );
  assign {fdiv_nfrac, fdiv_half_depth, fdiv_ssc_step, fdiv_ssc_half,
          fdiv_trim, fdiv_cancel, fdiv_ssc_en} = fdiv_settings;
  assign fdiv_fraction_static = 25'h1000000 - {4'd0, fdiv_nfrac};

  // fdiv count into the reference domain
  gray_counter #(.WIDTH(COUNT_WIDTH)) fdiv_counter (.clk(fdiv), .reset(fdiv_reset), .gray);
  gray_sample #(.WIDTH(COUNT_WIDTH)) fdiv_sample (.clk(ref_clk), .reset(ref_reset), .gray, .count(fdiv_count));

  // lock detector and fdiv watchdog
  lock_detect #(.WIDTH(COUNT_WIDTH)) detector (
    .clk(ref_clk), .reset(ref_reset), .enable(lock_enable), .outside,
    .fdiv_count, .lock(detector_lock), .lock_lost, .fdiv_lost
  );

  band_search #(.WIDTH(COUNT_WIDTH)) search (
    .clk(ref_clk), .reset(ref_reset), .start(search_start), .abort(search_abort),
    .fdiv_count, .fdiv_alive(!fdiv_lost),
    .band(search_band), .busy(search_busy), .done(search_done), .fail(search_fail)
  );

  bit_sync ref_lost_to_ref (
    .clk(ref_clk), .reset(ref_reset), .reset_value(1'b0),
    .in(ref_lost_in_fdiv), .out(ref_lost_in_ref)
  );

  sequencer control (
    .clk(ref_clk), .reset(ref_reset),
    .preset_start, .reset_band(strap_band),
    .enable(ref_ctrl[0]), .band_override(ref_ctrl[2]), .recal_on_loss(ref_ctrl[3]),
    .preset(ref_ctrl[4]), .override_band(ref_override_band),
    .search_start, .search_abort, .search_done, .search_fail, .search_band,
    .lock_enable, .lock(detector_lock), .lock_lost, .fdiv_lost, .ref_lost(ref_lost_in_ref),
    .band, .clk_en(sequencer_clk_en), .cal(sequencer_cal), .calibrating,
    .cal_done, .cal_fail, .spread_allowed, .lost_lock_toggle
  );

  // reference activity for the watchdog on fdiv
  always_ff @(posedge ref_clk or posedge ref_reset) begin
    if (ref_reset) ref_divider <= '0;
    else           ref_divider <= ref_divider + 1'b1;
  end

  ref_watchdog reference_watchdog (
    .clk(fdiv), .reset(fdiv_reset), .ref_toggle(ref_divider[1]), .ref_lost(ref_lost_in_fdiv)
  );

  // triangle and modulator
  bit_sync calibrating_to_fdiv (
    .clk(fdiv), .reset(fdiv_reset), .reset_value(!preset_start),
    .in(calibrating), .out(fdiv_calibrating)
  );

  bit_sync spread_to_fdiv (
    .clk(fdiv), .reset(fdiv_reset), .reset_value(1'b0),
    .in(spread_allowed), .out(fdiv_spread_allowed)
  );

  // The reference domain is frozen without its clock, so a lost reference
  // clears the triangle here and keeps it cleared until the sequencer has
  // itself withdrawn the permission and given it again after renewed lock.
  always_ff @(posedge fdiv or posedge fdiv_reset) begin
    if (fdiv_reset)                spread_blocked <= 1'b0;
    else if (ref_lost_in_fdiv)     spread_blocked <= 1'b1;
    else if (!fdiv_spread_allowed) spread_blocked <= 1'b0;
  end

  assign triangle_allowed = fdiv_spread_allowed & ~spread_blocked & ~ref_lost_in_fdiv;

  ssc_profile triangle (
    .clk(fdiv), .reset(fdiv_reset), .ssc_en(fdiv_ssc_en), .allowed(triangle_allowed),
    .calibrating(fdiv_calibrating),
    .fraction_static(fdiv_fraction_static), .half_depth(fdiv_half_depth),
    .reset_fraction(preset_start ? strap_fraction_static : strap_fraction_cal),
    .ssc_step(fdiv_ssc_step), .ssc_half(fdiv_ssc_half),
    .fraction, .running(spreading)
  );

  mash #(.MMD_LATENCY(MMD_LATENCY)) modulator (
    .clk(fdiv), .reset(fdiv_reset), .fraction,
    .reset_fraction(preset_start ? strap_fraction_static : strap_fraction_cal),
    .reset_trim(strap_qnc[4:0]), .trim(fdiv_trim), .cancel(fdiv_cancel),
    .m, .dac
  );

  // Without a reference the reference domain is frozen, so the watchdog on
  // fdiv closes the output and holds the pump directly.
  assign clk_en   = sequencer_clk_en & ~ref_lost_in_fdiv;
  assign cal      = sequencer_cal | ref_lost_in_fdiv;
  assign lock     = detector_lock & ~ref_lost_in_fdiv;
  assign ref_lost = ref_lost_in_fdiv;

  // status into the bus domain
  bit_sync lock_to_bus (.clk(bus_clk), .reset(bus_reset), .reset_value(1'b0), .in(lock), .out(bus_lock));
  bit_sync done_to_bus (.clk(bus_clk), .reset(bus_reset), .reset_value(1'b0), .in(cal_done), .out(bus_cal_done));
  bit_sync fail_to_bus (.clk(bus_clk), .reset(bus_reset), .reset_value(1'b0), .in(cal_fail), .out(bus_cal_fail));
  bit_sync ref_lost_to_bus (.clk(bus_clk), .reset(bus_reset), .reset_value(1'b0), .in(ref_lost_in_fdiv), .out(bus_ref_lost));
  bit_sync lost_to_bus (.clk(bus_clk), .reset(bus_reset), .reset_value(1'b0), .in(lost_lock_toggle), .out(bus_lost_toggle));

  always_ff @(posedge bus_clk or posedge bus_reset) begin
    if (bus_reset) bus_lost_toggle_last <= 1'b0;
    else           bus_lost_toggle_last <= bus_lost_toggle;
  end

  setting_crossing #(.WIDTH(3)) band_to_bus (
    .source_clk(ref_clk), .source_reset(ref_reset), .source_data(band),
    .destination_clk(bus_clk), .destination_reset(bus_reset), .reset_value(strap_band),
    .destination_data(bus_band)
  );

endmodule

// synthesis top, register reset values tied to the defaults
module tonal_sweep_logic #(
  parameter int MMD_LATENCY = 1
) (
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        outside,
  input  logic        reset,
  input  logic        bus_clk,
  input  logic        bus_write,
  input  logic [7:0]  bus_address,
  input  logic [31:0] bus_write_data,
  output logic [31:0] bus_read_data,
  output logic [2:0]  band,
  output logic        clk_en,
  output logic        cal,
  output logic [5:0]  dac,
  output logic [4:0]  m,
  output logic        lock,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        ref_lost
);

  // defaults: disabled, band 4, M = 14, 0.50% over 2000 cycles, trim 18 with cancellation
  localparam logic [4:0]  DEFAULT_CTRL  = 5'h00;
  localparam logic [2:0]  DEFAULT_BAND  = 3'd4;
  localparam logic [23:0] DEFAULT_NFRAC = 24'd0;
  localparam logic [31:0] DEFAULT_SSC   = {12'd2000, 20'd587};
  localparam logic [8:0]  DEFAULT_QNC   = {1'b1, 3'd0, 5'd18};

  tonal_sweep_core #(.MMD_LATENCY(MMD_LATENCY)) core (
    .ref_clk, .fdiv, .outside, .reset,
    .bus_clk, .bus_write, .bus_address, .bus_write_data, .bus_read_data,
    .strap_ctrl(DEFAULT_CTRL), .strap_band(DEFAULT_BAND), .strap_nfrac(DEFAULT_NFRAC),
    .strap_ssc(DEFAULT_SSC), .strap_qnc(DEFAULT_QNC),
    .band, .clk_en, .cal, .dac, .m,
    .lock, .cal_done, .cal_fail, .ref_lost
  );

endmodule
