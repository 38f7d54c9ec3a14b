package dll_control_pkg;
  localparam logic [7:0] LOCK_COUNT_RESET = 8'd8;
endpackage
