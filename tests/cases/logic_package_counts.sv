package dll_control_pkg;
  localparam logic [7:0] LOCK_COUNT_RESET     = 8'd12;
  localparam logic [7:0] WATCHDOG_COUNT_RESET = 8'd20;
endpackage
