// Band search

// free-running Gray counter on fdiv
module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             reset,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count, count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule

// Gray count sampled into the reference domain, as a binary count
module gray_sample #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             reset,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] first, second;

  // Only one bit of a Gray count moves at a time, so each sample is the
  // count before or after an fdiv edge, never a mixture.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      first  <= '0;
      second <= '0;
    end else begin
      first  <= gray;
      second <= first;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign count[i] = ^(second >> i);
  end

endmodule

// Binary search over the bands at vmid, then the nearer of the two bands
// around the target. A set band bit lowers the frequency, so a band that
// counts at least the target moves the search to higher band numbers.
module band_search #(
  parameter int WIDTH = 10,
  parameter int WINDOW = 256,
  parameter int TIMEOUT = 512,
  parameter int SETTLE = 8,
  parameter int REACH = 5
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             start,
  input  logic             abort,
  input  logic [WIDTH-1:0] fdiv_count,
  input  logic             fdiv_alive,
  output logic [2:0]       band,
  output logic             busy,
  output logic             done,
  output logic             fail
);

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DECIDING, FINISHED, FAILED} state_t;

  localparam logic [WIDTH-1:0] TARGET = WIDTH'(WINDOW);

  state_t state;
  logic [9:0]       timer;
  logic [WIDTH-1:0] start_count, measured;
  logic             window_clean;
  logic [1:0]       bit_index;
  logic             finishing;
  logic [2:0]       result;
  logic             fast_valid, slow_valid;
  logic [2:0]       fast_band, slow_band;
  logic [WIDTH-1:0] fast_count, slow_count;
  logic [WIDTH-1:0] fast_error, slow_error, chosen_error;
  logic [2:0]       chosen_band;
  logic             measured_fast;
  logic             search_clk;

  assign measured_fast = measured >= TARGET;
  assign fast_error = fast_count - TARGET;
  assign slow_error = TARGET - slow_count;

  // nearer of the two bands around the target
  always_comb begin
    if (fast_valid && (!slow_valid || fast_error <= slow_error)) begin
      chosen_band  = fast_band;
      chosen_error = fast_error;
    end else begin
      chosen_band  = slow_band;
      chosen_error = slow_error;
    end
  end

  assign busy = state == SETTLING || state == COUNTING || state == DECIDING;

  // clock the search only while it runs or starts
  clock_gate search_gate (.clk, .enable(state != IDLE || start), .gated_clk(search_clk));

  always_ff @(posedge search_clk or posedge reset) begin
    if (reset) begin
      state        <= IDLE;
      band         <= 3'd4;
      timer        <= '0;
      start_count  <= '0;
      measured     <= '0;
      window_clean <= 1'b0;
      bit_index    <= 2'd2;
      finishing    <= 1'b0;
      result       <= '0;
      fast_valid   <= 1'b0;
      slow_valid   <= 1'b0;
      fast_band    <= '0;
      slow_band    <= '0;
      fast_count   <= '0;
      slow_count   <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE: if (start) begin
          state      <= SETTLING;
          band       <= 3'd4;
          bit_index  <= 2'd2;
          finishing  <= 1'b0;
          result     <= '0;
          fast_valid <= 1'b0;
          slow_valid <= 1'b0;
          timer      <= '0;
          done       <= 1'b0;
          fail       <= 1'b0;
        end

        // let the oscillator settle in the new band
        SETTLING: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE - 1)) begin
            state        <= COUNTING;
            timer        <= '0;
            start_count  <= fdiv_count;
            window_clean <= fdiv_alive;
          end
        end

        // A window spoilt by a missing fdiv runs on to the time-out.
        COUNTING: begin
          timer <= timer + 1'b1;
          if (!fdiv_alive) window_clean <= 1'b0;
          if (timer == 10'(TIMEOUT - 1)) begin
            state <= FAILED;
          end else if (timer == 10'(WINDOW - 1) && window_clean && fdiv_alive) begin
            state    <= DECIDING;
            measured <= fdiv_count - start_count;
          end
        end

        DECIDING: begin
          if (measured_fast) begin
            fast_valid <= 1'b1;
            fast_band  <= band;
            fast_count <= measured;
          end else begin
            slow_valid <= 1'b1;
            slow_band  <= band;
            slow_count <= measured;
          end
          timer <= '0;
          state <= SETTLING;
          if (finishing) begin
            state <= FINISHED;
          end else if (bit_index != 2'd0) begin
            result    <= measured_fast ? band : result;
            band      <= (measured_fast ? band : result) | (3'd1 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
          end else if (measured_fast || fast_valid) begin
            state     <= FINISHED;
          end else begin
            // band 1 counted slow and band 0 is still unmeasured
            band      <= 3'd0;
            finishing <= 1'b1;
          end
        end

        FINISHED: begin
          if (chosen_error > WIDTH'(REACH)) begin
            state <= FAILED;
          end else begin
            band  <= chosen_band;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        FAILED: begin
          fail  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
