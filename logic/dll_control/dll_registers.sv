// Host registers, reference watchdog and reference frequency meter on the bus clock.
module dll_registers
  import dll_control_pkg::*;
(
  input  logic        clk_bus,
  input  logic        reset_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  // handshake with the logic clock
  output logic        request,
  input  logic        acknowledge,          // from clk_logic, unsynchronised
  input  logic        divided_clock,        // clk_logic / 16, unsynchronised
  output logic        reference_lost,

  // configuration hold, stable while a request is pending
  output logic        hold_enable,
  output logic        hold_manual,
  output logic [3:0]  hold_manual_code,
  output logic        hold_restart_toggle,
  output logic [63:0] hold_pump_table,
  output logic [7:0]  hold_lock_count,
  output logic        hold_range_enabled,
  output logic        hold_range_valid,
  output logic        hold_range_bad,

  // status snapshot from the logic clock, stable once the reply has arrived
  input  logic        snapshot_locked,
  input  logic        snapshot_acquired,
  input  logic        snapshot_loss,
  input  logic        snapshot_failed,
  input  logic [2:0]  snapshot_state,
  input  logic [3:0]  snapshot_code,
  input  logic [4:0]  snapshot_q
);

  // REGISTERS
  logic        enable;
  logic        manual;
  logic        restart_pending;
  logic [3:0]  manual_code;
  logic [63:0] pump_table;
  logic [7:0]  lock_count;
  logic [7:0]  watchdog_count;
  logic [7:0]  range_low;
  logic [7:0]  range_high;
  logic        loss_sticky;

  logic [2:0]  pump_pair;

  assign pump_pair = 3'(addr - 4'd4);

  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) begin
      enable         <= 1'b1;
      manual         <= 1'b0;
      manual_code    <= 4'd0;
      pump_table     <= PUMP_RESET;
      lock_count     <= LOCK_COUNT_RESET;
      watchdog_count <= WATCHDOG_COUNT_RESET;
      range_low      <= 8'd0;
      range_high     <= 8'd0;
    end else if (write) begin
      case (addr)
        4'd0: begin
          enable <= wdata[0];
          manual <= wdata[1];
        end
        4'd1: manual_code <= wdata[3:0];
        4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
          pump_table[pump_pair*8 +: 8] <= wdata[7:0];
        4'd12: lock_count <= wdata[7:0];
        4'd13: watchdog_count <= wdata[7:0];
        4'd14: {range_high, range_low} <= wdata;
        default: ;
      endcase
    end
  end

  // RESTART REQUEST
  // A restart write stays pending until a reply loads it into the hold as a
  // toggle, so two writes within one round trip give one restart and never cancel.
  logic restart_write;
  logic reply;

  assign restart_write = write && addr == 4'd0 && wdata[2];

  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) restart_pending <= 1'b0;
    else          restart_pending <= restart_write || (restart_pending && !reply);
  end

  // HANDSHAKE AND WATCHDOG
  // A request is outstanding while it differs from the returned acknowledge.
  // The configuration hold is loaded and the status copied only while none is,
  // so neither side of the crossing ever samples a changing value.
  logic       acknowledge_sync;
  logic [7:0] wait_count;
  logic       status_locked;
  logic       status_acquired;
  logic       status_failed;
  logic [2:0] status_state;
  logic [3:0] status_code;
  logic [4:0] status_q;
  logic       range_valid;
  logic       range_bad;

  dll_sync acknowledge_synchroniser (
    .clk      (clk_bus),
    .reset_n  (reset_n),
    .async_in (acknowledge),
    .sync_out (acknowledge_sync)
  );

  assign reply = acknowledge_sync == request;

  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) begin
      request             <= 1'b0;
      wait_count          <= 8'd0;
      reference_lost      <= 1'b0;
      hold_enable         <= 1'b1;
      hold_manual         <= 1'b0;
      hold_manual_code    <= 4'd0;
      hold_restart_toggle <= 1'b0;
      hold_pump_table     <= PUMP_RESET;
      hold_lock_count     <= LOCK_COUNT_RESET;
      hold_range_enabled  <= 1'b0;
      hold_range_valid    <= 1'b0;
      hold_range_bad      <= 1'b0;
      status_locked       <= 1'b0;
      status_acquired     <= 1'b0;
      status_failed       <= 1'b0;
      status_state        <= STATE_PRESET;
      status_code         <= 4'd0;
      status_q            <= 5'd0;
    end else if (reply) begin
      request             <= ~request;
      wait_count          <= 8'd0;
      reference_lost      <= 1'b0;
      hold_enable         <= enable;
      hold_manual         <= manual;
      hold_manual_code    <= manual_code;
      hold_restart_toggle <= hold_restart_toggle ^ restart_pending;
      hold_pump_table     <= pump_table;
      hold_lock_count     <= lock_count;
      hold_range_enabled  <= range_low != 8'd0 || range_high != 8'd0;
      hold_range_valid    <= range_valid;
      hold_range_bad      <= range_bad;
      status_locked       <= snapshot_locked;
      status_acquired     <= snapshot_acquired;
      status_failed       <= snapshot_failed;
      status_state        <= snapshot_state;
      status_code         <= snapshot_code;
      status_q            <= snapshot_q;
    end else begin
      if (wait_count != 8'hff) wait_count <= wait_count + 8'd1;
      if (watchdog_count != 8'd0 && wait_count >= watchdog_count) reference_lost <= 1'b1;
    end
  end

  // LOSS OF LOCK
  // A reference lost before any lock, as at power-up with the reference starting
  // after the bus, is no loss of lock.
  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) begin
      loss_sticky <= 1'b0;
    end else if ((reply && snapshot_loss) || (reference_lost && status_acquired)) begin
      loss_sticky <= 1'b1;
    end else if (write && addr == 4'd2 && wdata[1]) begin
      loss_sticky <= 1'b0;
    end
  end

  // REFERENCE FREQUENCY METER
  // Rising edges of clk_logic / 16 are counted over 256 bus cycles. Every level
  // of the divided clock lasts 8 logic cycles, so each is seen as long as the
  // bus period is shorter than that. A reference loss clears the meter, so the
  // count after it is taken wholly with the reference back.
  logic       divided_sync;
  logic       divided_last;
  logic [7:0] window_count;
  logic [7:0] edge_count;
  logic [7:0] measured_count;
  logic       divided_rise;

  dll_sync divided_synchroniser (
    .clk      (clk_bus),
    .reset_n  (reset_n),
    .async_in (divided_clock),
    .sync_out (divided_sync)
  );

  assign divided_rise = divided_sync && !divided_last;

  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) begin
      divided_last   <= 1'b0;
      window_count   <= 8'd0;
      edge_count     <= 8'd0;
      measured_count <= 8'd0;
      range_valid    <= 1'b0;
    end else if (reference_lost) begin
      divided_last   <= divided_sync;
      window_count   <= 8'd0;
      edge_count     <= 8'd0;
      range_valid    <= 1'b0;
    end else begin
      divided_last <= divided_sync;
      window_count <= window_count + 8'd1;
      if (window_count == 8'hff) begin
        measured_count <= (divided_rise && edge_count != 8'hff) ? edge_count + 8'd1 : edge_count;
        edge_count     <= 8'd0;
        range_valid    <= 1'b1;
      end else if (divided_rise && edge_count != 8'hff) begin
        edge_count <= edge_count + 8'd1;
      end
    end
  end

  assign range_bad = range_valid
                  && ((range_low != 8'd0 && measured_count < range_low)
                   || (range_high != 8'd0 && measured_count > range_high));

  // READ BACK
  logic [15:0] read_value;

  always_comb begin
    case (addr)
      4'd0:  read_value = {14'd0, manual, enable};
      4'd1:  read_value = {12'd0, manual_code};
      4'd2:  read_value = {9'd0, reference_lost ? STATE_PRESET : status_state, reference_lost,
                           status_failed, loss_sticky, status_locked && !reference_lost};
      4'd3:  read_value = {7'd0, status_q, status_code};
      4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
             read_value = {8'd0, pump_table[pump_pair*8 +: 8]};
      4'd12: read_value = {8'd0, lock_count};
      4'd13: read_value = {8'd0, watchdog_count};
      4'd14: read_value = {range_high, range_low};
      default: read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk_bus or negedge reset_n) begin
    if (!reset_n) rdata <= 16'd0;
    else          rdata <= read_value;
  end

endmodule
