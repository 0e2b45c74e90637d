# Posvid datasheet

Posvid is an 8-bit current-steering reference DAC for SKY130. It sets the voltage target of a buck
regulator: IOUT runs from 0 to about 0.6 V in 2.35 mV steps into the next stage's 2 pF. A segmented
array of PMOS cascode sources steers 255 uA between two res_high_po loads. The six MSBs are 63
unary cells of four units each, and the two LSBs are binary cells of one and two units. The unary
cells switch in a two-dimensional sequence that alternates between cells symmetric about the array
centre in both rows and columns, so that graded and symmetrical errors cancel in both directions.
Each cell has a deglitch driver whose gates cross low, so both switches are briefly on through every
transition. After power-down, a wake sequencer holds the output at code zero while the bias settles,
and raises READY on the 12th rising clock edge after PD falls, and a shunt in the load block holds
IOUT at VSS until then. Every analog block is drawn, and every figure below comes from the whole
core extracted.

```
 CODE[7:0], CLK, PD (VDDD)                IREF 10 uA, PD
          |                                     |
 +--------v-----------+                +--------v-----------+
 | posvid_logic       |                | posvid_bias        |
 | input latch, 2-D   |                | x8 mirror, master, |
 | decoder, 2nd latch,|--> READY       | VBC, VHOLD, clamps |
 | wake sequencer     |                +-----+--------+-----+
 +--------+-----------+                      | VBP    | VBC
          | D[64:0]                    +-----v--------v-----+
 +--------v-----------+    CS[64:0]    | posvid_array       |
 | posvid_switch x65  |<---------------| 16x16 units, 65    |
 | deglitch driver,   |                | lvt cascodes,      |
 | lvt switch pair    |                | dummy ring         |
 +----+----------+----+                +--------------------+
      | IOUT     | IOUTB
 +----v----------v----+
 | posvid_load        |--> IOUT (2 pF next stage), IOUTB
 | 2 x res_high_po,   |<-- READY
 | IOUT shunt         |
 +--------------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | Bias, array, drivers |
| VDDD | supply | as VDDA | Logic |
| VSS | ground | 0 | Ground and substrate |
| IREF | input | about 0.65 V | 10 uA sourced into the macro by the chip's reference |
| CLK | input | VDDD | Update clock, 10 MHz |
| PD | input | VDDD | Power down, active high, resets the logic asynchronously |
| CODE[7:0] | input | VDDD | Sampled on the rising CLK edge |
| READY | output | VDDD | Rises on the 12th rising CLK edge after PD falls |
| IOUT | output | 0 to 0.6 V | Reference voltage into the next stage |
| IOUTB | output | 0 to 0.6 V | Complement, into its own load |

## Operating conditions

| Condition | Value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VDDD | within 0.1 V of VDDA |
| Junction temperature | -40 to 125 C |
| IREF | 10 uA from a reference with a supply of its own |
| CLK | 10 MHz, edges of about 1 ns |
| IOUT load | 2 pF |

PD must be high while either supply ramps and until CLK runs. PD is the only reset of the logic, so
a supply that ramps with PD low leaves READY, the wake counter and the second latch at random, and
READY can then rise while the bias is still settling. The logic's reset test keeps that case as a
listed miss: from PD low and unknown state, all 66 outputs stay unknown on the synthesised netlist.

The reference's 10 uA is not counted in VDDA. In power-down the IREF clamp sinks it to VSS, so it
keeps flowing unless the chip turns its reference off. A reference that runs from VDDA would add
its 10 uA to the power-down current below.

## Supply sensitivity and leakage

The full scale at code 255 moves with VDDA by the supply-sensitivity row's figure in the table
below, the larger of its endpoint slope from 1.62 to 1.98 V and its steepest 60 mV step, in %/V of
the full scale at the corner's own VDDA. The x8 mirror in the bias is cascoded for it, and the row
of at most 0.3 %/V is met at fast_hot but not yet at tt and slow_cold, where the step from 1.62 to
1.68 V is steepest (design note on the bias's supply sensitivity).

The switch pair's body is on VDDA, so none of its junctions is forward biased at any level of the
two outputs. At 125 C and 1.62 V each off switch leaks 0.006 nA or less from its cell into the other
output at both hot low-supply crossings (ss with resistors high, ff with resistors low) and 0.053 nA
at ff with resistors high, so code 0 sits within 0.004 LSB of zero (the crossing runs of commit
77fbb44, extracted core, doc/crossings.rst). The model carries that leakage as a function of the
output's level.

The supplies were also run 0.36 V apart (1.62 V and 1.98 V either way) in the crossing runs, and
every row held there (doc/crossings.rst).

## Timing

A code is taken by the input latch on one rising edge and reaches the cells on the next, which is
the edge that the settling time counts from. For example, a code presented before edge 20 drives
IOUT from edge 21, and IOUT is within 0.5 LSB of its final value about 9 ns later.

When PD falls, every cell stays on IOUTB while the bias wakes, and READY rises on the 12th rising
edge after the fall. The first second-latch load comes on the same edge. A PD fall just before an
edge falls into the synchroniser's recovery window and gives READY on edge 13, never on an earlier
one. On the synthesised netlist with the flow's delays the window reaches 2.25 ns before the edge at
the slow corner and 1.25 ns at the fast one, and on the routed netlist with its delays 1.6 ns and
0.55 ns (logic and flow benches of the run named below). Benches drop PD in mid-cycle.

## Specification rows

Each figure is the least, the mean of the tt runs, and the greatest over tt, slow_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 125 C, low), with the fixed-seed
mismatch samples that the row asks for (4 for the static rows, 2 for the transient ones). "Extracted
core" means the four drawn blocks extracted with their capacitance, the routes between them
estimated from the floorplan, the logic through d_cosim and the kit's standard cells as their SPICE
netlists. The rows of the logic and its flow have no analog corner: the flow times the kit's
ss_100C_1v60 and ff_n40C_1v95 cell libraries. The held_at_zero, model_inl, supply-sensitivity and
crossing rows (the two hot low-supply crossings, and ff, 1.62 V, 125 C with the resistors high) are
our own. The others are the specification's. signoff's own table
marks the rows of the whole-circuit deck benches (step, wake, walk, powerdown, active, supply) "met
on the schematic", because the kit's sky130_fd_sc_hd__buf_1 cells at the logic interface are
simulated from the kit's SPICE netlist, which it counts as a schematic. Every Posvid block in those
rows is extracted.

| Row | Limit | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|---|
| Endpoint INL | at most 0.7 LSB | 0.1054 | 0.1689 | 0.2921 | LSB | extracted core |
| DNL | at most 0.4 LSB | 0.0699 | 0.0824 | 0.0981 | LSB | extracted core |
| Major-carry settling to 0.5 LSB | at most 80 ns | 6.529 | 7.223 | 9.092 | ns | extracted core |
| Midscale glitch area outside the band between the settled levels (stretch) | at most 2 pV*s | 0.0228 | 0.04005 | 0.0654 | pV*s | extracted core |
| Code 255 error 1.5 us after PD falls | at most 0.5 LSB | 0.0001 | 0.0004 | 0.0013 | LSB | extracted core |
| Clock edges from PD falling to READY | exactly 12 cycles | 12 | 12 | 12 | cycles | extracted core |
| IOUT held at zero from PD falling to READY | at most 0.5 LSB | 0.0599 | 0.06135 | 0.078 | LSB | extracted core |
| VDDA current in power-down, 125 C | at most 1 uA | 0.02983 | 0.04206 | 0.0802 | uA | extracted core |
| VDDA current, codes toggling 0 and 255 | at most 0.7 mA | 0.3736 | 0.3746 | 0.3756 | mA | extracted core |
| Code walk error, tt | at most 1 LSB | 0.0099 | 0.0099 | 0.0099 | LSB | extracted core |
| Code walk error, every corner | at most 1 LSB | 0.0038 | 0.0099 | 0.0262 | LSB | extracted core |
| IOUT at code 255, tt | 0.57 to 0.63 V | 0.6009 | 0.6009 | 0.6009 | V | extracted core |
| Model's worst INL less the transistors' | at most 0.1 LSB | 0 | 0.001175 | 0.0017 | LSB | model against extracted core |
| Model's worst INL, nominal, tt | at most 0.7 LSB | 0.002 | 0.002 | 0.002 | LSB | model |
| Full scale against VDDA, code 255 | at most 0.3 %/V | 0.2189 | 0.3239 | 0.5929 | %/V | extracted core |
| Endpoint INL, ss, 1.62 V, 125 C, resistors high | at most 0.7 LSB | 0.0086 | - | 0.0086 | LSB | extracted core |
| Model against transistors, ss, 1.62 V, 125 C, resistors high | at most 0.1 LSB | 0.0039 | - | 0.0039 | LSB | model against extracted core |
| Endpoint INL, ff, 1.62 V, 125 C, resistors low | at most 0.7 LSB | 0.0058 | - | 0.0058 | LSB | extracted core |
| Model against transistors, ff, 1.62 V, 125 C, resistors low | at most 0.1 LSB | 0.0015 | - | 0.0015 | LSB | model against extracted core |
| Endpoint INL, ff, 1.62 V, 125 C, resistors high | at most 0.7 LSB | 0.0116 | - | 0.0116 | LSB | extracted core |
| DNL, ff, 1.62 V, 125 C, resistors high | at most 0.4 LSB | 0.001 | - | 0.001 | LSB | extracted core |
| SFDR, 1 MHz tone at 10 MS/s (stretch) | at least 58 dBc | 67.4 | 67.4 | 67.4 | dBc | model |
| Logic bench failures | at most 0 | 0 | 0 | 0 |  | RTL and synthesised netlist |
| Unknown outputs after reset | at most 0 | 0 | 0 | 0 |  | RTL and synthesised netlist |
| Clock period of the flow | at most 100 ns | 100 | 100 | 100 | ns | routed logic |
| On-chip derate | at least 5 % | 5 | 5 | 5 | % | routed logic |
| Setup slack, slow | at least 0 ns | 2.479 | 2.479 | 2.479 | ns | routed logic |
| Hold slack, slow | at least 0 ns | 0.496 | 0.496 | 0.496 | ns | routed logic |
| Setup slack, fast | at least 0 ns | 3.785 | 3.785 | 3.785 | ns | routed logic |
| Hold slack, fast | at least 0 ns | 0.1067 | 0.1067 | 0.1067 | ns | routed logic |
| Routing violations | at most 0 | 0 | 0 | 0 |  | routed logic |

Every binding row of the specification is met, and so are both stretch rows. Of our own rows the
supply sensitivity is not met at tt and slow_cold and stands in signoff/pending, and the others are
met. The drawn core's own configuration judges the INL row again on the same extracted netlists,
with the same result, after DRC in Magic's full rules and the kit's KLayout deck, LVS by netgen and
extraction of all four blocks.

Run: `.ci/run` in a fresh clone of commit 27d96bd on 2026-12-25, with ../shared beside it and an
empty HOME; tools/datasheet_rows.py wrote the table from that run's folders. The macro's
configuration ended SIGNOFF OPEN on the one listed row and the drawn core's SIGNOFF PASS.

## Held at zero through wake

While the sequencer holds every cell on IOUTB after PD falls, the units wake and their current
charges every CS node, from near 0 V to about 0.55 V within some 15 ns, about 230 to 300 ns after
PD falls. The off IOUT switches couple part of that step into IOUT. The load block therefore
shunts IOUT to VSS with an nfet of W/L = 12/0.15 (three fingers) until READY rises. The excursion
that is left is the held_at_zero row above, and the wake plot below shows it. Once READY is high the shunt only
leaks, about 1.2 nA at fast_hot (0.0012 LSB, a hand operating point of the schematic).

## Power and area

| Figure | Value | From |
|---|---|---|
| VDDA power, codes toggling 0 and 255 at 10 MS/s, tt | 0.67 mW (0.375 mA at 1.8 V, the mean of the tt runs) | extracted core |
| posvid_array (units, cascode strip, dummy ring) | 18450 um², 129.2 um by 142.8 um | layout |
| posvid_bias | 10381 um², 85.1 um by 122.0 um | layout |
| posvid_switch, 65 cells | 5460 um², 8.4 um by 10.0 um each | layout |
| posvid_load | 196 um², 13.1 um by 14.9 um | layout |
| Routed logic | 10804 um² die, 3989 um² of cells (419 cells with taps) | routed logic |
| Macro, blocks and routing channels | 56922 um² (0.057 mm²), 210.2 um by 270.8 um | floorplan |

The floorplan (doc/floorplan.rst) is not drawn, so the macro's size and its routes are estimates
around drawn and signed-off blocks.

## Switching sequence

The sequence was compared on the real-number model with three reference sequences, each over
10,000 arrays with 0.58 % each of random, graded and symmetrical unit error (doc/sequence_study.rst,
made by `make study` with seed 1).

| Sequence | Mean worst INL (LSB) | 99th percentile (LSB) | Yield at 0.35 LSB |
|---|---|---|---|
| Ours, two-dimensional | 0.272 | 0.380 | 95.20 % |
| Two-dimensional hierarchical | 0.335 | 0.519 | 63.81 % |
| One-dimensional hierarchical | 0.581 | 0.832 | 10.77 % |
| One-dimensional conventional | 0.589 | 0.842 | 10.15 % |

With random error alone every sequence gives the same figures (mean 0.079 LSB), as expected, since
a sequence only reorders independent errors. What is left of ours comes from the symmetrical term,
which alone sets 0.257 LSB.

## Plots

INL and DNL against code on the extracted core, every corner and mismatch sample of the run named
above:

![INL and DNL](plots/linearity.png)

The major-carry step, 127 to 128 and back, at each corner:

![Carry step](plots/carry_step.png)

Wake with code 255 held, and IOUT held at zero until READY:

![Wake](plots/wake.png)

The model's output spectrum for a 998.5 kHz tone at 10 MS/s, at tt:

![Spectrum](plots/spectrum.png)

The drawn blocks (array, bias, switch cell, load):

![Array layout](posvid_array_layout.png)
![Bias layout](posvid_bias_layout.png)
![Switch cell layout](posvid_switch_layout.png)
![Load layout](posvid_load_layout.png)

tools/plot_datasheet.py writes the first four from a signoff run's folders (`make plots`), and
tools/plot_layout.py the block pictures (`make layout-picture`).

## Known limits

- A linearity run takes 1.4 to 4.5 CPU minutes at tt, 3.1 to 4.0 at slow_cold and 1.5 to 2.0 at
  fast_hot in the macro's configuration of the run named above, with eight runs at once. ngspice falls back to gmin stepping at
  49 to 118 of its 652 DC points at tt, 78 to 99 at slow_cold and 48 to 56 at fast_hot. The fallback
  depends on the solver's history in the session rather than on the circuit, and every point that
  falls back gives the same level (design note on the linearity sweep's gmin stepping).
