// Static transfer of posvid_model over all 256 codes, read by posvid/model.py

`timescale 1ns / 1ps

module posvid_model_tb;

  localparam int CELLS = 65;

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
  real graded_row = 0.0, graded_column = 0.0, symmetrical = 0.0;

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

  posvid_model dut (
    .clk              (clk),
    .pd               (pd),
    .code             (code),
    .ready            (ready),
    .iout             (iout),
    .ioutb            (ioutb),
    .cell_current     (cell_current),
    .cell_voltage     (cell_voltage),
    .unit_conductance (unit_conductance),
    .load_iout        (load_iout),
    .load_ioutb       (load_ioutb),
    .leak_voltage     (leak_voltage),
    .leak_current     (leak_current),
    .position         (position),
    .graded_row       (graded_row),
    .graded_column    (graded_column),
    .symmetrical      (symmetrical)
  );

  always #50 clk = ~clk;

  // Wiring from the logic's cell outputs to the array, one position a line
  // (+wiring=FILE); without a file every output drives its own position.
  initial begin
    string file;
    int fd, found, value;
    for (int p = 0; p < CELLS; p++)
      position[p] = p;
    if ($value$plusargs("wiring=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0)
        $fatal(1, "posvid_model_tb: can't open %s", file);
      for (int p = 0; p < CELLS; p++) begin
        found = $fscanf(fd, "%d", value);
        if (found != 1 || value < 0 || value >= CELLS)
          $fatal(1, "posvid_model_tb: %s entry %0d is missing or out of range", file, p);
        position[p] = value;
      end
      $fclose(fd);
    end
    void'($value$plusargs("graded_row=%g", graded_row));
    void'($value$plusargs("graded_column=%g", graded_column));
    void'($value$plusargs("symmetrical=%g", symmetrical));
  end

  initial begin
    repeat (3) @(posedge clk);
    if (!loaded)
      $fatal(1, "posvid_model_tb: parameters not loaded");
    @(negedge clk) pd = 1'b0;
    repeat (12) @(posedge clk);
    #1;
    if (ready !== 1'b1)
      $fatal(1, "posvid_model_tb: READY not high on the 12th edge");

    // Each code is latched on one edge and reaches the cells on the next.
    for (int value = 0; value < 256; value++) begin
      @(negedge clk) code = value[7:0];
      repeat (2) @(posedge clk);
      #1;
      $display("posvid_model %0d %.12e %.12e", value, iout, ioutb);
    end
    $display("posvid_model end");
    $finish;
  end

endmodule
