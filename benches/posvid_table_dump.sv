// Prints the second-latch cell pattern of every code, read by posvid/rtl_table.py
// The variant comes from the compile options of posvid/rtl_table.py: LOGIC names its module,
// and the parameters give its widths.

module posvid_table_dump #(
  parameter int CODE_BITS = 8,
  parameter int BINARY_BITS = 2
);

  localparam int CELLS = 2 ** (CODE_BITS - BINARY_BITS) - 1 + BINARY_BITS;

  logic                 clk = 1'b0;
  logic                 pd = 1'b1;
  logic [CODE_BITS-1:0] code = '0;
  logic                 ready;
  logic [CELLS-1:0]     cells;

  `LOGIC dut (
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .ready (ready),
    .cells (cells)
  );

  always #50 clk = ~clk;

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk) pd = 1'b0;

    repeat (12) @(posedge clk);
    #1;
    if (ready !== 1'b1) $fatal(1, "posvid_table READY not high on the 12th edge");

    // Each code is latched on the first edge and reaches the cells on the second.
    for (int value = 0; value < 2 ** CODE_BITS; value++) begin
      @(negedge clk) code = value[CODE_BITS-1:0];
      repeat (2) @(posedge clk);
      #1;
      if (ready !== 1'b1) $fatal(1, "posvid_table READY fell at code %0d", value);
      $display("posvid_table %0d %b", value, cells);
    end

    $display("posvid_table end");
    $finish;
  end

endmodule
