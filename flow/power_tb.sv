// Switching activity of the locked, spreading loop logic

`timescale 1ns / 1ps

module power_tb;

  localparam real REF_PERIOD = 8.0;
  localparam real BUS_PERIOD = 20.0;
  localparam real SCALE = 16777216.0;
  localparam int  LOCK_LIMIT = 2000;
  // past the 500 cycles of lock that the triangle waits for
  localparam int  SETTLE_CYCLES = 600;
  localparam int  WINDOW_CYCLES = 2000;

  logic        ref_clk = 1'b0;
  logic        fdiv = 1'b0;
  logic        outside = 1'b0;
  logic        reset = 1'b0;
  logic        bus_clk = 1'b0;
  logic        bus_write = 1'b0;
  logic [7:0]  bus_address = 8'h14;
  logic [31:0] bus_write_data = '0;
  logic [31:0] bus_read_data;
  logic [2:0]  band;
  logic        clk_en, cal;
  logic [5:0]  dac;
  logic [4:0]  m;
  logic        lock, cal_done, cal_fail, ref_lost;

  tonal_sweep_logic dut (
    .ref_clk, .fdiv, .outside, .reset, .bus_clk, .bus_write, .bus_address, .bus_write_data,
    .bus_read_data, .band, .clk_en, .cal, .dac, .m, .lock, .cal_done, .cal_fail, .ref_lost
  );

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(BUS_PERIOD / 2) bus_clk = ~bus_clk;

  // Locked divider: each interval is the commanded modulus of divider input
  // periods, and the input follows the mean modulus, so fdiv averages the
  // reference. fdiv is high for two input periods, as from the divider.
  real input_period;
  int  modulus;
  initial begin
    #(REF_PERIOD / 3 + 2.0);
    forever begin
      modulus = int'(m);
      input_period = REF_PERIOD / (13.0 + real'(dut.core.fraction) / SCALE);
      fdiv = 1'b1;
      #(2.0 * input_period);
      fdiv = 1'b0;
      #((modulus - 2) * input_period);
    end
  end

  task automatic bus_write_word(input logic [7:0] address, input logic [31:0] data);
    @(negedge bus_clk);
    bus_address = address;
    bus_write_data = data;
    bus_write = 1'b1;
    @(negedge bus_clk);
    bus_write = 1'b0;
    bus_address = 8'h14;
  endtask

  string vcd;
  int cycles;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "power.vcd";
    #1 reset = 1'b1;
    #(5 * REF_PERIOD) reset = 1'b0;
    #(5 * REF_PERIOD);

    // enable in band 4 with spreading, the detector always inside its window
    bus_write_word(8'h00, 32'h07);
    cycles = 0;
    while (!lock && cycles < LOCK_LIMIT) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (!lock) $fatal(1, "power_tb: no lock after %0d reference cycles", cycles);
    $display("power_tb: lock after %0d reference cycles", cycles);
    repeat (SETTLE_CYCLES) @(posedge ref_clk);
    if (!dut.core.spreading) $fatal(1, "power_tb: not spreading");

    $dumpfile(vcd);
    $dumpvars(0, dut);
    $display("power_tb: window from %0.3f ns", $realtime);
    repeat (WINDOW_CYCLES) @(posedge ref_clk);
    if (!lock || !clk_en || !dut.core.spreading) $fatal(1, "power_tb: left lock or spreading in the window");
    $display("power_tb: window to %0.3f ns", $realtime);
    $finish;
  end

endmodule
