# Logic bench: a PD edge on the falling clock edge raced the mid-cycle check

## Symptom

The first run of benches/logic/logic_bench.sv passed in Icarus and gave 4 failures in Verilator,
all in the random part and all of one kind: "mid-cycle, 0 edges after PD fell: READY 1 expected 0".

## Cause

The bench compared the outputs at every falling clock edge, and its stimulus moves PD on whole
nanoseconds, so a PD pulse could rise exactly on the falling edge. The reference model then
cleared its expectation in the same time step as the comparison ran, before posvid_logic had
reset. Verilator and Icarus order those events differently, so only Verilator showed it. The
logic itself was right: READY and the cells were zero 1 ns after PD rose in every case.

## Fix

The mid-cycle comparison now runs 0.5 ns after the falling edge, where no stimulus changes. The
other comparisons were already 1 ns and 2 ns after the rising edge, and the stimulus keeps at
least 3 ns from it.
