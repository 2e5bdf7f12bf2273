// Start-up sequencer

module sequencer #(
  parameter int BIAS_CYCLES = 125,
  parameter int SPREAD_DELAY_CYCLES = 500
) (
  input  logic       clk,
  input  logic       reset,

  // reset state from the straps
  input  logic       preset_start,
  input  logic [2:0] reset_band,

  // settings
  input  logic       enable,
  input  logic       band_override,
  input  logic       recal_on_loss,
  input  logic       preset,
  input  logic [2:0] override_band,

  // band search
  output logic       search_start,
  output logic       search_abort,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_band,

  // lock and watchdogs
  output logic       lock_enable,
  input  logic       lock,
  input  logic       lock_lost,
  input  logic       fdiv_lost,
  input  logic       ref_lost,

  output logic [2:0] band,
  output logic       clk_en,
  output logic       cal,
  output logic       calibrating,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       spread_allowed,
  output logic       lost_lock_toggle
);

  typedef enum logic [2:0] {OFF, SETTLING, SEARCHING, ACQUIRING, LOCKED, HOLDING, FAILED} state_t;

  state_t     state, state_next;
  logic [6:0] timer;
  logic [8:0] lock_timer;
  logic       recalibrate;
  logic       start_next, done_next, fail_next;
  logic [2:0] band_next;

  assign search_abort = state != SEARCHING;
  assign lock_enable  = state == ACQUIRING || state == LOCKED;
  assign recalibrate  = recal_on_loss && !band_override && !preset;

  // next state
  always_comb begin
    state_next = state;
    band_next  = band;
    start_next = 1'b0;
    done_next  = cal_done;
    fail_next  = cal_fail;
    if (!enable) begin
      state_next = OFF;
      done_next  = 1'b0;
      fail_next  = 1'b0;
    end else begin
      case (state)
        OFF: begin
          if (preset) begin
            state_next = ACQUIRING;
            band_next  = override_band;
          end else begin
            state_next = SETTLING;
          end
        end

        // bias settle
        SETTLING: if (timer == 7'(BIAS_CYCLES - 1)) begin
          if (band_override) begin
            state_next = ACQUIRING;
            band_next  = override_band;
          end else begin
            state_next = SEARCHING;
            start_next = 1'b1;
          end
        end

        // A reference lost during a window spoils the count.
        SEARCHING: begin
          band_next = search_band;
          if (ref_lost || search_fail) begin
            state_next = FAILED;
            fail_next  = 1'b1;
          end else if (search_done && !search_start) begin
            state_next = ACQUIRING;
            done_next  = 1'b1;
          end
        end

        ACQUIRING: begin
          if (fdiv_lost || ref_lost) state_next = HOLDING;
          else if (lock) state_next = LOCKED;
        end

        LOCKED: begin
          if (fdiv_lost || ref_lost) begin
            state_next = HOLDING;
          end else if (lock_lost) begin
            if (recalibrate) begin
              state_next = SEARCHING;
              start_next = 1'b1;
              done_next  = 1'b0;
            end else begin
              state_next = ACQUIRING;
            end
          end
        end

        // pump held until both clocks are back
        HOLDING: if (!fdiv_lost && !ref_lost) begin
          if (recalibrate) begin
            state_next = SEARCHING;
            start_next = 1'b1;
            done_next  = 1'b0;
          end else begin
            state_next = ACQUIRING;
          end
        end

        default: ;
      endcase
    end
  end

  // state and registered outputs
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      if (preset_start) state <= ACQUIRING;
      else              state <= OFF;
      timer            <= '0;
      band             <= reset_band;
      clk_en           <= 1'b0;
      cal              <= !preset_start;
      calibrating      <= !preset_start;
      cal_done         <= 1'b0;
      cal_fail         <= 1'b0;
      search_start     <= 1'b0;
      lock_timer       <= '0;
      spread_allowed   <= 1'b0;
      lost_lock_toggle <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= state == SETTLING ? timer + 1'b1 : '0;
      band         <= band_next;
      search_start <= start_next;
      cal_done     <= done_next;
      cal_fail     <= fail_next;
      clk_en       <= state_next == LOCKED;
      cal          <= state_next != ACQUIRING && state_next != LOCKED;
      calibrating  <= state_next == OFF || state_next == SETTLING || state_next == SEARCHING
                      || state_next == FAILED;
      if (enable && state == LOCKED && state_next != LOCKED) lost_lock_toggle <= !lost_lock_toggle;

      // Allow the triangle once lock has held for the whole delay, and clear
      // it on any exit from lock, so acquisition always starts at its top.
      if (state_next != LOCKED) begin
        lock_timer     <= '0;
        spread_allowed <= 1'b0;
      end else if (state == LOCKED) begin
        if (lock_timer == 9'(SPREAD_DELAY_CYCLES - 1)) spread_allowed <= 1'b1;
        else                                           lock_timer <= lock_timer + 1'b1;
      end
    end
  end

endmodule
