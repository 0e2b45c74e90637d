// Sequence study: posvid_model over all 256 codes for many trials of random, graded and symmetrical unit error

`timescale 1ns / 1ps

module posvid_study_tb;

  localparam int CELLS = 65;
  localparam int LSB0 = 63;
  localparam real UNIT = 1.0e-6;
  localparam real LOAD = 2.35e3;
  localparam real PI = 3.14159265358979323846;

  // RMS over the matrix of row (or column) and of row^2 + column^2 - 10.5, in cell pitches
  localparam real GRADED_RMS = 2.29128784747792;
  localparam real SYMMETRICAL_RMS = 6.48074069840786;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [7:0] code = '0;
  logic       ready;
  real        iout, ioutb;

  real cell_current [CELLS];
  real cell_voltage [CELLS];
  real leak_voltage [10];
  real leak_current [10];
  int  position [CELLS];
  real graded_row = 0.0, graded_column = 0.0, symmetrical = 0.0;

  posvid_model dut (
    .clk              (clk),
    .pd               (pd),
    .code             (code),
    .ready            (ready),
    .iout             (iout),
    .ioutb            (ioutb),
    .cell_current     (cell_current),
    .cell_voltage     (cell_voltage),
    .unit_conductance (0.0),
    .load_iout        (LOAD),
    .load_ioutb       (LOAD),
    .leak_voltage     (leak_voltage),
    .leak_current     (leak_current),
    .position         (position),
    .graded_row       (graded_row),
    .graded_column    (graded_column),
    .symmetrical      (symmetrical)
  );

  // Random numbers
  // splitmix64, seeded afresh for every trial from the seed and the trial's
  // number, so a trial draws the same errors whatever the wiring and the
  // error sizes, and the sequences are compared on the same arrays.
  longint unsigned state;

  function automatic longint unsigned next_word();
    longint unsigned z;
    state += 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // in (0, 1]
  function automatic real uniform();
    return (real'(next_word() >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  task automatic tick();
    clk = 1'b1;
    #1;
    clk = 1'b0;
    #1;
  endtask

  initial begin
    string file;
    int fd, found, entry, trials;
    int unsigned seed;
    real random_error, graded_error, symmetrical_error, units_sum, angle, graded, sign;
    real level [256];

    // arguments
    if (!$value$plusargs("wiring=%s", file))
      $fatal(1, "posvid_study: no +wiring=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "posvid_study: can't open %s", file);
    for (int p = 0; p < CELLS; p++) begin
      found = $fscanf(fd, "%d", entry);
      if (found != 1 || entry < 0 || entry >= CELLS)
        $fatal(1, "posvid_study: %s entry %0d is missing or out of range", file, p);
      position[p] = entry;
    end
    $fclose(fd);
    if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("trials=%d", trials)
        || !$value$plusargs("random=%g", random_error) || !$value$plusargs("graded=%g", graded_error)
        || !$value$plusargs("symmetrical=%g", symmetrical_error))
      $fatal(1, "posvid_study: +seed, +trials, +random, +graded and +symmetrical are all needed");

    for (int q = 0; q < CELLS; q++)
      cell_voltage[q] = 0.0;
    for (int k = 0; k < 10; k++) begin
      leak_voltage[k] = 0.0;
      leak_current[k] = 0.0;
    end

    // wake, PD falling in mid-cycle
    repeat (3) tick();
    clk = 1'b1;
    #1;
    clk = 1'b0;
    pd = 1'b0;
    #1;
    repeat (12) tick();
    if (ready !== 1'b1)
      $fatal(1, "posvid_study: READY not high on the 12th edge");

    for (int trial = 0; trial < trials; trial++) begin
      state = {seed, 32'(trial)};

      // Random error is drawn for each unit, so a cell's is the sum of its units'.
      for (int q = 0; q < CELLS; q++) begin
        units_sum = 0.0;
        for (int unit = 0; unit < (q < LSB0 ? 4 : q - LSB0 + 1); unit++)
          units_sum += 1.0 + random_error * normal();
        cell_current[q] = UNIT * units_sum;
      end
      angle = 2.0 * PI * uniform();
      graded = graded_error / GRADED_RMS;
      graded_row = graded * $sin(angle);
      graded_column = graded * $cos(angle);
      sign = uniform() <= 0.5 ? -1.0 : 1.0;
      symmetrical = sign * symmetrical_error / SYMMETRICAL_RMS;

      // Code n is latched on one edge and reaches the cells on the next.
      for (int value = 0; value <= 256; value++) begin
        code = value[7:0];
        tick();
        if (value > 0)
          level[value - 1] = iout;
      end

      $write("trial %0d ", trial);
      for (int value = 0; value < 256; value++)
        $write("%h", $realtobits(level[value]));
      $write("\n");
    end
    $display("posvid_study end");
    $finish;
  end

endmodule
