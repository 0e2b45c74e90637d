# Posvid datasheet

Posvid is an 8-bit current-steering reference DAC for SKY130. It sets the voltage target of a buck
regulator: IOUT runs from 0 to about 0.6 V in 2.35 mV steps into the next stage's 2 pF. A segmented
array of PMOS cascode sources steers 255 uA between two res_high_po loads. The six MSBs are 63
unary cells of four units each, and the two LSBs are binary cells of one and two units. The unary
cells switch in a two-dimensional sequence that alternates between cells symmetric about the array
centre in both rows and columns, so that graded and symmetrical errors cancel in both directions.
Each cell has a deglitch driver whose gates cross low, so both switches are briefly on through every
transition. After power-down, a wake sequencer holds the output at code zero while the bias settles,
and raises READY on the 12th rising clock edge after PD falls.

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
 | lvt switch pair    |                | dummy ring (drawn) |
 +----+----------+----+                +--------------------+
      | IOUT     | IOUTB
 +----v----------v----+
 | posvid_load        |--> IOUT (2 pF next stage), IOUTB
 | 2 x res_high_po    |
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
array" means the drawn array extracted with its capacitance, with the bias, switches and loads as
schematics with junction areas and estimated wire loads, and the logic through d_cosim. The rows of
the logic and its flow have no analog corner: the flow times the kit's ss_100C_1v60 and
ff_n40C_1v95 cell libraries.

| Row | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|
| Endpoint INL | 0.1147 | 0.2046 | 0.3727 | LSB | extracted array |
| DNL | 0.0617 | 0.09797 | 0.1698 | LSB | extracted array |
| Major-carry settling to 0.5 LSB | 7.383 | 7.67 | 8.865 | ns | extracted array |
| Midscale glitch area (stretch) | 0.0032 | 0.0413 | 0.1384 | pV*s | extracted array |
| Code 255 error 1.5 us after PD falls | 0.0001 | 0.0002 | 0.0002 | LSB | extracted array |
| Clock edges from PD falling to READY | 12 | 12 | 12 | cycles | extracted array |
| VDDA current in power-down, 125 C | 0.02025 | 0.02781 | 0.04898 | uA | extracted array |
| VDDA current, codes toggling 0 and 255 | 0.3538 | 0.3547 | 0.3556 | mA | extracted array |
| Code walk error, tt | 0.0233 | 0.0233 | 0.0233 | LSB | extracted array |
| Code walk error, every corner | 0.0109 | 0.0233 | 0.0282 | LSB | extracted array |
| IOUT at code 255, tt | 0.5965 | 0.5965 | 0.5965 | V | extracted array |
| Model's worst INL less the transistors' | 0.0002 | 0.000975 | 0.018 | LSB | model against extracted array |
| SFDR, 1 MHz tone at 10 MS/s (stretch) | 67.4 | 67.4 | 67.4 | dBc | model |
| Logic bench failures | 0 | 0 | 0 |  | RTL and synthesised netlist |
| Unknown outputs after reset | 0 | 0 | 0 |  | RTL and synthesised netlist |
| Clock period of the flow | 100 | 100 | 100 | ns | routed logic |
| On-chip derate | 5 | 5 | 5 | % | routed logic |
| Setup slack, slow | 2.479 | 2.479 | 2.479 | ns | routed logic |
| Hold slack, slow | 0.496 | 0.496 | 0.496 | ns | routed logic |
| Setup slack, fast | 3.785 | 3.785 | 3.785 | ns | routed logic |
| Hold slack, fast | 0.1067 | 0.1067 | 0.1067 | ns | routed logic |
| Routing violations | 0 | 0 | 0 |  | routed logic |

Every binding row is met, and so are both stretch rows. The limits are the specification's: INL at
most 0.7 LSB, DNL at most 0.4 LSB, settling within 80 ns, wake within 0.5 LSB at 1.5 us, READY on
exactly 12 edges, power-down under 1 uA at 125 C, active current under 0.7 mA at typical, model
agreement within 0.1 LSB, glitch under 2 pV·s and SFDR above 58 dBc. The function rows allow 1 LSB
of walk error, and the full scale must lie between 0.57 and 0.63 V at tt.

The drawn array's own sign-off configuration gives the same INL with the array extracted, and
passes DRC in Magic's full rules and the kit's KLayout deck, LVS and extraction. signoff leaves its
INL row open, because its analog kind asks for a layout of every block that the linearity bench
simulates, and the bias, switches and loads are schematics by design.

Run: `.ci/run` in a fresh clone of commit ffe12ab on 2026-12-23, the same run as the README's
results table, for every row; tools/datasheet_rows.py wrote the table from that run's folders. It
ended with the macro's configuration SIGNOFF PASS and the drawn array's SIGNOFF OPEN on its INL
row, described above. The later CI runs on d055f95 (documents, plots and the CPU-time script) and
d8c4e23 (one helper for the Icarus runs) gave the same figure in every row and sample.

## Held-at-zero excursion at wake

The sequencer holds every cell on IOUTB from PD's fall to READY, but IOUT is not exactly at zero
all that time. About 230 to 290 ns after PD falls, the cascodes turn on as VBC falls, and every CS
node rises from near 0 V to about 0.56 V within some 15 ns. That edge reaches IOUT through the off
IOUT switches, whose wells sit on CS. IOUT rises by up to 3.05 LSB (7.2 mV) at slow_cold, 2.36 LSB
at tt and 1.03 LSB at fast_hot for about 15 ns, then returns to zero well before READY. The wake
plot below shows it. The regulator's loop filters a pulse this short, but a rail that is woken at
its lowest target sees it.

## Power and area

| Figure | Value | From |
|---|---|---|
| VDDA power, codes toggling 0 and 255 at 10 MS/s, tt | 0.64 mW (0.355 mA at 1.8 V) | extracted array |
| VDDA current in power-down at 125 C | 0.049 uA at most | extracted array |
| Drawn array (units, cascode strip, dummy ring) | 18450 um², 129.2 um by 142.8 um | layout |
| Routed logic | 10804 um² die, 3989 um² of cells (419 cells with taps) | routed logic |

The bias, the 65 switch cells and the loads are not drawn yet, so the macro's total area is not
known.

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

INL and DNL against code on the extracted array, every corner and mismatch sample of the run named
above:

![INL and DNL](plots/linearity.png)

The major-carry step, 127 to 128 and back, at each corner:

![Carry step](plots/carry_step.png)

Wake with code 255 held, and the held-at-zero excursion:

![Wake](plots/wake.png)

The model's output spectrum for a 998.5 kHz tone at 10 MS/s, at tt:

![Spectrum](plots/spectrum.png)

The drawn array:

![Array layout](posvid_array_layout.png)

tools/plot_datasheet.py writes the first four from a signoff run's folders (`make plots`), and
tools/plot_layout.py the last (`make layout-picture`).

## Known limits

- The switch wells sit on CS for headroom. Hot and near full scale, the off IOUT switch's drain
  junction to its well is then forward biased by up to 0.47 V (ss, 1.62 V, 125 C), which takes
  20 to 45 nA from IOUT. The INL figures include it.
- A linearity run takes 2.2 to 2.6 CPU minutes at tt and 2.9 to 3.6 at slow_cold in CI, against a
  budget of 2.5 at tt, because ngspice falls back to gmin stepping at 53 to 66 (tt) and 97 to 111
  (slow_cold) of its 332 DC points (doc/notes/linearity-gmin-stepping.md). At fast_hot, with 4 to 9
  such points, a run takes 0.9 to 1.1 minutes.
