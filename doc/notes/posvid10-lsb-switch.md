# Posvid10: a switch cell for the binary LSBs

Posvid10's four binary cells (CL0, CL1, CL2 and the dump quarter CLD, cells 127 to 130) use
spice/posvid10_lsb_switch.spice in place of Posvid's shared switch cell. It has posvid_switch's
ports (VDDA VSS D CS IOUT IOUTB VHOLD) and its driver, device for device, so the gates cross and
the off gate is held exactly as in the unary cells. Only the switch pair differs: one lvt finger of
1/1 a side in place of two fingers of 2/0.35, still in its own n-well on CS. tools/make_dac.py
names the cell in Posvid10's row of its variant table, and Posvid's top comes out unchanged.

## Symptom

DNL at fast_hot was 0.475 LSB against 0.4 (signoff/pending, CI runs of 88080e4 and 7b474f5), with
the worst steps at both ends of the curve. The design note on Posvid10's binary steps at fast_hot
traced it to the drain junction of the off switch.

## Cause

With its gate pulled to 0 V, the on switch sets CS at its own VSG, or just above the near output
when the output is higher. Posvid's pair is sized for 2 to 4 uA. At 0.25 uA, ff and 125 C it
needs about 23 mV, so with IOUT near 0 V CS sits a few tens of mV up, and the other switch's drain
on the far output (0.55 V at fast_hot, 0.72 V at ss, 1.62 V, 125 C with resistors high) is forward
biased into the well by about 0.5 V. In a hand copy of the block bench below with Posvid's pair,
a binary cell takes 57 nA from the far output at fast_hot and 123 nA at the ss, 125 C crossing, which is 0.23 and
0.49 LSB.

## Choice of the switch pair

The forward bias is the far output less the on switch's VSG at the cell's current, so the pair
needs VSG at ff and 125 C, but every mV it gains at slow_cold comes off the VSD of the cascodes
above CS. A long lvt device gains VSG as n·Ut·ln(L/W), which is larger hot than cold, while a
regular-Vt device adds its threshold step at every corner. VSG with the gate and drain at 0 V and
the well on the source, from a hand deck of single devices run with the corner headers that
signoff wrote and its start-up file:

| Pair, each side | ff, 125 C, 0.25 uA | ss, 125 C, 0.25 uA | ss, -40 C, 1 uA |
|---|---|---|---|
| pfet_01v8_lvt 2 x 2/0.35 (Posvid's) | 0.023 V | 0.140 V | 0.510 V |
| pfet_01v8 2 x 2/0.35 (the earlier probe) | 0.579 V | 0.626 V | 1.052 V |
| pfet_01v8 4/0.18 | 0.358 V | 0.468 V | 0.925 V |
| pfet_01v8_lvt 0.6/1 | 0.256 V | 0.457 V | 0.852 V |
| pfet_01v8_lvt 1/1 (chosen) | 0.211 V | 0.392 V | 0.793 V |

The same candidates in hand copies of the block bench's deck, with only the switch pair replaced
and the bias and array of the working tree at the time (LSB0 near code 0 for the junction, the
cells at full scale for the cascodes):

| Pair | LSB0 far bias, fast_hot | LSB0 far current, fast_hot | same at ss, 125 C | Cascode VSD at slow_cold, LSB0, LSB1, LSB2 |
|---|---|---|---|---|
| lvt 2 x 2/0.35 | 519 mV | -57 nA | -123 nA | 0.61, 0.60, 0.52 V |
| pfet_01v8 2 x 2/0.35 | -33 mV | 0.002 nA | -0.03 nA | 0.28, 0.25, 0.18 V |
| pfet_01v8 2 x 2/0.18 | 211 mV | -0.39 nA | -1.6 nA | 0.39, 0.36, 0.26 V |
| lvt 0.42/1 | 256 mV | -0.31 nA | -0.10 nA | 0.47, 0.42, 0.27 V |
| lvt 0.6/1 | 288 mV | -0.75 nA | -0.39 nA | 0.52, 0.47, 0.32 V |
| lvt 1/1 | 330 mV | -2.5 nA | -2.3 nA | 0.54, 0.51, 0.37 V |

The regular-Vt probe removes the junction current but puts LSB2's CS at 1.06 V at slow_cold and
leaves its cascode 0.18 V. The narrow lvt fingers hold the junction under 1 nA, but they make the
linearity sweep's warm start fail at slow_cold. With 0.6/1, both slow_cold samples of the linearity
bench ran past the bench's 40-minute limit without a figure. The first 64 codes of that sweep
(slow_cold sample 1 deck, run by hand with signoff's start-up file, only the pair changed) show the
trend, which follows how high CS stands above the outputs at slow_cold:

| Pair | Gmin fallbacks, codes 0 to 63 | ngspice CPU |
|---|---|---|
| lvt 2 x 2/0.35 | 1 | 32 s |
| lvt 1/1 | 2 | 52 s |
| lvt 1/1.2 | 9 | 140 s |
| lvt 0.8/1 | 12 | 181 s |
| lvt 1/1.5 | 15 | 231 s |
| lvt 0.6/1 | 25 | 428 s |
| lvt 1/2 | 34 | 469 s |
| lvt 0.42/1 | 45 | 653 s |

That sample's sweep ran in code order. The sweep has since been reordered so that each step
switches one cell, and the narrow fingers were not tried again with it. The 1/1 finger is the
choice: it keeps the far drain at 0.33 V or less of forward bias and 2.5 nA (0.01 LSB), the
cascodes lose at most 0.15 V at slow_cold, and the sweep converges almost as with Posvid's pair.
The regular-Vt candidates were not run in the sweep.

## Block bench

benches/blocks/posvid10_lsb_switch.spice puts Posvid10's bias and array under four cells of
posvid10_lsb_switch (LSB0, LSB1, LSB2 and the dump quarter with D low). A load of Posvid's with
255.75 uA gives the corner's full scale, and every output is held by a source at 0 V or at that
level, or at half of it for the major carry. It prints, per cell, CS above the near output, the far
output's forward bias to CS and the current that the cell puts into the far output (negative where
the junction conducts), the off switch's leakage and VSG, the cascodes' VSD, and the steps of the
current when D toggles. Commands, schematic throughout:

    signoff sim signoff/posvid10.toml lsb_switch --corner tt,slow_cold,fast_hot --schematic --out /tmp/h1/lsb -j 2
    signoff sim signoff/posvid10.toml lsb_switch --corner slow_cold --at temp=125 --schematic --out /tmp/h1/lsb_slow_hot
    signoff sim signoff/posvid10.toml lsb_switch --corner fast_hot --at vdd=1.62 --at vddd=1.62 --schematic --out /tmp/h1/lsb_fast_hot_162

| Figure | tt | slow_cold | fast_hot | ss, 1.62 V, 125 C | ff, 1.62 V, 125 C |
|---|---|---|---|---|---|
| Full scale | 0.601 V | 0.661 V | 0.546 V | 0.716 V | 0.546 V |
| CS above near output, LSB0 / LSB1 / LSB2 | 471 / 529 / 602 mV | 682 / 730 / 791 mV | 217 / 283 / 368 mV | 390 / 456 / 539 mV | 216 / 283 / 368 mV |
| Far output's forward bias, LSB0 / LSB1 / LSB2 | 131 / 72 / -1 mV | -21 / -69 / -130 mV | 330 / 263 / 178 mV | 326 / 260 / 178 mV | 330 / 264 / 179 mV |
| Current into the far output, LSB0 / LSB1 / LSB2 | 0.000 nA each | 0.000 nA each | -2.45 / -0.59 / -0.09 nA | -2.25 / -0.55 / -0.09 nA | -2.48 / -0.60 / -0.10 nA |
| Off switch leakage, worst cell | 0.0007 nA | 0.0008 nA | 0.0027 nA | 0.0038 nA | 0.0032 nA |
| Off switch VSG, worst cell | -0.52 V | -0.16 V | -0.87 V | -0.32 V | -0.55 V |
| Off gate above the on gate | 1.23 V | 0.99 V | 1.49 V | 1.10 V | 1.16 V |
| Cascode VSD at full scale, LSB0 / LSB1 / LSB2 | 0.80 / 0.78 / 0.65 V | 0.55 / 0.51 / 0.37 V | 0.98 / 0.96 / 0.85 V | 0.32 / 0.31 / 0.33 V | 0.64 / 0.62 / 0.51 V |
| Cell currents LSB0 / LSB1 / LSB2 / dump | 0.253 / 0.504 / 1.011 / 0.251 uA | 0.251 / 0.500 / 1.004 / 0.250 uA | 0.257 / 0.509 / 1.016 / 0.251 uA | 0.257 / 0.508 / 1.009 / 0.249 uA | 0.256 / 0.506 / 1.010 / 0.249 uA |
| Settle to 0.125 uA at the carry, worst edge | 1.1 ns | 3.7 ns | 4.7 ns | 4.0 ns | 3.6 ns |
| Settle at the ends, worst edge | 11.9 ns | 5.7 ns | 17.0 ns | 16.6 ns | 16.4 ns |
| IOUT charge past an ideal step at the carry, worst | 0.44 fC | 0.40 fC | 0.82 fC | 5.2 fC | 0.65 fC |

The dump quarter gives the same figures as LSB0 with the outputs swapped. Every off switch sits
at least 0.16 V below its source and leaks under 0.004 nA, far inside the 0.15 nA a switch that the
hot low-supply crossings allow. The slowest edge is a cell arriving at IOUT at 0 V while IOUTB is
at full scale, where CS comes down from its full-scale level and empties into IOUT. The 5.2 fC at
ss, 125 C is LSB0 leaving IOUT at the carry, summed over 500 ns, so a tail of about 10 nA rather
than a glitch.

## Whole circuit

Schematic bias, array and binary switch cells, Posvid's extracted switch cell and load, with the
bias and array of the working tree at the time of each run.

    signoff sim signoff/posvid10.toml linearity --corner fast_hot --samples 2 --out /tmp/h1/lin_fh -j 2
    signoff sim signoff/posvid10.toml step --corner tt,slow_cold,fast_hot --samples 2 --out /tmp/h1/step -j 2

| Row | Corner | Sample 1 | Sample 2 | Before (CI of 7b474f5) |
|---|---|---|---|---|
| dnl | fast_hot | 0.0783 LSB | 0.0751 LSB | 0.475 / 0.421 LSB |
| inl | fast_hot | 0.2181 LSB | 0.2472 LSB | 0.519 LSB worst |

The steps at codes 1 to 16 and 1008 to 1023 now lie within 0.951 to 1.065 LSB, and the worst DNL
has moved to codes 1000 and 496.

The step bench was also run on a copy of the same working tree with posvid_switch in the binary
cells (same command, --out /tmp/h1/step_ref2), so both columns share one bias and array:

| Row, two samples | Corner | posvid_switch | posvid10_lsb_switch |
|---|---|---|---|
| carry_settle | tt | 11.57 to 15.66 ns | 6.95 to 7.47 ns |
| carry_settle | slow_cold | 8.06 to 9.74 ns | 9.53 to 11.16 ns |
| carry_settle | fast_hot | 22.93 to 23.72 ns | 4.26 to 4.37 ns |
| glitch | tt | 1.30 to 1.37 pV·s | 1.26 to 1.31 pV·s |
| glitch | slow_cold | 0.74 to 0.92 pV·s | 1.02 to 1.18 pV·s |
| glitch | fast_hot | 5.44 to 5.94 pV·s | 3.05 to 3.28 pV·s |

The carry settles within 11.2 ns against 80. The glitch, a stretch row of 2 pV·s, falls at
fast_hot, where it misses either way, and rises by about 0.25 pV·s at slow_cold, still inside 2.
The unary cell that the bench probes keeps its gates crossing at 0.10 to 0.14 V and its cascode at
0.61 V or more through the carry, as before.

Not run with the 1/1 finger: the linearity at tt, the other transient benches (wake, walk, active,
powerdown), the crossings' own linearity runs, and any extracted netlist of the cell, since it is
not drawn. A slow_cold linearity run with two samples (--out /tmp/h1/lin_sc) ended after about 20
minutes without output or figures, so the full sweep at slow_cold has no figure with this cell yet.

## The sweep's order

The linearity sweep of Posvid10 now takes the codes in an order that switches exactly one cell a
step (Gray order of the binary bits within each unary level, forwards and backwards in turn). It
was meant to cut the fallbacks at slow_cold, but with the 1/1 cell it does the opposite. The first
64 points of the CI deck of commit f26e7c0 (slow_cold, sample 1), run by hand with signoff's
start-up file, fell back 5 times in 80.5 s in that order and 2 times in 43.5 s in code order. An
earlier comparison, with the 0.6/1 pair and the bias of that moment, gave 14 fallbacks in 270 s for
the ss, 1.62 V, 125 C crossing in Gray order, with no code-order run of the same tree to set
against it. The order is in the CI run of commit f26e7c0; commit 753acff takes the sweep back to code order,
and no CI has run on it yet.
