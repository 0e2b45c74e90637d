# Posvid10 wake: IOUT rose by 8 LSB while the code was held at zero

## Symptom

`signoff sim signoff/posvid10.toml wake --corner slow_cold --samples 0` gave a held excursion of
8.36 LSB (5.39 mV on IOUT) 122 ns after PD fell, with the shunt of posvid_load on. The same bench
gave 5.5 LSB at tt and 4.2 LSB at fast_hot. Posvid's own row (held_at_zero, at most 0.5 LSB) is
0.11 LSB with the same switch cell and load.

## Cause

We copied the deck of that run and added saves of VBC, one CS node, one unit drain, IOUTB, the
IOUT switch's gate and the IREF node (hand run of 0.6 us). In power-down the keeper holds VBP at
its level, so the units are on, their drains sit at VDDA and the units are in triode with a full
channel. At wake VBC fell from 1.46 V to 0.08 V within 40 ns (its settled level is 0.38 V):

| Time after PD falls (ns) | VBC (V) | Unit drain (V) | CS (V) | IOUTB (V) | IOUT (mV) |
|---|---|---|---|---|---|
| 100 | 1.459 | 1.620 | 0.056 | 0.000 | 0.0 |
| 120 | 0.840 | 1.608 | 0.289 | 0.030 | 1.6 |
| 123 | 0.728 | 1.580 | 0.686 | 0.569 | 5.4 |
| 130 | 0.439 | 1.473 | 1.438 | 1.432 | -0.1 |
| 140 | 0.078 | 1.377 | 1.364 | 1.358 | -0.2 |
| 400 | 0.385 | 1.226 | 0.748 | 0.728 | 0.0 |

When the cascodes open, each cell's drain charge (about 0.36 pF of triode channel a cell,
estimated from the IOUTB overshoot) flows into CS at once. CS rises by 1.4 V within 10 ns, IOUTB
overshoots to 1.43 V, and the off IOUT switches couple the step into IOUT faster than the shunt
can hold it. The IREF node also overshot to 0.87 V (settled 0.71 V), so the VBC sinks pulled
harder still. Unlike Posvid, where the units come on slowly with VBP, nothing here limits how
fast the 131 cells take their current.

Two probes on the same deck located the cure. An ideal 60 pF on VBC only moved the peak to
1.34 mV. Driving the array's VBC alone from a behavioural source that fell from VDDA - 0.5 V at a
fixed slope, with the master on the bias's own VBC, gave 0.091 mV at 1 mV/ns and 0.231 mV at
2.5 mV/ns. So the array's cascodes must turn on at a limited slope, and the master must not wait
for them, since its sinks pull VBP down until the master conducts.

## Fix

posvid10_bias now has two cascode gates. vbc_bias is the VBC diode itself, as fast as before, and
drives the master's cascodes and VCN's feed. The array's VBC is an nfet follower of vbc_bias:

| Device | Size | Reason |
|---|---|---|
| XP_VBC_FEED | lvt 0.42/1.1 | one VBC finger, 10 uA into the level shifter |
| XN_VBC_SHIFT | nfet 5/1, diode from vbc_shift to vbc_bias | the follower's density at 10 uA, so VBC lands on vbc_bias |
| XN_VBC_FOLLOW | nfet 10/1, drain VDDA, source VBC | near weak inversion at 20 uA, for a final settle of a few tens of ns |
| XN_VBC_ARRAY0, 1 | nfet 10/1 from the IREF node | 20 uA sink, which sets the slope |
| XC_VBC0 to 9 | nfet 10/12 gate capacitors to VSS | 10 pF, about 2 mV/ns with the sinks; they deplete below about 0.6 V, which speeds the end at slow_cold |
| XP_CLAMP_VBC_ARRAY | pfet 1/1 | holds the array's VBC at VDDA in power-down |
| XN_VBC4 | nfet 10/1 | fifth vbc_bias sink, so the diode keeps 40 uA with the feed on it |

At wake the follower is off until the line comes down to vbc_bias, so only the sinks discharge
it. The cascodes turn on during that ramp, and the follower then stops the line with little
overshoot. The level shifter and the follower draw 30 uA more from VDDA.

We tried three simpler forms first, with `signoff sim signoff/posvid10.toml wake --samples 0`
(held excursion and wake error in LSB):

| Form | slow_cold held | fast_hot held | slow_cold wake | fast_hot wake |
|---|---|---|---|---|
| 21 kOhm from vbc_bias and 10 pF (pfet gate caps) | 0.42 | 0.39 | 0.37 | 0.49 |
| nfet pass (gate VDDA) with 70 kOhm | 0.33 | 0.22 | 0.37 | 1.48 |
| own diode, 20 uA, 10 pF nfet caps | 0.39 | 0.33 | 0.06 | 0.69 |
| follower (chosen) | 0.27 | 0.22 | 0.07 | 0.35 |

An RC falls fastest at the start of the cascodes' window, and its tail loads vbc_bias, so either
the held row or the wake row is left with little margin. A diode of the VBC finger's size has
too little gm at the end, so at fast_hot its line had not settled by READY.

## Results

All figures are from the schematic bias and array with the extracted switch cells and load.

`signoff sim signoff/posvid10.toml wake --corner tt,slow_cold,fast_hot --samples 2 -j 2`:

| Corner | Sample | error_lsb | held_excursion_lsb | ready_cycles | vbp_residual_1p5us_lsb |
|---|---|---|---|---|---|
| tt | 1 | 0.195 | 0.175 | 12 | 0.121 |
| tt | 2 | 0.211 | 0.175 | 12 | 0.130 |
| slow_cold | 1 | 0.059 | 0.295 | 12 | 0.031 |
| slow_cold | 2 | 0.065 | 0.290 | 12 | 0.035 |
| fast_hot | 1 | 0.332 | 0.231 | 12 | 0.244 |
| fast_hot | 2 | 0.349 | 0.228 | 12 | 0.256 |

Before the change the wake row was 0.09 LSB at most. It is now 0.35 LSB at fast_hot, because the
array's VBC is still settling at READY and its unit drains couple into VBP (the residual at READY
is 2.8 LSB there, 0.25 LSB at 1.5 us).

`signoff sim signoff/posvid10.toml active --corner tt --samples 2 -j 2` gives 0.667 and
0.660 mA (0.636 mA before, at most 0.7 mA). The level shifter, the follower and the fifth
vbc_bias sink add 30 uA.

In the bias's wake bench the array's VBC settles 1.9 mV below vbc_bias at tt, 4.7 mV above at
slow_cold and 15.6 mV below at fast_hot (vbc_offset_mv), from the follower's drain-source
voltage. At about 0.03 LSB of full scale a millivolt, that moves only the full scale, by up to
0.5 LSB at fast_hot.

`signoff sim signoff/posvid10.toml linearity --corner slow_cold,fast_hot --samples 0 -j 2` ran
the nominal crossings of those corners. ss, 1.62 V, 125 C gave an INL of 0.216 LSB and a DNL of
0.050 LSB, ff, 1.98 V, 125 C 0.134 and 0.048 LSB, and ff, 1.62 V, 125 C 0.133 and 0.052 LSB.
The run at slow_cold itself (ss, 1.62 V, -40 C) did not finish within the bench's 40 minutes
while the machine was shared, and the inl and dnl rows with two samples were not run.

The block benches, `signoff sim signoff/posvid10.toml bias_wake --corner tt,slow_cold,fast_hot
--schematic -j 2` and `... bias_startup ...`, are in doc/posvid10_bias.rst.
