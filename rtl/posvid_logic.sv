// The digital half of the Posvid DAC. CODE is taken on one rising clock
// edge, its six MSBs are decoded into the two-dimensional switching sequence
// of the unary array, and the cell pattern is loaded into the second latch on
// the next edge. PD resets everything and steers every cell to IOUTB, and the
// wake sequencer keeps it that way until READY rises on the 12th edge after
// PD falls. Posvid10's logic is this module with its own code width and rank
// table.

module posvid_logic #(
  parameter int CODE_BITS   = 8,
  parameter int BINARY_BITS = 2,

  // Switching sequence, one 7-bit rank per cell p = 8r + c, row 0 first.
  // Cell 63 carries rank 64 and is the LSB position, which unary_count never
  // reaches.
  parameter logic [(1 << (CODE_BITS - BINARY_BITS)) * (CODE_BITS - BINARY_BITS + 1) - 1:0] RANK = {
    7'd62, 7'd58, 7'd57, 7'd61, 7'd47, 7'd43, 7'd44, 7'd48,
    7'd30, 7'd26, 7'd25, 7'd29, 7'd15, 7'd11, 7'd12, 7'd16,
    7'd22, 7'd18, 7'd17, 7'd21, 7'd7,  7'd3,  7'd4,  7'd8,
    7'd54, 7'd50, 7'd49, 7'd53, 7'd39, 7'd35, 7'd36, 7'd40,
    7'd38, 7'd34, 7'd33, 7'd37, 7'd55, 7'd51, 7'd52, 7'd56,
    7'd6,  7'd2,  7'd1,  7'd5,  7'd23, 7'd19, 7'd20, 7'd24,
    7'd14, 7'd10, 7'd9,  7'd13, 7'd31, 7'd27, 7'd28, 7'd32,
    7'd46, 7'd42, 7'd41, 7'd45, 7'd63, 7'd59, 7'd60, 7'd64
  }
) (
  input  logic                 clk,
  input  logic                 pd,
  input  logic [CODE_BITS-1:0] code,
  output logic                 ready,
  output logic [(1 << (CODE_BITS - BINARY_BITS)) - 2 + BINARY_BITS:0] cells
);

  localparam int WAKE_EDGES = 12;
  localparam int UNARY      = (1 << (CODE_BITS - BINARY_BITS)) - 1;
  localparam int RANK_BITS  = CODE_BITS - BINARY_BITS + 1;
  localparam int CELLS      = UNARY + BINARY_BITS;

  logic [CODE_BITS-1:0]             code_latched;
  logic [CODE_BITS-BINARY_BITS-1:0] unary_count;
  logic [UNARY-1:0]                 unary_cells;
  logic [CELLS-1:0]                 cell_decoded;
  logic [1:0]                       pd_sync;
  logic [3:0]                       wake_count;
  logic                             release_cells;

  // Input latch
  always_ff @(posedge clk or posedge pd)
    if (pd) code_latched <= '0;
    else    code_latched <= code;

  // Decoder
  assign unary_count = code_latched[CODE_BITS-1:BINARY_BITS];

  always_comb
    for (int p = 0; p < UNARY; p++)
      unary_cells[p] = RANK[(UNARY - p) * RANK_BITS +: RANK_BITS] <= {1'b0, unary_count};

  assign cell_decoded = {code_latched[BINARY_BITS-1:0], unary_cells};

  // Reset release synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) pd_sync <= '0;
    else    pd_sync <= {pd_sync[0], 1'b1};

  // Wake counter
  // It runs from the third edge, after both synchroniser stages, and READY
  // rises on the edge after it reaches WAKE_EDGES - 3.
  assign release_cells = ready || (wake_count == 4'(WAKE_EDGES - 3));

  always_ff @(posedge clk or posedge pd)
    if (pd)                         wake_count <= '0;
    else if (pd_sync[1] && !ready)  wake_count <= wake_count + 4'd1;

  always_ff @(posedge clk or posedge pd)
    if (pd) ready <= 1'b0;
    else    ready <= release_cells;

  // Second latch
  always_ff @(posedge clk or posedge pd)
    if (pd)                 cells <= '0;
    else if (release_cells) cells <= cell_decoded;
    else                    cells <= '0;

endmodule
