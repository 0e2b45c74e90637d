# Posvid10 split bench: Posvid's VBP set the 9/18 units at 0.77 uA

## Cause

The first split bench took both VBP and VBC from Posvid's bias. Its master is built from 2.5/5 units, and a 9/18 unit at the same VBP carried 0.77 uA at slow_cold, not 1 uA, although both have W/L = 0.5. The kit's pfet_01v8 threshold depends on the device's size, so equal W/L at one gate voltage doesn't give equal current.

## Fix

The bench drives the units' gate from a diode master of 32 units of 9/18 at 32 uA, and keeps only VBC from Posvid's bias, which doesn't depend on VBP. Posvid10's own bias must build its master from Posvid10's unit size.
