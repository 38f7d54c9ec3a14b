// Logic-clock end of the configuration and status handshake, and the divided clock for the meter.
module dll_handshake
  import dll_control_pkg::*;
(
  input  logic        clk_logic,
  input  logic        reset_n,
  input  logic        sequencer_reset_n,    // also asserted while the reference is lost

  input  logic        request,              // from clk_bus, unsynchronised
  output logic        acknowledge,
  output logic        divided_clock,

  // configuration hold from the bus clock
  input  logic        hold_enable,
  input  logic        hold_manual,
  input  logic [3:0]  hold_manual_code,
  input  logic        hold_restart_toggle,
  input  logic [63:0] hold_pump_table,
  input  logic [7:0]  hold_lock_count,
  input  logic        hold_range_enabled,
  input  logic        hold_range_valid,
  input  logic        hold_range_bad,

  // configuration in the logic clock domain
  output logic        enable,
  output logic        manual,
  output logic [3:0]  manual_code,
  output logic        restart,
  output logic [63:0] pump_table,
  output logic [7:0]  lock_count,
  output logic        range_enabled,
  output logic        range_valid,
  output logic        range_bad,

  // status from the sequencer
  input  logic        locked,
  input  logic        acquired,
  input  logic        loss,
  input  logic        failed,
  input  logic [2:0]  state,
  input  logic [3:0]  code,
  input  logic [4:0]  q,

  // status snapshot to the bus clock
  output logic        snapshot_locked,
  output logic        snapshot_acquired,
  output logic        snapshot_loss,
  output logic        snapshot_failed,
  output logic [2:0]  snapshot_state,
  output logic [3:0]  snapshot_code,
  output logic [4:0]  snapshot_q
);

  // REQUEST AND REPLY
  logic request_sync;
  logic restart_toggle;
  logic loss_pending;

  dll_sync request_synchroniser (
    .clk      (clk_logic),
    .reset_n  (reset_n),
    .async_in (request),
    .sync_out (request_sync)
  );

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      acknowledge       <= 1'b0;
      enable            <= 1'b1;
      manual            <= 1'b0;
      manual_code       <= 4'd0;
      restart_toggle    <= 1'b0;
      restart           <= 1'b0;
      pump_table        <= PUMP_RESET;
      lock_count        <= LOCK_COUNT_RESET;
      range_enabled     <= 1'b0;
      loss_pending      <= 1'b0;
      snapshot_locked   <= 1'b0;
      snapshot_acquired <= 1'b0;
      snapshot_loss     <= 1'b0;
      snapshot_failed   <= 1'b0;
      snapshot_state    <= STATE_PRESET;
      snapshot_code     <= 4'd0;
      snapshot_q        <= 5'd0;
    end else if (request_sync != acknowledge) begin
      acknowledge       <= request_sync;
      enable            <= hold_enable;
      manual            <= hold_manual;
      manual_code       <= hold_manual_code;
      restart_toggle    <= hold_restart_toggle;
      restart           <= hold_restart_toggle != restart_toggle;
      pump_table        <= hold_pump_table;
      lock_count        <= hold_lock_count;
      range_enabled     <= hold_range_enabled;
      loss_pending      <= 1'b0;
      snapshot_locked   <= locked;
      snapshot_acquired <= acquired;
      snapshot_loss     <= loss_pending || loss;
      snapshot_failed   <= failed;
      snapshot_state    <= state;
      snapshot_code     <= code;
      snapshot_q        <= q;
    end else begin
      restart           <= 1'b0;
      loss_pending      <= loss_pending || loss;
    end
  end

  // RANGE RESULT
  // The first request answered after a reference loss still carries the result
  // measured before it. These copies sit on the sequencer's hold, which lasts
  // until after that answer, so the sequencer only ever sees a fresh count.
  always_ff @(posedge clk_logic or negedge sequencer_reset_n) begin
    if (!sequencer_reset_n) begin
      range_valid <= 1'b0;
      range_bad   <= 1'b0;
    end else if (request_sync != acknowledge) begin
      range_valid <= hold_range_valid;
      range_bad   <= hold_range_bad;
    end
  end

  // DIVIDED CLOCK
  logic [3:0] divider;

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) divider <= 4'd0;
    else          divider <= divider + 4'd1;
  end

  assign divided_clock = divider[3];

endmodule
