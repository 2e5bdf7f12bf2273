// Lock detector and clock watchdogs

module lock_detect #(
  parameter int WIDTH = 10,
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 4,
  parameter int WATCHDOG_CYCLES = 16
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             enable,
  input  logic             outside,
  input  logic [WIDTH-1:0] fdiv_count,
  output logic             lock,
  output logic             lock_lost,
  output logic             fdiv_lost
);

  logic [6:0]       inside_run;
  logic [2:0]       outside_run;
  logic [WIDTH-1:0] count_last;
  logic [4:0]       quiet;

  // lock after a run inside the window, loss after a run outside it
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      lock        <= 1'b0;
      lock_lost   <= 1'b0;
      inside_run  <= '0;
      outside_run <= '0;
    end else begin
      lock_lost <= 1'b0;
      if (!enable) begin
        lock        <= 1'b0;
        inside_run  <= '0;
        outside_run <= '0;
      end else if (outside) begin
        inside_run <= '0;
        if (lock) begin
          outside_run <= outside_run + 1'b1;
          if (outside_run == 3'(LOSS_CYCLES - 1)) begin
            lock        <= 1'b0;
            lock_lost   <= 1'b1;
            outside_run <= '0;
          end
        end
      end else begin
        outside_run <= '0;
        if (!lock) begin
          inside_run <= inside_run + 1'b1;
          if (inside_run == 7'(LOCK_CYCLES - 1)) begin
            lock       <= 1'b1;
            inside_run <= '0;
          end
        end
      end
    end
  end

  // fdiv watchdog, on the reference
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      count_last <= '0;
      quiet      <= '0;
      fdiv_lost  <= 1'b0;
    end else begin
      count_last <= fdiv_count;
      if (fdiv_count != count_last) begin
        quiet     <= '0;
        fdiv_lost <= 1'b0;
      end else if (quiet != 5'(WATCHDOG_CYCLES)) begin
        quiet <= quiet + 1'b1;
      end else begin
        fdiv_lost <= 1'b1;
      end
    end
  end

endmodule

// Reference watchdog. It runs on fdiv, which keeps running from the VCO
// while the pump is held, so it still works with the reference gone. It arms
// on the first reference edge, so a reference that starts late is no loss.
// ref_toggle changes every second reference edge, so fdiv down to half the
// reference frequency still sees every change.
module ref_watchdog #(
  parameter int WATCHDOG_CYCLES = 16,
  parameter int RETURN_EDGES = 4
) (
  input  logic clk,
  input  logic reset,
  input  logic ref_toggle,
  output logic ref_lost
);

  logic       toggle_synced, toggle_last, armed;
  logic [4:0] quiet;
  logic [2:0] returned;

  bit_sync toggle_sync (
    .clk(clk), .reset(reset), .reset_value(1'b0),
    .in(ref_toggle), .out(toggle_synced)
  );

  // Hold the loss until several edges have returned, so that the reference
  // domain samples it for at least two of its own cycles.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      toggle_last <= 1'b0;
      armed       <= 1'b0;
      quiet       <= '0;
      returned    <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_synced;
      if (toggle_synced != toggle_last) begin
        armed <= 1'b1;
        quiet <= '0;
        if (ref_lost) begin
          returned <= returned + 1'b1;
          if (returned == 3'(RETURN_EDGES - 1)) begin
            ref_lost <= 1'b0;
            returned <= '0;
          end
        end
      end else if (armed) begin
        if (quiet != 5'(WATCHDOG_CYCLES)) begin
          quiet <= quiet + 1'b1;
        end else begin
          ref_lost <= 1'b1;
          returned <= '0;
        end
      end
    end
  end

endmodule
