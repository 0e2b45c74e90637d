# Switch cell: the off switch leaked at hot and low supply

## Symptom

At ss, 1.62 V, 125 C with the resistors high, code 0 sat at 0.66 mV (0.24 LSB) instead of near
zero, and turning the 63 unary cells on in index order bowed IOUT by +0.16 and -0.12 LSB while IOUT
plus IOUTB stayed constant within 0.06 mV. The model, which took the leakage as one constant, missed
the transistors' INL by 0.144 LSB there. Posvid10 uses the same cell 131 times with a quarter of
Posvid's LSB, where the same leakage would leave about 2.4 LSB at code 0.

## Cause

The off switch's source is its cell's CS node, which follows the output that the cell steers to,
up to 0.74 V at that crossing. The driver's high level is VDDA less a follower's threshold, pinned by
the 0.1 uA hold sink, so the off gate stood at 0.90 V, only 0.17 V above CS. Each lvt switch then
leaked about 4.7 nA. At ff, 1.62 V, 125 C the gate already stood 0.4 V above CS and still leaked
3.2 nA, so a gate margin alone is no bound. The bound is per switch, at most 0.15 nA at both
crossings, which is 0.01 LSB of Posvid and 0.08 LSB of Posvid10 at code 0.

## Fix

Both followers are now nfet_01v8_lvt of the same W/L (0.42/0.5), and the bias block feeds its one
hold unit (1 uA) into 40 hold diodes in place of 10, so each hold sink takes about 25 to 29 nA. The
lower threshold and the smaller hold current together lift the off gate by about 0.2 V. Cutting the
hold alone far enough (to about 1.3 nA) would slow the off gate's approach to its level to 0.3 us or
more, longer than a code period, and give back the creep fix of the hold sink (design note on the
off gate's hold).

We chose the sizes from single-cell operating points run by hand on the schematic before the block
bench was written (nominal, signoff's start-up file, a 4 uA cell on IOUTB at the corner's full
scale, IOUT held at 0 V):

| Follower, hold a sink | ss, 1.62 V, 125 C, 0.72 V (nA) | ff, 1.62 V, 125 C, 0.56 V (nA) |
|---|---|---|
| nfet_01v8, 106 nA (landed before) | 4.67 | 3.77 |
| nfet_01v8_lvt L = 0.5, 56 nA | 0.209 | 0.194 |
| nfet_01v8_lvt L = 0.5, 37 nA | 0.153 | 0.142 |
| nfet_01v8_lvt L = 0.5, 23 nA | 0.106 | 0.099 |
| nfet_01v8_lvt L = 1, 23 nA | 0.117 | 0.127 |
| nfet_01v8_lvt L = 0.3, 23 nA | 0.138 | 0.092 |

A wider diode in place of more diodes does not give the ratio: four times the width gave 32 to
44 nA a sink, because the narrow sink and the wide diode differ in threshold. Shorter diodes are
worse still. So the ratio comes from 40 copies of the sink itself.

The hold must stay fast enough. In the switch cell's step bench (benches/blocks/switch_step.spice,
run by hand at each corner with VBP and VBC set for it) the off gate now sits at 0.99 V at slow_cold, 1.23 V at tt and 1.49 V at fast_hot before each edge,
and holds there over the whole 100 ns period. The gates cross at 0.085 V or below, against 0.15 V,
and the carry settles as before (10.5 ns at tt).

`make switch-leak` runs the committed block bench (benches/blocks/switch_off_leak.spice) on the
schematic, with the bias block's own hold line (run on the tree of commit 68034e8):

| Where | Full scale (V) | Off gate above CS (V) | Leakage a switch (nA) |
|---|---|---|---|
| slow_cold | 0.66 | 0.27 | 0.0014 |
| ss, 1.62 V, 125 C | 0.72 | 0.36 | 0.127 |
| ff, 1.62 V, 125 C | 0.56 | 0.58 | 0.116 |

The linearity bench prints the code-0 level (zero_lsb), the off gate's margin above CS at code 255
(off_gate_margin_v) and the model's per-switch leakage (model_leak_na). The model now carries the
leakage as a function of the steered output's level (README, section Model).
