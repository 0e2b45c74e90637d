# Model parameter file: Icarus and Verilator read it differently

## Symptom

The testbench's reader of the model's parameter file (benches/model/posvid_parameter_file.sv) first
compared each key with a `case` statement and caught extra words with a trailing `%s` in `$sscanf`.
Icarus 13 stopped on the first scalar line with "%load/v error: Net arg not a signal?" and "VVP
ERROR: %cmp/u operand width mismatch". Once that was mended, the Verilator build stopped on every
good line with "is garbled", while Icarus read the same file.

## Cause

Icarus compiles a `case` on a `string` expression into a vector compare that fails at run time.
Verilator's `$sscanf` returns -1 when the input ends before a trailing conversion, where Icarus
returns the number of items assigned, as C does.

## Fix

The keys are compared with `if` and `else if`, and the reader counts the words on a line itself and
checks that count beside what `$sscanf` returns, with no trailing conversion. Both simulators now
give the same output, digit for digit, on the same file, and both stop on the flawed files of
tests/test_model.py. posvid/model.py reads the file first, with a stricter check than the
testbench can make (for example `1.0e-6x`).
