// Self-checking testbench of the logic, for Verilator and Icarus (posvid/logic_bench.py)
// The variant comes from the compile options of posvid/rtl_table.py: LOGIC names its module,
// and the parameters give its widths.

`timescale 1ns / 1ps

module logic_bench #(
  parameter int CODE_BITS = 8,
  parameter int BINARY_BITS = 2
);

  localparam int WAKE_EDGES = 12;
  localparam int RANDOM_CYCLES = 4000;
  localparam int REPORTED_FAILURES = 20;

  localparam int CODES = 2 ** CODE_BITS;
  localparam int POSITIONS = 2 ** (CODE_BITS - BINARY_BITS);
  localparam int COLUMNS = POSITIONS / 8;
  localparam int UNARY = POSITIONS - 1;
  localparam int CELLS = UNARY + BINARY_BITS;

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

  // 10 MHz, rising edges at 50 ns, 150 ns, ...
  always #50 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("logic_bench FAIL at %0t ps: %s", $time, message);
  endtask

  // Fixed-seed xorshift, so that both simulators see the same stimulus
  logic [31:0] state = 32'h2545f491;

  function automatic int unsigned draw(input int unsigned range);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % range;
  endfunction

  // Reference rank table
  // Rows fill in the order 5, 6, 2, 1, 4, 7, 3, 0, COLUMNS ranks a row group. In the left half
  // of the row, ranks COLUMNS j + 1, 5, 9, ... run from the half's middle towards the array
  // centre and ranks COLUMNS j + 2, 6, 10, ... from its middle outwards, which for 8 columns
  // gives 8j + (6, 2, 1, 5). The cell mirrored through the array centre takes the same rank
  // plus two.
  int row_order [8] = '{5, 6, 2, 1, 4, 7, 3, 0};
  int rank [POSITIONS];

  function automatic int half_rank(input int column);
    if (column >= COLUMNS / 4) return 4 * (column - COLUMNS / 4) + 1;
    return 4 * (COLUMNS / 4 - 1 - column) + 2;
  endfunction

  initial begin
    for (int j = 0; j < 8; j++)
      for (int c = 0; c < COLUMNS / 2; c++) begin
        rank[COLUMNS * row_order[j] + c] = COLUMNS * j + half_rank(c);
        rank[COLUMNS * (7 - row_order[j]) + COLUMNS - 1 - c] = COLUMNS * j + half_rank(c) + 2;
      end
  end

  function automatic logic [CELLS-1:0] pattern(input logic [CODE_BITS-1:0] value);
    logic [CELLS-1:0] result;
    for (int p = 0; p < UNARY; p++) result[p] = rank[p] <= int'(value[CODE_BITS-1:BINARY_BITS]);
    for (int bit_index = 0; bit_index < BINARY_BITS; bit_index++) result[UNARY + bit_index] = value[bit_index];
    return result;
  endfunction

  // Reference sequencer
  // Edges are counted from the PD fall; from the WAKE_EDGES-th one on, READY is high and the
  // cells show the code taken on the edge before.
  int                   edges = 0;
  logic [CODE_BITS-1:0] code_before = '0;
  logic                 expected_ready = 1'b0;
  logic [CELLS-1:0]     expected_cells = '0;

  always @(posedge pd) begin
    edges = 0;
    expected_ready = 1'b0;
    expected_cells = '0;
  end

  always @(posedge clk) begin
    if (!pd) begin
      edges++;
      if (edges >= WAKE_EDGES) begin
        expected_ready = 1'b1;
        expected_cells = pattern(code_before);
      end
    end
    code_before = code;
  end

  // Comparison after every edge, in mid-cycle, and just after PD rises
  // Stimulus moves on whole nanoseconds, so the mid-cycle check sits half a nanosecond off them
  // to avoid racing a PD edge that lands on the falling clock edge.
  task automatic compare(input string where);
    checks++;
    if (ready !== expected_ready || cells !== expected_cells)
      fail($sformatf("%s, %0d edges after PD fell: READY %b expected %b, cells %h expected %h",
                     where, edges, ready, expected_ready, cells, expected_cells));
  endtask

  always @(posedge clk) #1 compare("after an edge");
  always @(negedge clk) #0.5 compare("mid-cycle");
  always @(posedge pd) #1 compare("PD rising");

  // Unary cells never turn off while the code rises
  logic             rising = 1'b0;
  logic [UNARY-1:0] unary_before = '0;

  always @(posedge clk) #2 begin
    if (rising && (unary_before & ~cells[UNARY-1:0]) != '0)
      fail($sformatf("unary cells %h turned off as the code rose", unary_before & ~cells[UNARY-1:0]));
    unary_before = cells[UNARY-1:0];
  end

  // Stimulus, always at least 3 ns from a clock edge
  task automatic after_edge(input int delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic release_pd;
    after_edge(3 + draw(94));
    pd = 1'b0;
  endtask

  task automatic assert_pd;
    after_edge(3 + draw(94));
    pd = 1'b1;
  endtask

  // PD pulse with 0 to 3 edges inside it; with 0, it rises and falls within one cycle
  task automatic pd_pulse;
    int edges_inside;
    int rise;
    edges_inside = draw(4);
    rise = 3 + draw(60);
    @(posedge clk);
    #(rise);
    pd = 1'b1;
    if (edges_inside == 0) begin
      #(3 + draw(94 - rise));
    end else begin
      repeat (edges_inside) @(posedge clk);
      #(3 + draw(94));
    end
    pd = 1'b0;
  endtask

  initial begin
    int count;

    // reference table: a permutation with its last rank at the binary position, bottom right
    #1;
    for (int r = 1; r <= POSITIONS; r++) begin
      count = 0;
      for (int p = 0; p < POSITIONS; p++) if (rank[p] == r) count++;
      if (count != 1) fail($sformatf("reference rank %0d held by %0d cells", r, count));
    end
    if (rank[UNARY] != POSITIONS) fail("reference's last rank not at the binary position");

    // wake with full scale held
    repeat (3) @(posedge clk);
    code = '1;
    release_pd();
    repeat (WAKE_EDGES + 4) @(posedge clk);

    // every code, rising and then falling, one a cycle
    @(negedge clk) code = '0;
    repeat (2) @(posedge clk);
    #3 rising = 1'b1;
    for (int value = 1; value < CODES; value++) begin
      @(negedge clk) code = CODE_BITS'(value);
    end
    repeat (2) @(posedge clk);
    #3 rising = 1'b0;
    for (int value = CODES - 1; value >= 0; value--) begin
      @(negedge clk) code = CODE_BITS'(value);
    end

    // PD raised after every count of edges, with the code stream running
    for (int count_at_pd = 0; count_at_pd <= WAKE_EDGES + 2; count_at_pd++) begin
      assert_pd();
      repeat (2) @(posedge clk);
      release_pd();
      repeat (count_at_pd) begin
        @(negedge clk) code = CODE_BITS'(draw(CODES));
      end
    end
    assert_pd();
    release_pd();

    // random codes and PD pulses
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if (draw(40) == 0) pd_pulse();
      else after_edge(3 + draw(94));
      code = CODE_BITS'(draw(CODES));
    end

    repeat (2) @(posedge clk);
    #3;
    $display("logic_bench checks = %0d", checks);
    $display("logic_bench failures = %0d", failures);
    $display("logic_bench end");
    $finish;
  end

endmodule
