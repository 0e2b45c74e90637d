// d_cosim wrapper of posvid10_logic for Verilator

// {cells, ready} is 131 bits, more than ngspice's shim can pass in one port, so
// it leaves as five vectors of 27 and 26 bits. All five have 32-bit storage,
// so the Verilated header and the d_cosim port list keep them in declaration
// order, MSB first.
module posvid10_logic_cosim (
  input  logic [11:0] in,
  output logic [26:0] out4,
  output logic [25:0] out3,
  output logic [25:0] out2,
  output logic [25:0] out1,
  output logic [25:0] out0
);

  logic [130:0] out;

  assign {out4, out3, out2, out1, out0} = out;

  posvid10_logic core (
    .clk   (in[0]),
    .pd    (in[1]),
    .code  (in[11:2]),
    .ready (out[0]),
    .cells (out[130:1])
  );

endmodule
