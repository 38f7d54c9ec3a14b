// Release timing of the start after a reset, a restart and a reference loss.
`timescale 1ps/1ps

module logic_restart;

  localparam int LOGIC_HALF = 1000;         // 4.0 GHz reference
  localparam int BUS_HALF   = 500;          // 1 GHz bus
  localparam int WATCHDOG   = 16;

  logic        clk_logic = 1'b0;
  logic        clk_bus = 1'b0;
  logic        rst_n = 1'b0;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic [4:0]  q = 5'b01000;                // good pattern
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic [3:0]  code;
  logic [3:0]  icp;
  logic        preset;
  logic        pfd_en;
  logic        locked;

  bit          reference_on = 1'b1;
  int          hi_delay = 0;                // sequencer edges before the comparator reads hi
  int          running_edges = 0;

  dll_control dut (.*);

  always #(LOGIC_HALF) if (reference_on) clk_logic = ~clk_logic;
  always #(BUS_HALF) clk_bus = ~clk_bus;

  // COMPARATOR
  // Decides on the rising edge. It reads hi while the preset is on and the window after it.
  always @(posedge clk_logic) begin
    running_edges <= dut.sequencer_reset_n ? running_edges + 1 : 0;
    hi <= preset && running_edges >= hi_delay;
  end

  // RELEASE COUNT
  // Edges from the given event to the one that raises pfd_en.
  task automatic count_release(input string name);
    int edges = 0;
    while (!pfd_en) begin
      @(posedge clk_logic);
      edges++;
      #1;
    end
    $display("%s = %0d", name, edges);
  endtask

  task automatic stop_reference(input int back_before_lost);
    @(negedge clk_logic) reference_on = 1'b0;
    if (back_before_lost > 0) begin
      wait (dut.registers.wait_count == 8'(WATCHDOG - back_before_lost));
    end else begin
      wait (dut.reference_lost);
      repeat (32) @(posedge clk_bus);
    end
    #(BUS_HALF / 2) reference_on = 1'b1;
  endtask

  task automatic wait_lock;
    wait (locked);
    repeat (4) @(posedge clk_logic);
  endtask

  initial begin
    #(4000 * LOGIC_HALF);
    $display("timed out");
    $finish(0);
  end

  // With +late_hold the sequencer's hold and its copy leave reset an edge after
  // the plain reset, as two synchronisers of one reset can.
  initial begin
    if ($test$plusargs("late_hold")) begin
      force dut.sequencer_reset_n = 1'b0;
      force dut.sequencer_released = 1'b0;
      @(posedge dut.logic_reset_n);
      @(posedge clk_logic);
      #(LOGIC_HALF / 10);
      release dut.sequencer_reset_n;
      release dut.sequencer_released;
    end
  end

  initial begin
    #(5 * BUS_HALF) rst_n = 1'b1;
    @(posedge dut.sequencer_reset_n) count_release("reset");
    wait_lock;

    @(negedge clk_bus) begin
      addr  = 4'd0;
      wdata = 16'h0005;
      write = 1'b1;
    end
    @(negedge clk_bus) write = 1'b0;
    @(posedge preset) count_release("restart");
    wait_lock;

    stop_reference(0);
    @(posedge dut.sequencer_reset_n) count_release("loss");
    wait_lock;

    hi_delay = 1;
    stop_reference(0);
    @(posedge dut.sequencer_reset_n) count_release("loss_late_hi");
    wait_lock;
    hi_delay = 0;

    // back a bus cycle before the watchdog runs out, so the loss is declared with clk_logic running
    stop_reference(1);
    @(posedge dut.reference_lost) $display("declared_running = %0d", reference_on);
    @(posedge dut.sequencer_reset_n) count_release("loss_declared_late");
    wait_lock;

    $finish(0);
  end

endmodule
