# Gate-level simulation of the kit's cells in Icarus

Two traps met while running the synthesised and routed netlists of posvid_logic in Icarus 13,
with the kit's sky130_fd_sc_hd.v and primitives.v.

## Symptom

With `-gspecify` the build stopped with "No wire 'VPWR' in this module" in the library. Without
`-gspecify -ginterconnect`, Icarus warned "Omitting $sdf_annotate()" and ran with zero delays.
With both flags, every SDF line gave "Chosen value not defined" and the delays stayed at zero.

## Cause

The timing model of sky130_fd_sc_hd__lpflow_bleeder_1 has a specify path to VPWR, which the
cell does not have. OpenSTA's write_sdf gives each delay as a (min::max) pair with no typical
value, and Icarus takes the typical value unless told otherwise. Icarus also ignores timing
checks, so recovery and removal are not simulated; OpenSTA checks them in the flow.

## Fix

posvid/logic_bench.py defines the include guard of that one cell's timing model
(`-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V`), which leaves it out of the build, and
compiles with `-T max` for the slow corner's SDF and `-T min` for the fast one. It fails the run
when the simulation prints "SDF ERROR".
