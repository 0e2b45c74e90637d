Posvid10 block benches
======================

Posvid10's array is sized from two block benches of transistors with the kit's mismatch, run
before the array is generated. The first measures the spread of single units, which sets the unit
size. The second measures the binary position (7,15), where one unit is split four ways by lvt
cascodes, and sets the size of those cascodes. Both are plain decks run by signoff on the
schematic, and every device is its own instance, so each takes its own mismatch draw.

The result tables come from these two runs, on the schematic, with signoff's two fixed-seed
mismatch samples at each corner. Figures from any other run are named where they appear.

.. code-block:: text

   signoff sim signoff/posvid10.toml unit_match --corner tt,slow_cold --samples 2 --schematic
   signoff sim signoff/posvid10.toml split_match --corner slow_cold --samples 2 --schematic

Unit matching
-------------

The bench (benches/blocks/posvid10_unit_match.spice) holds three candidates side by side, with
200 separate units each. Every unit has its source and body at VDDA and its drain held 0.45 V
below it by a voltage source, which is the unit's operating point in the array. The units of one
candidate share a gate, driven from a diode-connected master of 32 units of the same size fed
with 32 uA, so the mean unit current stays near 1 uA at every corner. A controlled source puts the
gates of all three candidates below their masters by a step, and a DC sweep of that step over
-0.5, 0 and +0.5 mV gives gm from the central difference.

For each candidate the bench prints sigma(I)/I over the 200 units at zero step, the mean current
and gm/I:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Figures
     - Gate area (um²)
   * - Posvid's unit, 2.5/5
     - posvid_unit_sigma_pct, posvid_unit_mean_ua, posvid_unit_gm_over_i
     - 12.5
   * - Planned Posvid10 unit, 8/16
     - unit_sigma_pct, unit_mean_ua, unit_gm_over_i
     - 128
   * - Larger candidate, 9/18
     - large_unit_sigma_pct, large_unit_mean_ua, large_unit_gm_over_i
     - 162

All three keep Posvid's current density (W/L = 0.5), so the unit's VSD need and the array's
headroom do not change.

Results, samples 1 and 2 of each corner:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Corner
     - sigma(I)/I (%)
     - Mean current (uA)
     - gm/I (1/V)
   * - 2.5/5
     - tt
     - 1.474, 1.359
     - 0.994, 0.995
     - 7.73, 7.72
   * - 2.5/5
     - slow_cold
     - 1.657, 1.527
     - 0.993, 0.995
     - 8.76, 8.75
   * - 8/16
     - tt
     - 0.435, 0.448
     - 0.980, 0.981
     - 7.85, 7.84
   * - 8/16
     - slow_cold
     - 0.495, 0.510
     - 0.976, 0.977
     - 8.99, 8.99
   * - 9/18
     - tt
     - 0.346, 0.366
     - 0.981, 0.981
     - 7.84, 7.84
   * - 9/18
     - slow_cold
     - 0.394, 0.417
     - 0.977, 0.976
     - 8.99, 8.99

Posvid's unit repeats the figures that the plan was sized from (1.42 % at tt and 1.60 % at
slow_cold). The mean current sits 2 to 2.5 % under 1 uA for the two larger units, because each
master runs at a VSD of its own VSG (1.28 V at tt) and the long units still lose about 2 %/V of
current below that (2.2 %/V from the 8/16 unit's gds in a hand operating point of the tt deck).
The offset is common to all units, so it moves only the full scale.

A 2 uA unary cell is a pair of units, and 0.35 % for the pair needs about 0.5 % a unit. The 8/16
unit sits exactly on that bound at slow_cold (0.495 and 0.510 %), with no margin for the
estimate's own spread, which is about 5 % of sigma with 200 units. The 9/18 unit gives 0.39 to
0.42 % there, so 0.28 to 0.29 % a pair, but it costs 27 % more gate area than 8/16, so the array
grows in both directions by about 13 % and VBP carries 27 % more gate capacitance (about 0.86 pF a
unit in place of 0.68 pF, scaled by area, not simulated). That capacitance sets the wake's time
constant, and the wake bias (doc/posvid10_bias.rst) was sized for 8/16. The first whole circuit
therefore keeps 8/16 in the array, the master, the keeper and the hold unit, and the choice
between the two is taken with the corners and the mismatch runs, where the inl rows at slow_cold
show whether 8/16's margin is enough. The split bench below ran with 9/18 units; the split's
figures are set by the cascodes' thresholds, not by the unit's size.

A further run with six samples at slow_cold (not part of the table) averaged 1.49 % for 2.5/5,
0.498 % for 8/16 and 0.414 % for 9/18. The step from 8/16 to 9/18 is larger than the square root
of the area ratio would give (0.44 %), so 9/18's figure should not be scaled to other sizes.

Binary split
------------

The bench (benches/blocks/posvid10_split_match.spice) holds 60 mismatch groups, so the two
samples give 120. Each group is the binary part of position (7,15):

* the split unit (9/18), whose drain feeds four equal lvt cascodes with a common gate on VBC; two
  cascode drains go to LSB1, one to LSB0 and one to CLD,
* LSB2's own unit (9/18) with one lvt cascode of 3/1, the density of a unary cell's 6/1 at 2 uA.

Every output is held at CS = 0.75 V, the switch cell's source level at slow_cold, through its own
ammeter. The units' gate comes from a diode master of 32 units of 9/18 fed with 32 uA. VBC comes
from Posvid's bias (spice/posvid_bias.spice, included by the deck) with 10 uA from an ideal source
into IREF and PD low, so it follows the corner and carries the bias's own mismatch (0.405 and
0.411 V in the two samples). Posvid's own VBP is not used, because its master of 2.5/5 units sets
a 9/18 unit near 0.77 uA at slow_cold.

The group's LSB is a quarter of its split unit's current. Within a group, codes 0 to 7 weight
LSB0, LSB1 and LSB2 by 1, 2 and 4, so the steps are LSB0 (every even to odd code), LSB1 - LSB0
(1 to 2 and 5 to 6) and LSB2 - LSB1 - LSB0 (3 to 4). The worst step error is the largest
``|step - 1 LSB|`` over those steps and over the groups.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lsb1_sigma_pct, lsb0_sigma_pct
     - Spread of the LSB1 and LSB0 currents over the groups, in percent of 0.5 and 0.25 uA
   * - lsb1_ratio_sigma_pct, lsb0_ratio_sigma_pct
     - Spread of LSB1 and LSB0 as fractions of their own split unit, in percent of 1/2 and 1/4
   * - binary_step_error_lsb
     - Worst binary step error over the groups, in the group's LSB
   * - groups_over_0p4
     - Groups with a step error above 0.4 LSB
   * - split_cascode_vsd_min_v, split_unit_vsd_min_v
     - Smallest VSD of the split cascodes and of the split unit over the groups
   * - lsb2_cascode_vsd_min_v
     - Smallest VSD of LSB2's cascode
   * - split_unit_mean_ua, lsb2_mean_ua, lsb1_mean_ua, lsb0_mean_ua, vbp_v, vbc_v
     - Mean currents and the two gate levels

With the chosen split cascodes of W/L = 12/4, at slow_cold, samples 1 and 2:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1
     - Sample 2
   * - lsb1_sigma_pct (%)
     - 1.70
     - 1.68
   * - lsb0_sigma_pct (%)
     - 2.69
     - 2.08
   * - lsb1_ratio_sigma_pct (%)
     - 1.58
     - 1.67
   * - lsb0_ratio_sigma_pct (%)
     - 2.74
     - 2.11
   * - binary_step_error_lsb
     - 0.114
     - 0.118
   * - groups_over_0p4
     - 0
     - 0
   * - split_cascode_vsd_min_v (V)
     - 0.437
     - 0.433
   * - split_unit_vsd_min_v (V)
     - 0.430
     - 0.435
   * - lsb2_cascode_vsd_min_v (V)
     - 0.473
     - 0.470
   * - split_unit_mean_ua, lsb2_mean_ua (uA)
     - 0.977, 0.976
     - 0.978, 0.975

The plan's starting point, 12/1, meets the step but not the headroom. Each split cascode carries a
quarter of a microampere, a sixteenth of the unary cascode's density, so its VSG is small and the
shared drain sits low, which leaves the cascodes 0.37 V at CS = 0.75 V against the 0.4 V they
need. A longer cascode raises its VSG and the shared drain with it, and its larger area also cuts
the threshold spread. The same bench, with only the split cascodes changed, gave at slow_cold
(sample 1, then sample 2; VSD is the smallest over the group):

.. list-table::
   :header-rows: 1

   * - Split cascode W/L
     - Worst step (LSB)
     - Groups over 0.4 LSB
     - Cascode VSD (V)
     - Split unit VSD (V)
   * - 0.75/1
     - 0.664, 0.711
     - 15, 12
     - 0.449, 0.447
     - 0.399, 0.403
   * - 3/1
     - 0.424, 0.454
     - 2, 2
     - 0.414, 0.411
     - 0.445, 0.449
   * - 12/1
     - 0.229, 0.244
     - 0, 0
     - 0.376, 0.373
     - 0.488, 0.492
   * - 12/2
     - 0.164, 0.175
     - 0, 0
     - 0.418, 0.414
     - 0.448, 0.453
   * - 12/4 (chosen)
     - 0.114, 0.118
     - 0, 0
     - 0.437, 0.433
     - 0.430, 0.435
   * - 6/8
     - 0.098, 0.092
     - 0, 0
     - 0.504, 0.500
     - 0.363, 0.367

The narrow cascodes repeat the plan's trend (9 of 60 groups over 0.4 LSB at 0.75 um, one at
3 um). We choose 12/4, which keeps 0.43 V or more on both the split cascodes and the split unit at
slow_cold and halves the worst step of 12/1. 6/8 matches a little better but takes the unit
down to 0.36 V, below the 0.40 V of LSB2's unit, which sits as a unary cell's units do. With
12/4, the split unit and LSB2's unit differ by 0.2 to 0.35 % in current, which is about 0.01 LSB
on the 3 to 4 step.

The headroom figures are for slow_cold alone, the corner with the least headroom. The split
bench was not run at tt or fast_hot.

The array no longer uses these cascodes. To cut its power-down leakage, the unary cascodes became
lvt 2/4 and LSB2's lvt 1/4, and VBC moved about 0.24 V lower, where the lvt 12/4 split cascodes
left only 0.02 V of VSD at ss, 1.62 V, 125 C. The split cascodes are now pfet_01v8 12/1, whose VSG
stays within 0.1 V of the unary cascode's over the corners
(doc/notes/posvid10-array-powerdown-leakage.md). This bench keeps its own lvt devices and was not
rerun with them; pfet_01v8's smaller threshold spread should make the split at least as good, and
the dnl row of the linearity bench is the check.
