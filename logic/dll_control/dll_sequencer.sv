// Start-up sequence, code search, drift tracking and lock detection on the logic clock.
module dll_sequencer
  import dll_control_pkg::*;
(
  input  logic        clk_logic,
  input  logic        reset_n,              // also asserted while the reference is lost

  input  logic        lo,                   // synchronised
  input  logic        hi,                   // synchronised
  input  logic [4:0]  q,                    // synchronised, {q5,q4,q3,q2,q1}

  input  logic        enable,
  input  logic        manual,
  input  logic [3:0]  manual_code,
  input  logic        restart,
  input  logic [7:0]  lock_count,
  input  logic        range_enabled,
  input  logic        range_valid,
  input  logic        range_bad,

  output logic [3:0]  code,
  output logic        preset,
  output logic        pfd_en,
  output logic        locked,
  output logic        failed,
  output logic        loss,                 // one cycle a loss of lock
  output logic [2:0]  state
);

  localparam logic [2:0] SETTLE_CYCLES = 3'd4;
  localparam logic [4:0] HOLD_CYCLES   = 5'd16;
  localparam logic [6:0] LOCK_TIMEOUT  = 7'd125;
  localparam logic [2:0] WRONG_LIMIT   = 3'd4;
  localparam logic [3:0] RAIL_LIMIT    = 4'd8;

  // STATE
  logic [1:0] preset_count;
  logic [2:0] settle_count;
  logic [4:0] since_step;
  logic [7:0] lock_run;
  logic [6:0] lock_timer;
  logic       retry_used;
  logic [2:0] wrong_run;
  logic [3:0] rail_run;

  logic [2:0] state_next;
  logic [3:0] code_next;
  logic [1:0] preset_count_next;
  logic [2:0] settle_count_next;
  logic [4:0] since_step_next;
  logic [7:0] lock_run_next;
  logic [6:0] lock_timer_next;
  logic       retry_used_next;
  logic [2:0] wrong_run_next;
  logic [3:0] rail_run_next;
  logic       loss_next;

  logic step_up;
  logic step_down;
  logic fail;
  logic repeat_start;                       // restart that keeps the lock timer
  logic new_start;                          // restart with a new lock timer

  // PATTERN DECODE
  logic pattern_good;                       // 00x1
  logic pattern_double;                     // 01x1, two periods
  logic in_window;
  logic held_out;
  logic wants_up;
  logic no_step;

  assign pattern_good   = !q[0] && !q[1] && q[3];
  assign pattern_double = !q[0] && q[1] && q[3];
  assign in_window      = !lo && !hi;
  assign held_out       = since_step >= HOLD_CYCLES;

  // A long line below the window is climbing, so it only steps once the hold runs out.
  assign wants_up = lo && (q[4] || q == 5'd0 || held_out);
  assign no_step  = manual || (lo && code == 4'd15) || (hi && code == 4'd0);

  // NEXT STATE
  always_comb begin
    state_next        = state;
    code_next         = code;
    preset_count_next = preset_count;
    settle_count_next = settle_count == 3'd0 ? 3'd0 : settle_count - 3'd1;
    since_step_next   = held_out ? since_step : since_step + 5'd1;
    lock_run_next     = lock_run;
    lock_timer_next   = lock_timer;
    retry_used_next   = retry_used;
    wrong_run_next    = 3'd0;
    rail_run_next     = 4'd0;
    loss_next         = 1'b0;
    step_up           = 1'b0;
    step_down         = 1'b0;
    fail              = 1'b0;
    repeat_start      = 1'b0;
    new_start         = 1'b0;

    case (state)
      STATE_PRESET: begin
        if (preset_count != 2'd3) begin
          preset_count_next = preset_count + 2'd1;
        end else if (!range_enabled || range_valid) begin
          state_next = STATE_RELEASE;
        end
      end

      STATE_RELEASE: begin
        state_next        = STATE_SEARCH;
        settle_count_next = SETTLE_CYCLES;
        since_step_next   = 5'd0;
        lock_run_next     = 8'd0;
      end

      STATE_SEARCH, STATE_LOCKING: begin
        lock_timer_next = lock_timer + 7'd1;
        if (range_bad) begin
          fail = 1'b1;
        end else if (lock_timer == LOCK_TIMEOUT - 7'd1) begin
          if (retry_used) begin
            fail = 1'b1;
          end else begin
            retry_used_next = 1'b1;
            new_start       = 1'b1;
          end
        end else if (settle_count != 3'd0) begin
          state_next = STATE_SEARCH;
        end else if (pattern_double && in_window) begin
          // The lock timer runs on, so a loop that keeps heading for two
          // periods still ends in calibration failed.
          repeat_start = 1'b1;
        end else if (lo) begin
          state_next    = STATE_SEARCH;
          lock_run_next = 8'd0;
          if (!manual && wants_up) begin
            if (code == 4'd15) fail = 1'b1;
            else               step_up = 1'b1;
          end
        end else if (hi) begin
          state_next    = STATE_SEARCH;
          lock_run_next = 8'd0;
          if (!manual) begin
            if (code != 4'd0) step_down = 1'b1;
            else if (held_out) fail = 1'b1;
          end
        end else if (pattern_good) begin
          if ({1'b0, lock_run} + 9'd1 >= {1'b0, lock_count}) begin
            state_next = STATE_LOCKED;
          end else begin
            state_next    = STATE_LOCKING;
            lock_run_next = lock_run + 8'd1;
          end
        end else begin
          state_next    = STATE_SEARCH;
          lock_run_next = 8'd0;
        end
      end

      STATE_LOCKED: begin
        wrong_run_next = pattern_good ? 3'd0 : wrong_run + 3'd1;
        rail_run_next  = (!in_window && no_step) ? rail_run + 4'd1 : 4'd0;
        if (range_bad) begin
          fail      = 1'b1;
          loss_next = 1'b1;
        end else if ((pattern_double && in_window)
                  || wrong_run_next == WRONG_LIMIT
                  || rail_run_next == RAIL_LIMIT) begin
          loss_next = 1'b1;
          new_start = 1'b1;
        end else if (settle_count == 3'd0 && !manual) begin
          if (wants_up && code != 4'd15)   step_up = 1'b1;
          else if (hi && code != 4'd0)     step_down = 1'b1;
        end
      end

      STATE_FAILED: ;

      default: new_start = 1'b1;
    endcase

    // CODE STEPS
    if (step_up)   code_next = code + 4'd1;
    if (step_down) code_next = code - 4'd1;
    if (manual)    code_next = manual_code;

    if (code_next != code) begin
      settle_count_next = SETTLE_CYCLES;
      since_step_next   = 5'd0;
      lock_run_next     = 8'd0;
    end

    // END OF SEQUENCE
    if (fail) state_next = STATE_FAILED;

    // Enable low holds the sequence in preset and counts as a restart.
    if (!enable || restart) begin
      new_start       = 1'b1;
      retry_used_next = 1'b0;
    end

    if (new_start) lock_timer_next = 7'd0;

    if (new_start || repeat_start) begin
      state_next        = STATE_PRESET;
      code_next         = manual ? manual_code : 4'd0;
      preset_count_next = 2'd0;
      lock_run_next     = 8'd0;
    end
  end

  // REGISTERS
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state        <= STATE_PRESET;
      code         <= 4'd0;
      preset_count <= 2'd0;
      settle_count <= 3'd0;
      since_step   <= 5'd0;
      lock_run     <= 8'd0;
      lock_timer   <= 7'd0;
      retry_used   <= 1'b0;
      wrong_run    <= 3'd0;
      rail_run     <= 4'd0;
      loss         <= 1'b0;
      preset       <= 1'b1;
      pfd_en       <= 1'b0;
      locked       <= 1'b0;
      failed       <= 1'b0;
    end else begin
      state        <= state_next;
      code         <= code_next;
      preset_count <= preset_count_next;
      settle_count <= settle_count_next;
      since_step   <= since_step_next;
      lock_run     <= lock_run_next;
      lock_timer   <= lock_timer_next;
      retry_used   <= retry_used_next;
      wrong_run    <= wrong_run_next;
      rail_run     <= rail_run_next;
      loss         <= loss_next;
      preset       <= state_next == STATE_PRESET;
      pfd_en       <= state_next == STATE_SEARCH || state_next == STATE_LOCKING
                   || state_next == STATE_LOCKED || (state_next == STATE_FAILED && pfd_en);
      locked       <= state_next == STATE_LOCKED;
      failed       <= state_next == STATE_FAILED;
    end
  end

endmodule
