# Posvid10: the array leaks microamperes in power-down with VBP held at its level

## Symptom

With the keeper holding VBP at its active level in power-down, the array's own VDDA current in the
wake bench (benches/blocks/posvid10_bias_wake.spice, schematic, load on its own supply) is:

| Case | Array leakage (uA) |
|---|---|
| tt, 27 C | 0.007 |
| slow_cold, -40 C | 0.004 |
| ss, 1.62 V, 125 C (slow_cold at temp = 125) | 0.14 |
| tt, 1.8 V, 125 C (tt at temp = 125) | 0.79 |
| ff, 1.98 V, 125 C (fast_hot) | 4.0 |

The macro's power-down row is 1 uA at 125 C. With the CS nodes at 0.05 V, as in power-down where
every cell steers to IOUTB, a hand run of the same deck at fast_hot gives 4.9 uA.

## Cause

The units are on in power-down, so only the array's cascodes block them. They are pfet_01v8_lvt
with their gate at VDDA, and at ff and 125 C each leaks about 30 nA. Raising VBP in power-down
does not help enough: forcing VBP at fast_hot gives 2.3 uA at 1.20 V and 0.85 uA at 1.30 V, and
the array falls to about 0.3 uA only near 1.36 V, 0.53 V above VBP's level, which brings back
most of the slew the keeper is there to remove.

## Status

Open, outside posvid10_bias. A probe (hand run of the fast_hot and slow_cold wake decks with every
pfet_01v8_lvt of posvid10_bias and posvid10_array replaced by pfet_01v8, no other change) gives
11 nA of array leakage at fast_hot, a residual at 1.5 us of 0.075 and 0.013 LSB, but a unit VSD
of only 0.30 V at slow_cold (0.40 V with lvt), because the VBC diode would then need resizing.
Regular-threshold cascodes in the array and the master, with the VBC diode resized, are the
candidate fix; the array's headroom has to be shown again with them.
