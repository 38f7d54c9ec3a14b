// Start-up sequence, code search, drift tracking and lock detection on the logic clock.
module dll_sequencer
  import dll_control_pkg::*;
(
  input  logic        clk_logic,
  input  logic        reset_n,              // also asserted while the reference is lost
  input  logic        keep_reset_n,         // plain reset, for what a reference loss must keep
  input  logic        hold_released,        // copy of reset_n read as data

  input  logic        lo,                   // one flop on the falling edge
  input  logic        hi,                   // one flop on the falling edge
  input  logic [4:0]  q,                    // synchronised, {q5,q4,q3,q2,q1}

  input  logic        enable,
  input  logic        manual,
  input  logic [3:0]  manual_code,
  input  logic        restart,
  input  logic [63:0] pump_table,
  input  logic [7:0]  lock_count,
  input  logic        range_enabled,
  input  logic        range_valid,
  input  logic        range_bad,

  output logic [3:0]  code,
  output logic [3:0]  icp,
  output logic        preset,
  output logic        pfd_en,
  output logic        locked,
  output logic        acquired,             // lock declared since the last start
  output logic        failed,
  output logic        loss,                 // one cycle a loss of lock
  output logic [2:0]  state
);

  // COUNTS
  // Every count decides on its own last edge, counted from the edge that starts it.
  localparam logic [2:0] STEP_WAIT       = 3'd4;    // edges from a step down to the decision
  localparam logic [2:0] RELEASE_WAIT    = 3'd2;    // edges from a release to the decision
  localparam logic [4:0] START_PRESET    = 5'd4;    // least preset at a start
  localparam logic [4:0] LOSS_PRESET     = 5'd1;    // least preset at a start after a reference loss
  localparam logic [4:0] STEP_PRESET     = 5'd2;    // least preset at a step up
  localparam logic [4:0] PRESET_LIMIT    = 5'd16;
  localparam logic [3:0] HIGH_READINGS   = 4'd8;
  localparam logic [2:0] LONG_READINGS   = 3'd4;
  localparam logic [1:0] DOUBLE_READINGS = 2'd2;
  localparam logic [2:0] WRONG_READINGS  = 3'd4;
  localparam logic [3:0] RAIL_READINGS   = 4'd8;
  localparam logic [8:0] LOCK_TIMEOUT    = 9'd125;
  localparam logic [3:0] SEARCH_ICP      = 4'd15;   // pump setting until lock, the largest

  // STATE
  logic [4:0] preset_count;
  logic       start_preset;                 // preset of a start, not of a step
  logic [2:0] settle_left;
  logic       masked;                       // hi ignored after a release
  logic [3:0] high_run;
  logic [2:0] long_run;
  logic [1:0] double_run;
  logic [2:0] wrong_run;
  logic [3:0] rail_run;
  logic [7:0] lock_run;
  logic [8:0] watchdog;
  logic       retry_used;
  logic       manual_mode;
  logic [3:0] failed_code;
  logic       running;                      // plain reset released an edge ago
  logic       loss_start;                   // start after a reference loss

  logic [2:0] state_next;
  logic [3:0] code_next;
  logic [4:0] preset_count_next;
  logic       start_preset_next;
  logic [2:0] settle_left_next;
  logic       masked_next;
  logic [3:0] high_run_next;
  logic [2:0] long_run_next;
  logic [1:0] double_run_next;
  logic [2:0] wrong_run_next;
  logic [3:0] rail_run_next;
  logic [7:0] lock_run_next;
  logic [8:0] watchdog_next;
  logic       retry_used_next;
  logic       acquired_next;
  logic       loss_next;

  // PATTERN DECODE
  logic       line_short;
  logic       line_long;
  logic       pattern_good;
  logic       pattern_double;
  logic       in_window;
  logic       high_masked;
  logic [8:0] lock_target;
  logic [8:0] watchdog_limit;
  logic [4:0] preset_minimum;

  assign line_short     = q[4] || q[4:2] == 3'd0;  // q5, or q3 to q5 low for far too short
  assign line_long      = !q[4] && (q[2] || q[3]);
  assign pattern_good   = !q[0] && !q[1] && q[3]; // 00x1
  assign pattern_double = !q[0] && q[1] && q[3];  // 01x1, two periods
  assign in_window      = !lo && !hi;
  assign high_masked    = masked && hi;

  assign lock_target    = lock_count == 8'd0 ? 9'd1 : {1'b0, lock_count};
  assign watchdog_limit = LOCK_TIMEOUT
                        + (lock_count > LOCK_COUNT_RESET ? {1'b0, lock_count - LOCK_COUNT_RESET} : 9'd0);
  assign preset_minimum = !start_preset ? STEP_PRESET
                        : loss_start    ? LOSS_PRESET
                        :                 START_PRESET;

  // NEXT STATE
  logic host_start;
  logic counting;
  logic decide;
  logic release_now;
  logic declare_lock;
  logic step_up;
  logic step_down;
  logic search_restart;
  logic retry;
  logic fail;
  logic start;

  always_comb begin
    state_next        = state;
    code_next         = code;
    preset_count_next = preset_count == PRESET_LIMIT ? preset_count : preset_count + 5'd1;
    start_preset_next = start_preset;
    settle_left_next  = settle_left > 3'd1 ? settle_left - 3'd1 : 3'd0;
    masked_next       = masked && hi;
    high_run_next     = high_masked ? high_run + 4'd1 : 4'd0;
    long_run_next     = 3'd0;
    double_run_next   = 2'd0;
    wrong_run_next    = 3'd0;
    rail_run_next     = 4'd0;
    lock_run_next     = lock_run;
    watchdog_next     = watchdog;
    retry_used_next   = retry_used;
    acquired_next     = acquired;
    loss_next         = 1'b0;

    host_start     = !enable || restart || manual != manual_mode;
    counting       = 1'b0;
    decide         = 1'b0;
    release_now    = 1'b0;
    declare_lock   = 1'b0;
    step_up        = 1'b0;
    step_down      = 1'b0;
    search_restart = 1'b0;
    retry          = 1'b0;
    fail           = 1'b0;

    case (state)
      STATE_PRESET: begin
        // With the range check on, a start waits here for a measurement, and the
        // lock watchdog does not count meanwhile.
        counting = !range_enabled || range_valid;
        if (range_enabled && range_valid && range_bad) begin
          fail = 1'b1;
        end else if (range_enabled && !range_valid) begin
          state_next = STATE_PRESET;
        end else if (hi && preset_count_next >= preset_minimum) begin
          release_now = 1'b1;
        end else if (!hi && preset_count_next == PRESET_LIMIT) begin
          search_restart = 1'b1;
        end
      end

      STATE_SETTLE, STATE_SEARCH, STATE_LOCKING: begin
        counting = 1'b1;
        if (range_bad) begin
          fail = 1'b1;
        end else if (high_run_next == HIGH_READINGS) begin
          search_restart = 1'b1;
        end else if (settle_left > 3'd1 || high_masked) begin
          state_next = STATE_SETTLE;
        end else begin
          decide = 1'b1;
        end
      end

      STATE_LOCKED: begin
        wrong_run_next  = pattern_good ? 3'd0 : wrong_run + 3'd1;
        rail_run_next   = in_window ? 4'd0 : rail_run + 4'd1;
        long_run_next   = (lo && line_long) ? long_run + 3'd1 : 3'd0;
        double_run_next = (in_window && pattern_double) ? double_run + 2'd1 : 2'd0;
        if (range_bad) begin
          fail = 1'b1;
        end else if (wrong_run_next == WRONG_READINGS || double_run_next == DOUBLE_READINGS
                  || long_run_next == LONG_READINGS || rail_run_next == RAIL_READINGS) begin
          search_restart = 1'b1;
        end else if (manual_mode) begin
          step_up   = manual_code > code;
          step_down = manual_code < code;
        end else if (lo && line_short && code != 4'd15) begin
          step_up = 1'b1;
        end else if (hi && code != 4'd0) begin
          step_down = 1'b1;
        end
      end

      STATE_FAILED: ;

      default: search_restart = 1'b1;
    endcase

    // SEARCH RULES
    if (decide) begin
      state_next      = STATE_SEARCH;
      lock_run_next   = 8'd0;
      long_run_next   = (lo && line_long) ? long_run + 3'd1 : 3'd0;
      double_run_next = (in_window && pattern_double) ? double_run + 2'd1 : 2'd0;
      if (long_run_next == LONG_READINGS || double_run_next == DOUBLE_READINGS) begin
        search_restart = 1'b1;
      end else if (manual_mode && manual_code != code) begin
        step_up   = manual_code > code;
        step_down = manual_code < code;
      end else if (lo) begin
        if (!manual_mode && line_short) begin
          if (code == 4'd15) fail = 1'b1;
          else               step_up = 1'b1;
        end
      end else if (hi) begin
        if (!manual_mode) begin
          if (code == 4'd0) fail = 1'b1;
          else              step_down = 1'b1;
        end
      end else if (pattern_good) begin
        if ({1'b0, lock_run} + 9'd1 >= lock_target) begin
          declare_lock = 1'b1;
        end else begin
          state_next    = STATE_LOCKING;
          lock_run_next = lock_run + 8'd1;
        end
      end
    end

    // LOCK WATCHDOG
    if (counting) begin
      watchdog_next = watchdog + 9'd1;
      if (watchdog_next >= watchdog_limit && !declare_lock && !fail) begin
        if (retry_used) fail = 1'b1;
        else            retry = 1'b1;
      end
    end

    // OUTCOME
    // A restart or failure after a lock, drift steps included, is a loss of lock
    // and starts the lock watchdog afresh.
    start = host_start || (!failed && (retry || search_restart));

    if (start) begin
      state_next        = STATE_PRESET;
      code_next         = 4'd0;
      preset_count_next = 5'd0;
      start_preset_next = 1'b1;
      settle_left_next  = 3'd0;
      masked_next       = 1'b0;
      high_run_next     = 4'd0;
      long_run_next     = 3'd0;
      double_run_next   = 2'd0;
      wrong_run_next    = 3'd0;
      rail_run_next     = 4'd0;
      lock_run_next     = 8'd0;
      acquired_next     = 1'b0;
      loss_next         = acquired && !host_start;
      if (host_start || retry || acquired) watchdog_next = 9'd0;
      if (host_start)                      retry_used_next = 1'b0;
      else if (retry && !acquired)         retry_used_next = 1'b1;
    end else if (failed || fail) begin
      state_next    = STATE_FAILED;
      code_next     = failed ? failed_code : code;
      lock_run_next = 8'd0;
      loss_next     = fail && acquired;
    end else if (step_up) begin
      state_next        = STATE_PRESET;
      code_next         = code + 4'd1;
      preset_count_next = 5'd0;
      start_preset_next = 1'b0;
      masked_next       = 1'b0;
      high_run_next     = 4'd0;
      lock_run_next     = 8'd0;
      if (state == STATE_LOCKED) watchdog_next = 9'd0;
    end else if (step_down) begin
      state_next       = STATE_SETTLE;
      code_next        = code - 4'd1;
      settle_left_next = STEP_WAIT;
      masked_next      = 1'b0;
      high_run_next    = 4'd0;
      lock_run_next    = 8'd0;
      if (state == STATE_LOCKED) watchdog_next = 9'd0;
    end else if (release_now) begin
      state_next       = STATE_SETTLE;
      settle_left_next = RELEASE_WAIT;
      masked_next      = 1'b1;
      high_run_next    = 4'd0;
    end else if (declare_lock) begin
      state_next      = STATE_LOCKED;
      lock_run_next   = 8'd0;
      acquired_next   = 1'b1;
      retry_used_next = 1'b0;
    end
  end

  // REGISTERS
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state        <= STATE_PRESET;
      code         <= 4'd0;
      icp          <= SEARCH_ICP;
      preset_count <= 5'd0;
      start_preset <= 1'b1;
      settle_left  <= 3'd0;
      masked       <= 1'b0;
      high_run     <= 4'd0;
      long_run     <= 3'd0;
      double_run   <= 2'd0;
      wrong_run    <= 3'd0;
      rail_run     <= 4'd0;
      lock_run     <= 8'd0;
      watchdog     <= 9'd0;
      retry_used   <= 1'b0;
      acquired     <= 1'b0;
      loss         <= 1'b0;
      preset       <= 1'b1;
      pfd_en       <= 1'b0;
      locked       <= 1'b0;
    end else begin
      state        <= state_next;
      code         <= code_next;
      // The search runs the pump at its largest setting to shorten each descent from the preset.
      // The table's setting, which sets the locked bandwidth, comes in with locked.
      icp          <= state_next == STATE_LOCKED ? pump_table[{code_next, 2'b00} +: 4] : SEARCH_ICP;
      preset_count <= preset_count_next;
      start_preset <= start_preset_next;
      settle_left  <= settle_left_next;
      masked       <= masked_next;
      high_run     <= high_run_next;
      long_run     <= long_run_next;
      double_run   <= double_run_next;
      wrong_run    <= wrong_run_next;
      rail_run     <= rail_run_next;
      lock_run     <= lock_run_next;
      watchdog     <= watchdog_next;
      retry_used   <= retry_used_next;
      acquired     <= acquired_next;
      loss         <= loss_next;
      preset       <= state_next == STATE_PRESET || (state_next == STATE_FAILED && preset);
      pfd_en       <= state_next == STATE_SETTLE || state_next == STATE_SEARCH
                   || state_next == STATE_LOCKING || state_next == STATE_LOCKED
                   || (state_next == STATE_FAILED && pfd_en);
      locked       <= state_next == STATE_LOCKED;
    end
  end

  // KEPT THROUGH A REFERENCE LOSS
  // Calibration failed and the mode survive the hold that a reference loss puts
  // on the sequencer, which sends it back to the failed state and code on return.
  always_ff @(posedge clk_logic or negedge keep_reset_n) begin
    if (!keep_reset_n) begin
      failed      <= 1'b0;
      failed_code <= 4'd0;
      manual_mode <= 1'b0;
      running     <= 1'b0;
      loss_start  <= 1'b0;
    end else begin
      // START AFTER A REFERENCE LOSS
      // The hold has kept vctl preset through the loss, so this start releases on
      // the first hi. A plain reset can free the hold an edge after this block, so
      // a hold seen on the first edge after the reset does not count.
      running <= 1'b1;
      if (!hold_released)                       loss_start <= running;
      else if (start || state != STATE_PRESET) loss_start <= 1'b0;

      if (host_start) begin
        failed      <= 1'b0;
        manual_mode <= manual;
      end else if (fail && !failed) begin
        failed      <= 1'b1;
        failed_code <= code;
      end
    end
  end

endmodule
