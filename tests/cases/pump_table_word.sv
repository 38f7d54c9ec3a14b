package sample_pkg;
  localparam logic [63:0] PUMP_RESET = 64'h0123_4567_89AB_CDEF;
endpackage
