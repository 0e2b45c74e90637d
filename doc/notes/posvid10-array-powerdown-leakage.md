# Posvid10: the array leaked microamperes in power-down with VBP held at its level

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

## Why not regular-threshold cascodes

A pfet_01v8 cascode leaks about 0.05 nA in the same place, but it does not fit at slow_cold. Hand
operating points of single devices (VSB = 0.4 V, 2 uA) give its VSG as 1.29 V for 6/1 and
1.26 V even at 6/0.5, so VBC would have to sit at -0.07 V for the units to keep 0.40 V. With
posvid10_bias's own diode made pfet_01v8 as well, VBC runs into the VBC sinks' floor near 0.03 V
and the units get 0.32 to 0.35 V whatever the diode's length (diodes 1/2, 1/4 and 1/8, hand
operating points of the bias with the array at CS = 0.75 V).

## Fix

The leakage of an lvt cascode with its gate on its source falls with L and with W/L, while its
VSG at 2 uA rises. Hand operating points at ff, 1.98 V, 125 C (gate, source and well at VDDA,
drain at 0.05 V), and at slow_cold with VSB = 0.4 V and 2 uA:

| lvt cascode | Leakage at fast_hot (nA) | VSG at slow_cold (V) | VBC for 0.40 V of unit VSD at slow_cold (V) |
|---|---|---|---|
| 6/1 (before) | 39.6 | 0.83 | 0.39 |
| 6/2 | 12.1 | 0.84 | 0.38 |
| 2/4 (chosen) | 2.7 | 1.07 | 0.15 |
| 1/4 | 1.9 | 1.19 | 0.03 |
| 2/6 | 1.5 | 1.15 | 0.07 |

The unary cascodes and the master's are now lvt 2/4, and LSB2's is lvt 1/4, the same density.
VBC must then sit about 0.24 V lower, so the VBC diode's fingers are lvt 0.42/1.1 at 10 uA
(VCN's feed copies one of them). They run in strong inversion, and the overdrive difference
gives the units 0.42 V at slow_cold, 0.43 V at tt and 0.50 V at fast_hot. VBC is then 0.12 V at
slow_cold, against a VBC sink's Vdsat of 0.08 V.

The four split cascodes of position (7,15) cannot follow. At a quarter of a microampere an lvt
cascode sits far below the unary one (0.77 V against 1.07 V at slow_cold for 12/4), so with the
lower VBC their shared drain fell to 0.02 V above CS at ss, 1.62 V, 125 C. They are now pfet_01v8
12/1, whose VSG is within 0.1 V of the unary cascode's at every corner (hand operating points:
1.16 against 1.07 V at slow_cold, 0.85 against 0.90 V at ss, 1.62 V, 125 C). pfet_01v8's smaller
threshold spread gives 12/1 about 1.7 mV of sigma against 2.0 mV for lvt 12/4 (from the Avt
figures in the architecture, not simulated).

## Results

`signoff sim signoff/posvid10.toml powerdown --corner tt,slow_cold,fast_hot --samples 2 -j 2`
(schematic bias and array, extracted switch cells and load, 125 C from the limits):

| Corner | Sample 1 (uA) | Sample 2 (uA) | Before (uA) |
|---|---|---|---|
| tt | 0.357 | 0.355 | 1.26 |
| slow_cold | 0.276 | 0.273 | 0.43 |
| fast_hot | 0.692 | 0.693 | 5.21 |

In `signoff sim signoff/posvid10.toml bias_wake --corner tt,slow_cold,fast_hot --schematic`
the array's own power-down current at fast_hot is 0.330 uA (4.01 uA before) and the bias's
0.266 uA. The rest of the row is the switch drivers.

Headroom, from hand operating points of posvid10_bias and posvid10_array with every CS forced
(benches/blocks/posvid10_bias_wake.spice's op, CS swept by hand):

| Case | CS (V) | Unit VSD (V) | Cascode VSD (V) | Split unit VSD (V) | Split cascode VSD (V) |
|---|---|---|---|---|---|
| slow_cold | 0.75 | 0.420 | 0.450 | 0.347 | 0.523 |
| slow_cold | 0.30 | 0.423 | 0.897 | 0.348 | 0.972 |
| tt | 0.85 | 0.434 | 0.516 | 0.365 | 0.585 |
| fast_hot | 0.85 | 0.496 | 0.634 | 0.438 | 0.692 |
| ss, 1.62 V, 125 C | 0.80 | 0.498 | 0.322 | 0.562 | 0.258 |

The unit's Vdsat (BSIM) is 0.19 V at slow_cold and 0.25 V at ss, 125 C. The 2/4 cascode runs
near moderate inversion, and BSIM gives it a Vdsat of 0.27 V at slow_cold and 0.41 V at ss, 1.62
V, 125 C, above its VSD there. Its current still holds: from CS = 0.3 V to 0.8 V at that crossing
the array loses 0.07 % (0.02 % with the 6/1 cascodes), and at slow_cold 0.01 % from 0.3 to
0.75 V. The linearity runs are listed in doc/notes/posvid10-wake-held-excursion.md.
