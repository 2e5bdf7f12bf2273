// Loop logic for cosimulation

module loop_logic #(
  parameter int MMD_LATENCY = 1,
  parameter int WRITES = 256
) (
  input  logic [3:0]  din,
  output logic [15:0] dout
);

  localparam logic [63:0] END_OF_LIST = '1;

  logic outside, ref_clk, fdiv, reset;
  logic [63:0] setup [WRITES];

  // register reset values, from the writes at reference cycle 0
  logic [4:0]  strap_ctrl;
  logic [2:0]  strap_band;
  logic [23:0] strap_nfrac;
  logic [31:0] strap_ssc;
  logic [8:0]  strap_qnc;

  // bus master
  logic        bus_write;
  logic [7:0]  bus_address;
  logic [31:0] bus_write_data, bus_read_data;
  logic [23:0] cycle;
  int          next;
  logic [1:0]  reset_stages;
  logic        bus_reset;

  logic [2:0] band;
  logic       clk_en, cal;
  logic [5:0] dac;
  logic [4:0] m;
  logic       lock, cal_done, cal_fail, ref_lost;

  assign {outside, ref_clk, fdiv, reset} = din;

  // read the writes and take the reset values
  initial begin
`ifdef VERILATOR
    // The vlnggen shim frees the Verilator context after setup, so $fopen
    // crashes and $fatal hangs there. The check and the abort are in C++.
    if ($c32("([]{ std::FILE* f = std::fopen(\"logic_setup.mem\", \"r\"); if (f) std::fclose(f); return f != nullptr; })()") == 0)
      $c("std::fputs(\"loop_logic: fatal: no logic_setup.mem in the run folder\\n\", stderr); std::fflush(stderr); std::abort();");
`else
    int file;
    file = $fopen("logic_setup.mem", "r");
    if (file == 0) $fatal(1, "loop_logic: no logic_setup.mem in the run folder");
    $fclose(file);
`endif
    foreach (setup[i]) setup[i] = END_OF_LIST;
    $readmemh("logic_setup.mem", setup);

    strap_ctrl  = 5'h00;
    strap_band  = 3'd4;
    strap_nfrac = 24'd0;
    strap_ssc   = {12'd2000, 20'd587};
    strap_qnc   = {1'b1, 3'd0, 5'd18};
    for (int i = 0; i < WRITES; i++) begin
      if (setup[i] == END_OF_LIST) break;
      if (setup[i][63:40] == 24'd0) begin
        case (setup[i][39:32])
          8'h00: strap_ctrl  = setup[i][4:0];
          8'h04: strap_band  = setup[i][2:0];
          8'h08: strap_nfrac = setup[i][23:0];
          8'h0C: strap_ssc   = setup[i][31:0];
          8'h10: strap_qnc   = {setup[i][8], 3'd0, setup[i][4:0]};
          default: ;
        endcase
      end
    end
  end

  // writes after cycle 0, in file order, each once its cycle has come
  always_ff @(posedge ref_clk or posedge reset) begin
    if (reset) reset_stages <= '0;
    else       reset_stages <= {reset_stages[0], 1'b1};
  end
  assign bus_reset = ~reset_stages[1];

  always_ff @(posedge ref_clk or posedge bus_reset) begin
    if (bus_reset) begin
      cycle          <= '0;
      next           <= 0;
      bus_write      <= 1'b0;
      bus_address    <= '0;
      bus_write_data <= '0;
    end else begin
      bus_write <= 1'b0;
      if (cycle != '1) cycle <= cycle + 1'b1;
      if (next < WRITES && setup[next] != END_OF_LIST) begin
        if (setup[next][63:40] == 24'd0) begin
          next <= next + 1;
        end else if (setup[next][63:40] <= cycle) begin
          bus_write      <= 1'b1;
          bus_address    <= setup[next][39:32];
          bus_write_data <= setup[next][31:0];
          next           <= next + 1;
        end
      end
    end
  end

  tonal_sweep_core #(.MMD_LATENCY(MMD_LATENCY)) core (
    .ref_clk, .fdiv, .outside, .reset,
    .bus_clk(ref_clk), .bus_write, .bus_address, .bus_write_data, .bus_read_data,
    .strap_ctrl, .strap_band, .strap_nfrac, .strap_ssc, .strap_qnc,
    .band, .clk_en, .cal, .dac, .m,
    .lock, .cal_done, .cal_fail, .ref_lost
  );

  // Retime the reference-domain outputs to the falling reference edge, because
  // ngspice's d_cosim loses an output change made at a reference edge when a
  // divider edge follows within a few picoseconds, and never sends that bit
  // again until it changes. Band, clk_en and cal are slow controls, so half a
  // reference period of delay is far below the loop's time constants.
  logic [2:0] band_late;
  logic       clk_en_late, cal_late;

  always_ff @(negedge ref_clk or posedge reset) begin
    band_late   <= band;
    clk_en_late <= clk_en;
    cal_late    <= cal;
  end

  // pass the outputs straight through while the logic is held in reset
  assign dout = reset ? {band, clk_en, cal, dac, m} : {band_late, clk_en_late, cal_late, dac, m};

endmodule
