# Planted fault: the first LSB swap cancelled itself

## Symptom

The first cut of tests/faults/lsb_cascodes_swapped.patch put CL1 before CL0 in the list
`sources` of tools/make_dac.py. The regenerated posvid_dac swapped the two nets at both ends,
which leaves the circuit as it was, so the fault could not have failed any row. It was seen in
the diff of the generated netlist, before any run.

## Cause

`sources` sets both the array instance's port order and the nets of the switch row, so swapping
two of its entries renames the two nets and changes no connection.

## Fix

The patch swaps the two LSB cascodes in the switch row alone, which is where a designer who lays
the row out in the cascode strip's slot order (CL1 in slot 63, CL0 above) would make the slip.
