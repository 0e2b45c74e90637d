// Real-number model of the Posvid macro. posvid_logic is the digital half, so
// every code reaches the cells through the RTL's own latches and decoder. Each
// output is its load resistance times the current of the cells steered to it,
// where a cell gives its one-hot current less its output conductance times the
// rise of the output above the one-hot level, scaled by an optional graded and
// symmetrical array error, and loses its off switch's leakage to the other
// output. With a time step and an output capacitance, IOUT follows its settled
// value through the output pole.

`timescale 1ns / 1ps

module posvid_model #(
  parameter real POLE_STEP_NS = 0.0
) (
  input  logic        clk,
  input  logic        pd,
  input  logic [7:0]  code,
  output logic        ready,
  output real         iout,
  output real         ioutb,

  // cell q sits at array position q = 8r + c; 63 is LSB0 and 64 LSB1, both at (7,7)
  input  real         cell_current [65],
  input  real         cell_voltage [65],
  input  real         unit_conductance,
  input  real         load_iout,
  input  real         load_ioutb,

  // leakage of one off switch against the level of its cell's output, V ascending
  input  real         leak_voltage [10],
  input  real         leak_current [10],

  // array position that each of the logic's cell outputs drives
  input  int          position [65],

  input  real         output_capacitance = 0.0,
  input  real         graded_row = 0.0,
  input  real         graded_column = 0.0,
  input  real         symmetrical = 0.0
);

  localparam int CELLS = 65;
  localparam int LSB0 = 63;
  localparam int LEAK_POINTS = 10;

  logic [64:0] cells;

  posvid_logic digital (
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .ready (ready),
    .cells (cells)
  );

  function automatic int units(int q);
    return q < LSB0 ? 4 : q - LSB0 + 1;
  endfunction

  // Relative error of the units of cell q, taken at the cell's centre in cell
  // pitches from the matrix centre. The symmetrical term has no mean over the
  // matrix, because the mean of row^2 + column^2 there is 10.5.
  function automatic real array_error(int q);
    real row, column;
    row = (q < LSB0 ? q / 8 : 7) - 3.5;
    column = (q < LSB0 ? q % 8 : 7) - 3.5;
    return graded_row * row + graded_column * column
         + symmetrical * (row * row + column * column - 10.5);
  endfunction

  // Linear between the table's points, held at its end values outside them
  function automatic real leak(real level);
    if (level <= leak_voltage[0])
      return leak_current[0];
    for (int k = 1; k < LEAK_POINTS; k++)
      if (level < leak_voltage[k])
        return leak_current[k - 1] + (leak_current[k] - leak_current[k - 1])
               * (level - leak_voltage[k - 1]) / (leak_voltage[k] - leak_voltage[k - 1]);
    return leak_current[LEAK_POINTS - 1];
  endfunction

  // Settled outputs
  // A cell on output V gives current + conductance * (voltage - V), so each
  // output solves V = R * (source - G * V), with source and G summed over the
  // cells steered to it.
  function automatic real settle(real load, real source, real conductance);
    return load * source / (1.0 + load * conductance);
  endfunction

  real source_iout, source_ioutb;
  real conductance_iout, conductance_ioutb;
  real settled_iout, settled_ioutb;
  real leak_iout, leak_ioutb;
  int  cells_iout;

  always @* begin
    source_iout = 0.0;
    source_ioutb = 0.0;
    conductance_iout = 0.0;
    conductance_ioutb = 0.0;
    cells_iout = 0;
    for (int p = 0; p < CELLS; p++) begin
      int q;
      real current, conductance;
      q = position[p];
      current = cell_current[q] * (1.0 + array_error(q));
      conductance = units(q) * unit_conductance;
      if (cells[p]) begin
        source_iout += current + conductance * cell_voltage[q];
        conductance_iout += conductance;
        cells_iout++;
      end else begin
        source_ioutb += current + conductance * cell_voltage[q];
        conductance_ioutb += conductance;
      end
    end

    // Off-switch leakage
    // Each off switch moves l(V) of its cell's current to the other output,
    // V being the level of its cell's own output. We take V from the outputs
    // settled without the leakage and settle once more, because at a few nA a
    // switch a second pass would move no level by a visible fraction of an LSB.
    leak_iout = cells_iout * leak(settle(load_iout, source_iout, conductance_iout));
    leak_ioutb = (CELLS - cells_iout) * leak(settle(load_ioutb, source_ioutb, conductance_ioutb));
    source_iout += leak_ioutb - leak_iout;
    source_ioutb += leak_iout - leak_ioutb;

    settled_iout = settle(load_iout, source_iout, conductance_iout);
    settled_ioutb = settle(load_ioutb, source_ioutb, conductance_ioutb);
  end

  // Output pole
  // Each step moves IOUT exactly as its R-C pole does towards a target that
  // holds over the step. The steps fall halfway between multiples of the step,
  // so they never meet a clock edge or a sample taken on one. IOUTB has no next
  // stage and always takes its settled value.
  assign ioutb = settled_ioutb;

  if (POLE_STEP_NS > 0.0) begin : pole
    real decay;

    initial begin
      iout = 0.0;
      #(POLE_STEP_NS / 2.0);
      forever begin
        decay = output_capacitance > 0.0
          ? $exp(-POLE_STEP_NS * 1.0e-9 * (1.0 + load_iout * conductance_iout) / (load_iout * output_capacitance))
          : 0.0;
        iout = settled_iout + (iout - settled_iout) * decay;
        #(POLE_STEP_NS);
      end
    end
  end else begin : settled
    assign iout = settled_iout;
  end

endmodule
