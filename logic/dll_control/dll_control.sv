// Sequencer, code search, lock detection, watchdogs and registers of the delay-locked loop.
module dll_control (
  input  logic        clk_logic,
  input  logic        clk_bus,
  input  logic        rst_n,
  input  logic        lo,
  input  logic        hi,
  input  logic [4:0]  q,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  output logic [3:0]  code,
  output logic [3:0]  icp,
  output logic        preset,
  output logic        pfd_en,
  output logic        locked
);

  // RESETS
  // The sequencer reset is also asserted while the reference is lost. The
  // handshake stays on the plain reset, or no reply could ever clear it.
  logic bus_reset_n;
  logic logic_reset_n;
  logic sequencer_reset_n;
  logic sequencer_released;
  logic reference_lost;

  dll_reset_sync bus_reset (
    .clk           (clk_bus),
    .async_reset_n (rst_n),
    .reset_n       (bus_reset_n)
  );

  dll_reset_sync logic_reset (
    .clk           (clk_logic),
    .async_reset_n (rst_n),
    .reset_n       (logic_reset_n)
  );

  dll_reset_sync sequencer_reset (
    .clk           (clk_logic),
    .async_reset_n (rst_n && !reference_lost),
    .reset_n       (sequencer_reset_n)
  );

  // A copy of the sequencer's hold, read as data so that the sequencer can tell
  // a start after a reference loss. The hold itself is a reset net.
  dll_reset_sync sequencer_hold (
    .clk           (clk_logic),
    .async_reset_n (rst_n && !reference_lost),
    .reset_n       (sequencer_released)
  );

  // INPUT CAPTURE
  // The window comparator decides on the rising edge of clk_logic and holds its
  // result, so one flop on the falling edge takes it, and the path from there into
  // the sequencer has half a cycle. The tap sampler runs on ph0, so each q bit has
  // its own two-flop synchroniser.
  logic       lo_sample;
  logic       hi_sample;
  logic [4:0] q_sync;

  always_ff @(negedge clk_logic or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      lo_sample <= 1'b0;
      hi_sample <= 1'b0;
    end else begin
      lo_sample <= lo;
      hi_sample <= hi;
    end
  end

  dll_sync #(.WIDTH(5)) q_synchroniser (
    .clk      (clk_logic),
    .reset_n  (logic_reset_n),
    .async_in (q),
    .sync_out (q_sync)
  );

  // CROSSING
  logic        request;
  logic        acknowledge;
  logic        divided_clock;

  logic        hold_enable;
  logic        hold_manual;
  logic [3:0]  hold_manual_code;
  logic        hold_restart_toggle;
  logic [63:0] hold_pump_table;
  logic [7:0]  hold_lock_count;
  logic        hold_range_enabled;
  logic        hold_range_valid;
  logic        hold_range_bad;

  logic        snapshot_locked;
  logic        snapshot_acquired;
  logic        snapshot_loss;
  logic        snapshot_failed;
  logic [2:0]  snapshot_state;
  logic [3:0]  snapshot_code;
  logic [4:0]  snapshot_q;

  logic        enable;
  logic        manual;
  logic [3:0]  manual_code;
  logic        restart;
  logic [63:0] pump_table;
  logic [7:0]  lock_count;
  logic        range_enabled;
  logic        range_valid;
  logic        range_bad;

  logic        acquired;
  logic        failed;
  logic        loss;
  logic [2:0]  state;

  dll_registers registers (
    .clk_bus             (clk_bus),
    .reset_n             (bus_reset_n),
    .addr                (addr),
    .wdata               (wdata),
    .write               (write),
    .rdata               (rdata),
    .request             (request),
    .acknowledge         (acknowledge),
    .divided_clock       (divided_clock),
    .reference_lost      (reference_lost),
    .hold_enable         (hold_enable),
    .hold_manual         (hold_manual),
    .hold_manual_code    (hold_manual_code),
    .hold_restart_toggle (hold_restart_toggle),
    .hold_pump_table     (hold_pump_table),
    .hold_lock_count     (hold_lock_count),
    .hold_range_enabled  (hold_range_enabled),
    .hold_range_valid    (hold_range_valid),
    .hold_range_bad      (hold_range_bad),
    .snapshot_locked     (snapshot_locked),
    .snapshot_acquired   (snapshot_acquired),
    .snapshot_loss       (snapshot_loss),
    .snapshot_failed     (snapshot_failed),
    .snapshot_state      (snapshot_state),
    .snapshot_code       (snapshot_code),
    .snapshot_q          (snapshot_q)
  );

  dll_handshake handshake (
    .clk_logic           (clk_logic),
    .reset_n             (logic_reset_n),
    .sequencer_reset_n   (sequencer_reset_n),
    .request             (request),
    .acknowledge         (acknowledge),
    .divided_clock       (divided_clock),
    .hold_enable         (hold_enable),
    .hold_manual         (hold_manual),
    .hold_manual_code    (hold_manual_code),
    .hold_restart_toggle (hold_restart_toggle),
    .hold_pump_table     (hold_pump_table),
    .hold_lock_count     (hold_lock_count),
    .hold_range_enabled  (hold_range_enabled),
    .hold_range_valid    (hold_range_valid),
    .hold_range_bad      (hold_range_bad),
    .enable              (enable),
    .manual              (manual),
    .manual_code         (manual_code),
    .restart             (restart),
    .pump_table          (pump_table),
    .lock_count          (lock_count),
    .range_enabled       (range_enabled),
    .range_valid         (range_valid),
    .range_bad           (range_bad),
    .locked              (locked),
    .acquired            (acquired),
    .loss                (loss),
    .failed              (failed),
    .state               (state),
    .code                (code),
    .q                   (q_sync),
    .snapshot_locked     (snapshot_locked),
    .snapshot_acquired   (snapshot_acquired),
    .snapshot_loss       (snapshot_loss),
    .snapshot_failed     (snapshot_failed),
    .snapshot_state      (snapshot_state),
    .snapshot_code       (snapshot_code),
    .snapshot_q          (snapshot_q)
  );

  // SEQUENCER
  dll_sequencer sequencer (
    .clk_logic     (clk_logic),
    .reset_n       (sequencer_reset_n),
    .keep_reset_n  (logic_reset_n),
    .hold_released (sequencer_released),
    .lo            (lo_sample),
    .hi            (hi_sample),
    .q             (q_sync),
    .enable        (enable),
    .manual        (manual),
    .manual_code   (manual_code),
    .restart       (restart),
    .pump_table    (pump_table),
    .lock_count    (lock_count),
    .range_enabled (range_enabled),
    .range_valid   (range_valid),
    .range_bad     (range_bad),
    .code          (code),
    .icp           (icp),
    .preset        (preset),
    .pfd_en        (pfd_en),
    .locked        (locked),
    .acquired      (acquired),
    .failed        (failed),
    .loss          (loss),
    .state         (state)
  );

endmodule
