package sample_pkg;

  // band 15 first
  localparam logic [63:0] PUMP_RESET = {
    4'd0, 4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7,
    4'h8, 4'b1001, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15  // band 0 last
  };

endpackage
