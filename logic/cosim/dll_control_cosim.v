// One input and one output vector around dll_control for d_cosim.
`timescale 1ps/1ps

module dll_control_cosim (
  input  [30:0] in,
  output [26:0] out
);

  dll_control control (
    .clk_logic (in[0]),
    .clk_bus   (in[1]),
    .rst_n     (in[2]),
    .lo        (in[3]),
    .hi        (in[4]),
    .q         (in[9:5]),
    .addr      (in[13:10]),
    .wdata     (in[29:14]),
    .write     (in[30]),
    .rdata     (out[26:11]),
    .code      (out[3:0]),
    .icp       (out[7:4]),
    .preset    (out[8]),
    .pfd_en    (out[9]),
    .locked    (out[10])
  );

endmodule
