// Reset test of the logic from an unknown state, for Icarus (posvid/logic_bench.py)
// With +pd_low the run starts with PD low instead, the case that the pin table forbids.
// The variant comes from the compile options of posvid/rtl_table.py: LOGIC names its module,
// and the parameters give its widths.

`timescale 1ns / 1ps

module logic_reset #(
  parameter int CODE_BITS = 8,
  parameter int BINARY_BITS = 2
);

  localparam int CELLS = 2 ** (CODE_BITS - BINARY_BITS) - 1 + BINARY_BITS;

  logic                 clk;
  logic                 pd;
  logic [CODE_BITS-1:0] code;
  logic                 clock_on = 1'b0;
  wire                  ready;
  wire  [CELLS-1:0]     cells;

  `LOGIC dut (
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .ready (ready),
    .cells (cells)
  );

  always #50 if (clock_on) clk = ~clk;

  // Output bits found unknown at any check, {cells, ready}
  logic [CELLS:0] unknown = '0;
  int             checks = 0;

  task automatic check;
    checks++;
    for (int i = 0; i < CELLS; i++) if ($isunknown(cells[i])) unknown[i + 1] = 1'b1;
    if ($isunknown(ready)) unknown[0] = 1'b1;
  endtask

  logic [31:0] state = 32'h7f4a7c15;

  function automatic logic [CODE_BITS-1:0] draw;
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state[CODE_BITS-1:0];
  endfunction

  initial begin
    if (!$test$plusargs("pd_low")) begin
      // supplies ramp with everything unknown, then PD comes up before the clock runs
      clk = 1'bx;
      pd = 1'bx;
      code = 'x;
      #20 pd = 1'b1;
      #5 check();
      clk = 1'b0;
      code = draw();
      #25 clock_on = 1'b1;
      repeat (4) @(posedge clk) #1 check();

      // release in mid-cycle, then a code stream
      #36 pd = 1'b0;
    end else begin
      clk = 1'b0;
      pd = 1'b0;
      code = draw();
      #25 clock_on = 1'b1;
    end

    repeat (40) begin
      @(posedge clk) #1 check();
      @(negedge clk) check();
      code = draw();
    end

    $display("logic_reset checks = %0d", checks);
    $display("logic_reset unknown_bits = %0d", $countones(unknown));
    $display("logic_reset unknown_mask %b", unknown);
    $display("logic_reset end");
    $finish;
  end

endmodule
