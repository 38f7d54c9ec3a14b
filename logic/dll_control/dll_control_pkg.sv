// Constants shared by the two clock domains of dll_control.
package dll_control_pkg;

  // Pump table reset values, 4 bits a band, band 15 first. These are a placeholder
  // falling by one a band, to be replaced by the values of the typical fit.
  localparam logic [63:0] PUMP_RESET = {
    4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8,
    4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15
  };

  localparam logic [7:0] LOCK_COUNT_RESET     = 8'd8;
  localparam logic [7:0] WATCHDOG_COUNT_RESET = 8'd16;

  // Sequencer states as reported in status[6:4]
  localparam logic [2:0] STATE_PRESET  = 3'd0;
  localparam logic [2:0] STATE_SETTLE  = 3'd1;
  localparam logic [2:0] STATE_SEARCH  = 3'd2;
  localparam logic [2:0] STATE_LOCKING = 3'd3;
  localparam logic [2:0] STATE_LOCKED  = 3'd4;
  localparam logic [2:0] STATE_FAILED  = 3'd5;

endpackage
