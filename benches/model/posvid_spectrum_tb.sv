// Tone record of posvid_model at 10 MS/s, with the output pole, read by posvid/spectrum.py

`timescale 1ns / 1ps

module posvid_spectrum_tb;

  localparam int CELLS = 65;
  localparam int MAX_POINTS = 65536;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [7:0] code = '0;
  logic       ready;
  real        iout, ioutb;

  real cell_current [CELLS];
  real cell_voltage [CELLS];
  real unit_conductance, load_iout, load_ioutb;
  real leak_voltage [10];
  real leak_current [10];
  bit  loaded;
  int  position [CELLS];
  real capacitance;

  logic [7:0] codes [MAX_POINTS];
  int points;

  // index of the code in the input latch and in the cells
  int presented = -1, latched = -1, steered = -1;

  posvid_parameter_file parameters (
    .cell_current     (cell_current),
    .cell_voltage     (cell_voltage),
    .unit_conductance (unit_conductance),
    .load_iout        (load_iout),
    .load_ioutb       (load_ioutb),
    .leak_voltage     (leak_voltage),
    .leak_current     (leak_current),
    .loaded           (loaded)
  );

  posvid_model #(.POLE_STEP_NS(1.0)) dut (
    .clk                (clk),
    .pd                 (pd),
    .code               (code),
    .ready              (ready),
    .iout               (iout),
    .ioutb              (ioutb),
    .cell_current       (cell_current),
    .cell_voltage       (cell_voltage),
    .unit_conductance   (unit_conductance),
    .load_iout          (load_iout),
    .load_ioutb         (load_ioutb),
    .leak_voltage       (leak_voltage),
    .leak_current       (leak_current),
    .position           (position),
    .output_capacitance (capacitance)
  );

  always #50 clk = ~clk;

  always @(posedge clk) begin
    steered <= latched;
    latched <= presented;
  end

  initial begin
    string file;
    for (int p = 0; p < CELLS; p++)
      position[p] = p;
    if (!$value$plusargs("codes=%s", file) || !$value$plusargs("points=%d", points)
        || !$value$plusargs("capacitance=%g", capacitance))
      $fatal(1, "posvid_spectrum: +codes=FILE, +points=N and +capacitance=F are all needed");
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "posvid_spectrum: %0d points is out of range", points);
    for (int n = 0; n < points; n++)
      codes[n] = 'x;
    $readmemh(file, codes, 0, points - 1);
    for (int n = 0; n < points; n++)
      if ($isunknown(codes[n]))
        $fatal(1, "posvid_spectrum: %s lacks code %0d", file, n);
  end

  // The record is played twice, and only the second pass is printed, so the
  // pole starts every sample from the code before it.
  initial begin
    repeat (3) @(posedge clk);
    if (!loaded)
      $fatal(1, "posvid_spectrum: parameters not loaded");
    @(negedge clk) pd = 1'b0;
    repeat (12) @(posedge clk);
    #1;
    if (ready !== 1'b1)
      $fatal(1, "posvid_spectrum: READY not high on the 12th edge");

    for (int n = 0; n < 2 * points + 2; n++) begin
      @(negedge clk);
      code = codes[n % points];
      presented = n;
    end
  end

  // Each sample is taken 95 ns after the edge that loads the cells, near the
  // end of the 100 ns update period.
  initial begin
    @(posedge ready);
    forever begin
      @(posedge clk);
      #95;
      if (steered >= points && steered < 2 * points)
        $display("posvid_spectrum %0d %.12e", steered - points, iout);
      if (steered == 2 * points - 1) begin
        $display("posvid_spectrum end");
        $finish;
      end
    end
  end

endmodule
