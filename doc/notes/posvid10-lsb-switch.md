# Posvid10: a switch cell for the binary LSBs

Posvid10's four binary cells (CL0, CL1, CL2 and the dump quarter CLD, cells 127 to 130) use
spice/posvid10_lsb_switch.spice in place of Posvid's shared switch cell. It has posvid_switch's
ports (VDDA VSS D CS IOUT IOUTB VHOLD) and its driver, device for device, so the gates cross and
the off gate is held exactly as in the unary cells. Only the switch pair differs: one lvt finger of
0.6/1 a side in place of two fingers of 2/0.35, still in its own n-well on CS. tools/make_dac.py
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
biased into the well by about 0.5 V. In the block bench below, Posvid's pair in a binary cell
takes 57 nA from the far output at fast_hot and 123 nA at the ss, 125 C crossing, which is 0.23 and
0.49 LSB.

## Choice of the switch pair

The forward bias is the far output less the on switch's VSG at the cell's current, so the pair
needs VSG at ff and 125 C, but every mV it gains at slow_cold comes off the VSD of the cascodes
above CS. A narrow, long lvt device gains VSG as n·Ut·ln(L/W), which is larger hot than cold,
while a regular-Vt device adds its threshold step at every corner. VSG with the gate and drain at
0 V and the well on the source, from a hand deck of single devices run with the corner headers
that signoff wrote and its start-up file:

| Pair, each side | ff, 125 C, 0.25 uA | ss, 125 C, 0.25 uA | ss, -40 C, 1 uA |
|---|---|---|---|
| pfet_01v8_lvt 2 x 2/0.35 (Posvid's) | 0.023 V | 0.140 V | 0.510 V |
| pfet_01v8 2 x 2/0.35 (the earlier probe) | 0.579 V | 0.626 V | 1.052 V |
| pfet_01v8 4/0.18 | 0.358 V | 0.468 V | 0.925 V |
| pfet_01v8_lvt 0.42/1 | 0.289 V | 0.512 V | 0.914 V |
| pfet_01v8_lvt 0.6/1 (chosen) | 0.256 V | 0.457 V | 0.852 V |
| pfet_01v8_lvt 1/1 | 0.211 V | 0.392 V | 0.793 V |

The same candidates in hand copies of the block bench's deck, with only the switch pair replaced
and the bias and array of the working tree at the time (LSB0 near code 0 for the junction, the
cells at full scale for the cascodes):

| Pair | LSB0 far bias, fast_hot | LSB0 far current, fast_hot | same at ss, 125 C | Least cascode VSD, slow_cold (LSB0, LSB1, LSB2) |
|---|---|---|---|---|
| lvt 2 x 2/0.35 | 519 mV | -57 nA | -123 nA | 0.61, 0.60, 0.52 V |
| pfet_01v8 2 x 2/0.35 | -33 mV | 0.002 nA | -0.03 nA | 0.28, 0.25, 0.18 V |
| pfet_01v8 4/0.18 | 211 mV | -0.39 nA | -1.6 nA | 0.39, 0.36, 0.26 V |
| lvt 0.42/1 | 256 mV | -0.31 nA | -0.10 nA | 0.47, 0.42, 0.27 V |
| lvt 0.6/1 | 288 mV | -0.75 nA | -0.39 nA | 0.52, 0.47, 0.32 V |
| lvt 1/1 | 330 mV | -2.5 nA | -2.3 nA | 0.54, 0.51, 0.37 V |

The regular-Vt probe removes the junction current but puts LSB2's CS at 1.06 V at slow_cold and
leaves its cascode 0.18 V. The lvt 0.6/1 finger keeps the junction current under 1 nA (0.003 LSB)
everywhere and costs the cascodes 0.1 to 0.2 V at slow_cold. A single finger a side also has the
smallest drain junction, which is the diode that conducts.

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
| CS above near output, LSB0 / LSB1 / LSB2 | 514 / 581 / 667 mV | 724 / 780 / 853 mV | 258 / 336 / 436 mV | 458 / 534 / 630 mV | 258 / 335 / 435 mV |
| Far output's forward bias, LSB0 (worst) | 87 mV | -64 mV | 288 mV | 258 mV | 289 mV |
| Current into the far output, LSB0 (worst) | 0.0001 nA | 0.0001 nA | -0.75 nA | -0.39 nA | -0.76 nA |
| Off switch leakage, worst cell | 0.0007 nA | 0.0009 nA | 0.0022 nA | 0.0032 nA | 0.0027 nA |
| Off switch VSG, worst cell | -0.48 V | -0.11 V | -0.84 V | -0.28 V | -0.52 V |
| Off gate below the on gate (off margin) | 1.23 V | 0.99 V | 1.49 V | 1.10 V | 1.16 V |
| Cascode VSD, LSB0 / LSB1 / LSB2, at full scale | 0.79 / 0.75 / 0.61 V | 0.52 / 0.47 / 0.32 V | 0.97 / 0.94 / 0.82 V | 0.31 / 0.28 / 0.30 V | 0.63 / 0.60 / 0.48 V |
| Cell currents LSB0 / LSB1 / LSB2 / dump | 0.253 / 0.504 / 1.011 / 0.251 uA | 0.251 / 0.500 / 1.004 / 0.250 uA | 0.256 / 0.508 / 1.016 / 0.251 uA | 0.255 / 0.507 / 1.008 / 0.249 uA | 0.254 / 0.505 / 1.010 / 0.249 uA |
| Settle to 0.125 uA at the carry, worst edge | 0.80 ns | 3.54 ns | 2.84 ns | 2.72 ns | 2.43 ns |
| Settle at the ends, worst edge | 10.3 ns | 5.3 ns | 16.3 ns | 15.8 ns | 16.1 ns |
| IOUT charge past an ideal step at the carry, worst | 0.39 fC | 0.38 fC | 0.42 fC | 0.46 fC | 0.50 fC |

The dump quarter gives the same figures as LSB0 with the outputs swapped. Every off switch sits
at least 0.11 V below source and leaks under 0.004 nA, far inside the 0.15 nA a switch that the
hot low-supply crossings allow. The slowest edge is a cell arriving at IOUT at 0 V while IOUTB is
at full scale, where CS must drop from its full-scale level.

## Whole circuit

Schematic bias, array and binary switch cells, Posvid's extracted switch cell and load, with the
other workers' bias and array of the working tree at the time of each run.

    signoff sim signoff/posvid10.toml linearity --corner fast_hot --samples 2 --out /tmp/h1/lin_fh -j 2
    signoff sim signoff/posvid10.toml step --corner tt,slow_cold,fast_hot --samples 2 --out /tmp/h1/step -j 2

| Row | Corner | Sample 1 | Sample 2 | Before (CI of 7b474f5) |
|---|---|---|---|---|
| dnl | fast_hot | 0.0697 LSB | 0.0814 LSB | 0.475 / 0.421 LSB |
| inl | fast_hot | 0.2516 LSB | 0.1709 LSB | 0.519 LSB worst |

The steps near both ends (codes 0 to 16 and 1007 to 1023) now lie within 0.971 to 1.064 LSB, and
the worst DNL has moved to codes 272 and 240 in the middle of the curve.

The step run above took a version of posvid10_bias whose array VBC went through a 21 kOhm resistor,
which another change replaced while the run was under way, so its glitch figures (4.18 to 6.25 pV·s)
belong to that bias. The same bench was therefore run on two copies of one snapshot of the tree,
one with posvid_switch and one with posvid10_lsb_switch in the binary cells, with the same command
and --out /tmp/h1/step_ref_nominal and /tmp/h1/step_new_nominal:

| Row, two samples | Corner | posvid_switch | posvid10_lsb_switch |
|---|---|---|---|
| carry_settle | tt | 5.84 to 16.07 ns | 6.94 to 7.64 ns |
| carry_settle | slow_cold | 7.94 to 8.73 ns | 9.52 to 11.03 ns |
| carry_settle | fast_hot | 23.51 to 23.81 ns | 4.45 to 4.56 ns |
| glitch | tt | 0.93 to 1.18 pV·s | 0.67 to 0.71 pV·s |
| glitch | slow_cold | 0.90 to 1.44 pV·s | 1.12 to 1.15 pV·s |
| glitch | fast_hot | 4.63 to 4.80 pV·s | 1.46 to 1.51 pV·s |

The bench's probed unary cell still has its gates cross at 0.09 to 0.16 V and its cascode keeps
0.58 V or more through the carry. The carry settles within 11.0 ns against 80, and the glitch meets its 2 pV·s at every
corner with the new cell on that snapshot.

Not run: the linearity at tt, the other transient benches (wake, walk, active, powerdown) and the
crossings' linearity runs with the new cell, and any extracted netlist of it, since it is not drawn.
