# Rank table as a flat vector

The switching sequence sits in posvid_logic as one 448-bit localparam, seven bits a cell with cell 0 in the leftmost place. An array parameter, packed or unpacked, would read more naturally, but Icarus 13 rejects both ("sorry: ... array parameters are not supported yet"), and Icarus builds the cell table for the benches and runs the reset test. An ascending range such as `[0:447]` works in Icarus but trips Verilator's ASCRANGE lint, so the vector is descending and cell p is read at `RANK[(63 - p) * 7 +: 7]`.

posvid10_logic holds its 8x16 table the same way, as a 1024-bit localparam of eight bits a position (rank 128 needs the eighth), one matrix row a line as the reference prints it, and position p is read at `RANK[(127 - p) * 8 +: 8]`. tests/test_posvid10_logic.py parses that localparam and checks it against the cell table that Icarus decodes.
