# Building the d_cosim library

ngspice's `vlnggen` script names its output after the first argument that ends in `.v`. With only `.sv` sources it finds none and writes `_obj_dir/` and a hidden `.so`. The pattern rule in mk/cosim.mk links each wrapper into build/cosim/ under its own name with `.v` (`posvid_logic_cosim.v`, `posvid10_logic_cosim.v`), which Verilator reads as SystemVerilog like any other file, so the libraries come out as build/cosim/posvid_logic_cosim.so and build/cosim/posvid10_logic_cosim.so.

Verilator arguments must follow `--`, or ngspice takes them as its own options. ngspice exits with status 0 when Verilator or the compiler fails, so the rule tests for the library itself and prints the build's log (for example `posvid10_logic_cosim_vlnggen.log`) when it is missing. The script also refuses to run in a folder that holds an `inputs.h`. vlnggen writes its headers inside the `_obj_dir` folder, never in build/cosim/ itself, and each build deletes only its own link, folder, log and library first, so the two builds can share build/cosim/ and run in parallel.

ngspice does not stop when d_cosim can't load the library. It warns, runs on, and every logic output stays low, so a deck must check the cells and READY rather than rely on the run failing.
