// Reset test of the logic top

`timescale 1ns / 1ps

module reset_tb;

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

  bit running = 1'b0;
  bit unknown [10];
  string names [10] = '{"bus_read_data", "band", "clk_en", "cal", "dac", "m",
                        "lock", "cal_done", "cal_fail", "ref_lost"};

  // three unrelated clocks
  always begin
    if (running) #4 ref_clk = ~ref_clk;
    else wait (running);
  end
  always begin
    if (running) #4.3 fdiv = ~fdiv;
    else wait (running);
  end
  always begin
    if (running) #5 bus_clk = ~bus_clk;
    else wait (running);
  end

  // mark each output that holds an x or z bit
  task automatic sample();
    if ($isunknown(bus_read_data)) unknown[0] = 1'b1;
    if ($isunknown(band))          unknown[1] = 1'b1;
    if ($isunknown(clk_en))        unknown[2] = 1'b1;
    if ($isunknown(cal))           unknown[3] = 1'b1;
    if ($isunknown(dac))           unknown[4] = 1'b1;
    if ($isunknown(m))             unknown[5] = 1'b1;
    if ($isunknown(lock))          unknown[6] = 1'b1;
    if ($isunknown(cal_done))      unknown[7] = 1'b1;
    if ($isunknown(cal_fail))      unknown[8] = 1'b1;
    if ($isunknown(ref_lost))      unknown[9] = 1'b1;
  endtask

  initial begin
    int count;

    // reset edge before any clock, then reset with the clocks running
    #1 reset = 1'b1;
    #1 sample();
    running = 1'b1;
    #100 sample();
    reset = 1'b0;

    // every register address read back, then a few cycles in each domain
    for (int address = 0; address <= 8'h18; address += 4) begin
      @(posedge bus_clk);
      #1 bus_address = 8'(address);
      #1 sample();
    end
    repeat (20) begin
      @(posedge ref_clk);
      #1 sample();
    end
    running = 1'b0;

    count = 0;
    foreach (unknown[i]) begin
      if (unknown[i]) begin
        count++;
        $display("unknown after reset: %s", names[i]);
      end
    end
    $display("%0d outputs checked", $size(unknown));
    $display("reset_unknown_outputs = %0d", count);
  end

endmodule
