# Posvid10 binary split: 12/1 cascodes left too little VSD

## Cause

The split at position (7,15) feeds four lvt cascodes from one 1 uA unit, so each carries 0.25 uA. At W/L = 12/1 that is a sixteenth of a unary cascode's current density, and their VSG is small. The shared drain then sits low, and at slow_cold with CS = 0.75 V the split bench gave the cascodes 0.373 to 0.376 V of VSD, against the 0.4 V they need. The matching was fine (worst step 0.24 LSB, no group over 0.4 LSB in 120).

## Fix

The split cascodes are 12/4. The longer channel raises their VSG and so the shared drain, which leaves 0.43 V on both the cascodes and the split unit at slow_cold, and the larger area halves the worst step (0.118 LSB). Going further, to 6/8, takes the split unit down to 0.36 V, under the 0.40 V of a unary cell's units.
