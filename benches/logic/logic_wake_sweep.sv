// PD release stepped across a clock edge on the gate-level netlist with its SDF, for Icarus
// (posvid/logic_bench.py). Each line gives the PD fall's offset from the edge and the count of
// rising edges after the fall, up to and including the one that raises READY.

`timescale 1ns / 1ps

module logic_wake_sweep;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic [7:0]  code = 8'd255;
  wire         ready;
  wire  [64:0] cells;

  posvid_logic dut (
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .ready (ready),
    .cells (cells)
  );

  initial $sdf_annotate(`SDF_FILE, dut);

  always #50 clk = ~clk;

  int span_ps = 2000;
  int step_ps = 50;

  initial begin
    int  edges;
    real fall;

    void'($value$plusargs("span_ps=%d", span_ps));
    void'($value$plusargs("step_ps=%d", step_ps));

    for (int offset = -span_ps; offset <= span_ps; offset += step_ps) begin
      // PD high for three edges clears everything
      @(negedge clk) pd = 1'b1;
      repeat (3) @(posedge clk);

      // PD falls offset from the next rising edge, 100 ns on
      #(100.0 + offset / 1000.0) pd = 1'b0;
      fall = $realtime;

      // count edges after the fall, and look at the outputs 40 ns after each
      edges = 0;
      while (edges < 20) begin
        @(posedge clk);
        if ($realtime > fall) edges++;
        #40;
        if (ready === 1'b1) break;
        if (ready !== 1'b0 || cells !== '0)
          $display("logic_wake_sweep output %b %h before READY at edge %0d", ready, cells, edges);
      end
      if (ready === 1'b1 && cells !== {65{1'b1}})
        $display("logic_wake_sweep cells %h with READY, code 255", cells);
      $display("logic_wake_sweep %0d %0d", offset, ready === 1'b1 ? edges : -1);
    end

    $display("logic_wake_sweep end");
    $finish;
  end

endmodule
