// Register block

module reg_block (
  input  logic        clk,
  input  logic        reset,

  // register bus
  input  logic        bus_write,
  input  logic [7:0]  bus_address,
  input  logic [31:0] bus_write_data,
  output logic [31:0] bus_read_data,

  // reset values
  input  logic [4:0]  strap_ctrl,
  input  logic [2:0]  strap_band,
  input  logic [23:0] strap_nfrac,
  input  logic [31:0] strap_ssc,
  input  logic [8:0]  strap_qnc,

  // status, already in this domain
  input  logic        status_lock,
  input  logic        status_cal_done,
  input  logic        status_cal_fail,
  input  logic [2:0]  status_band,
  input  logic        status_ref_lost,
  input  logic        lock_lost_event,

  // settings
  output logic [4:0]  ctrl,
  output logic [2:0]  override_band,
  output logic [23:0] nfrac,
  output logic [19:0] ssc_step,
  output logic [11:0] ssc_half,
  output logic [4:0]  trim,
  output logic        cancel,
  output logic [20:0] depth
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] BAND   = 8'h04;
  localparam logic [7:0] NFRAC  = 8'h08;
  localparam logic [7:0] SSC    = 8'h0C;
  localparam logic [7:0] QNC    = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;

  // NFRAC plus depth may reach 1.0 - 0.93 of M, in units of 2^-24
  localparam logic [31:0] OFFSET_LIMIT = 32'd1174405;

  logic        lost_lock;
  logic        ref_lost_last, lock_last;
  logic        settings_clk;
  logic [31:0] strap_depth, depth_written;
  logic [32:0] offset_nfrac_written, offset_ssc_written;
  logic        nfrac_allowed, ssc_allowed;

  // Store the depth with the SSC write that sets it. SSC is refused while
  // the loop is enabled, so one multiplier on the write data serves both
  // limit checks and the calibration fraction, and nothing multiplies in
  // the fdiv domain. An accepted depth is within the limit, so 21 bits hold it.
  assign strap_depth   = strap_ssc[19:0] * strap_ssc[31:20];
  assign depth_written = bus_write_data[19:0] * bus_write_data[31:20];
  assign offset_nfrac_written = {9'd0, bus_write_data[23:0]} + {12'd0, depth};
  assign offset_ssc_written   = {9'd0, nfrac} + {1'b0, depth_written};
  assign nfrac_allowed = offset_nfrac_written <= {1'b0, OFFSET_LIMIT};
  assign ssc_allowed   = offset_ssc_written <= {1'b0, OFFSET_LIMIT};

  // clock the settings only on a write
  clock_gate settings_gate (.clk, .enable(bus_write), .gated_clk(settings_clk));

  // writable registers
  always_ff @(posedge settings_clk or posedge reset) begin
    if (reset) begin
      ctrl          <= strap_ctrl;
      override_band <= strap_band;
      nfrac         <= strap_nfrac;
      ssc_step      <= strap_ssc[19:0];
      ssc_half      <= strap_ssc[31:20];
      depth         <= strap_depth[20:0];
      trim          <= strap_qnc[4:0];
      cancel        <= strap_qnc[8];
    end else begin
      case (bus_address)
        CTRL: ctrl <= bus_write_data[4:0];
        BAND: override_band <= bus_write_data[2:0];
        NFRAC: if (nfrac_allowed) nfrac <= bus_write_data[23:0];
        SSC: if (ssc_allowed && !ctrl[0]) begin
          ssc_step <= bus_write_data[19:0];
          ssc_half <= bus_write_data[31:20];
          depth    <= depth_written[20:0];
        end
        QNC: begin
          trim   <= bus_write_data[4:0];
          cancel <= bus_write_data[8];
        end
        default: ;
      endcase
    end
  end

  // sticky lost_lock, set on a lost lock or on the reference leaving while locked
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      lost_lock     <= 1'b0;
      ref_lost_last <= 1'b0;
      lock_last     <= 1'b0;
    end else begin
      ref_lost_last <= status_ref_lost;
      lock_last     <= status_lock;
      if (lock_lost_event || (status_ref_lost && !ref_lost_last && lock_last))
        lost_lock <= 1'b1;
      else if (bus_write && bus_address == STATUS && bus_write_data[9])
        lost_lock <= 1'b0;
    end
  end

  // read back
  always_comb begin
    case (bus_address)
      CTRL:   bus_read_data = {27'd0, ctrl};
      BAND:   bus_read_data = {29'd0, override_band};
      NFRAC:  bus_read_data = {8'd0, nfrac};
      SSC:    bus_read_data = {ssc_half, ssc_step};
      QNC:    bus_read_data = {23'd0, cancel, 3'd0, trim};
      STATUS: bus_read_data = {22'd0, lost_lock, status_ref_lost, 1'b0, status_band, 1'b0,
                               status_cal_fail, status_cal_done, status_lock & ~status_ref_lost};
      default: bus_read_data = '0;
    endcase
  end

endmodule
