// Reset test that counts unknown bits on every output of dll_control after reset.
`timescale 1ps/1ps

module reset_test;

  localparam int LOGIC_HALF = 1250;         // 400 MHz
  localparam int RESET_TIME = 50000;

  logic        clk_logic = 1'b0;
  logic        clk_bus = 1'b0;
  logic        rst_n = 1'b1;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic [4:0]  q = 5'd0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic [3:0]  code;
  logic [3:0]  icp;
  logic        preset;
  logic        pfd_en;
  logic        locked;

  int          bus_half = 5000;
  bit          clocks_on = 1'b0;
  bit          reference_on = 1'b1;
  bit          counting = 1'b0;
  longint      unknown_count = 0;
  logic [15:0] pattern = 16'hace1;
  logic [6:0]  stretch = 7'd0;

  dll_control dut (.*);

  // CLOCKS
  // Clocks start only once reset is asserted, so that no flop leaves an
  // unknown reset through its clocked branch. Stopping clk_logic stands for
  // a lost reference.
  always #(LOGIC_HALF) if (clocks_on && reference_on) clk_logic = ~clk_logic;
  always #(bus_half) if (clocks_on) clk_bus = ~clk_bus;

  // INPUT PATTERN
  // Stretches of pseudo-random inputs alternate with stretches in which the
  // comparator reads hi while presetting and the window after it, with a good
  // pattern, so that lock and its losses are reached too.
  always @(posedge clk_logic) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    stretch <= stretch + 7'd1;
    if (stretch[6]) begin
      lo <= 1'b0;
      hi <= preset;
      q  <= {pattern[4], 1'b1, pattern[3], 2'b00};
    end else begin
      lo <= pattern[0] && pattern[1];
      hi <= !pattern[0] && pattern[2];
      q  <= pattern[7:3];
    end
  end

  always @(posedge clk_bus) addr <= addr + 4'd1;

  // UNKNOWN COUNT
  function automatic int unknown_bits(input logic [30:0] value);
    int count = 0;
    for (int i = 0; i < 31; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  always @(clk_logic or clk_bus) begin
    #1;
    if (counting) unknown_count += unknown_bits({rdata, code, icp, preset, pfd_en, locked});
  end

  // PASSES
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_bus) begin
      addr  = address;
      wdata = data;
      write = 1'b1;
    end
    @(negedge clk_bus) write = 1'b0;
  endtask

  task automatic run_pass(input int half_period, input int bus_cycles);
    bus_half = half_period;
    rst_n    = 1'b0;
    counting = 1'b0;
    #(RESET_TIME);
    @(negedge clk_bus) rst_n = 1'b1;
    counting = 1'b1;
    repeat (4) @(posedge clk_bus);

    // range check on, then restarts every eighth of the pass
    bus_write(4'd14, 16'hff01);
    for (int part = 0; part < 8; part++) begin
      repeat (bus_cycles / 8) @(posedge clk_bus);
      bus_write(4'd0, 16'h0005);

      // reference stopped long enough to be declared lost
      if (part == 5) begin
        @(negedge clk_logic) reference_on = 1'b0;
        repeat (64) @(posedge clk_bus);
        reference_on = 1'b1;
      end
    end
    counting = 1'b0;
  endtask

  initial begin
    #100 rst_n = 1'b0;
    #100 clocks_on = 1'b1;
    run_pass(5000, 4000);                   // 100 MHz bus
    run_pass(400, 12000);                   // 1.25 GHz bus
    $display("unknown_outputs = %0d", unknown_count);
    $finish(0);
  end

endmodule
