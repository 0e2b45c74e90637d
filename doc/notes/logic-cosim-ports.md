# d_cosim ports of posvid_logic_cosim

The wrapper was meant to have one 10-bit input and one 66-bit output, so that the port order vlnggen takes from the Verilated header can't mix up the pins. The 66-bit output does not build. Verilator declares it as `VL_OUTW(&out,65,0,3)`, vlnggen copies that into `outputs.h` as a five-argument `VL_DATA`, and ngspice's `verilator_shim.cpp` fails to compile. The shim also reads and writes bits with `1 << i` on an `int`, so a 33- to 64-bit port would compile and then move the wrong bits.

The wrapper therefore has one input and three 22-bit outputs.

| Port | Bits | Contents |
|---|---|---|
| in | 10 | {code[7:0], pd, clk} |
| out2 | 22 | cell[64:43] |
| out1 | 22 | cell[42:21] |
| out0 | 22 | {cell[20:0], ready} |

Verilator groups the header ports by storage size (8, 16 and 32 bits, then wide) and keeps the declaration order inside a group. The three outputs are all 32-bit storage and are declared out2 first, so the d_cosim output list is the 66-bit vector {cell, ready}. The `cosim` make rule compares the generated `inputs.h` and `outputs.h` with this order and deletes the library if they differ.

Inside each port the shim takes the MSB first, so the instance lists the input nodes from code[7] down to clk and the output nodes from cell[64] down to READY:

```
Alogic [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dpd dclk]
+ [dcell64 dcell63 ... dcell1 dcell0 dready] posvid_logic_model
.model posvid_logic_model d_cosim(simulation="../../cosim/posvid_logic_cosim.so")
```

Posvid10's wrapper works the same way with one 12-bit input and five outputs, since {cells, ready} is 131 bits there.

| Port | Bits | Contents |
|---|---|---|
| in | 12 | {code[9:0], pd, clk} |
| out4 | 27 | cell[129:103] |
| out3 | 26 | cell[102:77] |
| out2 | 26 | cell[76:51] |
| out1 | 26 | cell[50:25] |
| out0 | 26 | {cell[24:0], ready} |

Both harness decks (benches/logic.spice and benches/posvid10/logic.spice) are written by tools/make_logic_harness.py from the variant's widths, so the node lists follow the same rule.

The library path is opened relative to the folder ngspice runs in (build/work/logic/ in the example), and then relative to ngspice's own library folder.

The shim keeps its previous output values in static storage, so two d_cosim instances loading the same library would share them. A deck must hold one instance of the logic.
