Crossing runs
=============

The sign-off corners pair slow process with cold, low supply and high resistors, and fast process
with hot, high supply and low resistors. The specification's ranges allow other crossings, so every
bench was run once more at six of them, outside CI. ``make crossings`` runs them with
``signoff sim`` on the configuration crossings/crossings.toml, which takes the sign-off benches and
rows and adds these corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA (V)
     - VDDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.98
     - 1.98
     - -40
     - high
   * - fast_hot_low
     - ff
     - 1.62
     - 1.62
     - 125
     - low
   * - slow_hot_res_high
     - ss
     - 1.62
     - 1.62
     - 125
     - high
   * - fast_cold_res_low
     - ff
     - 1.98
     - 1.98
     - -40
     - low
   * - vdda_low_vddd_high
     - tt
     - 1.62
     - 1.98
     - 27
     - typical
   * - vdda_high_vddd_low
     - tt
     - 1.98
     - 1.62
     - 27
     - typical

The last two put the supplies at opposite ends of their range, 0.36 V apart, which is further
than the 0.1 V that the pin table allows. The powerdown bench runs at 125 C at every crossing, as
its row asks. Each row that asks for mismatch samples ran two fixed-seed samples at each crossing.

Results
-------

Run: ``make crossings`` in a fresh clone of commit 3a8eddc on 2026-12-22. Every figure comes from
the extracted array (capacitance only) with the bias, switches and loads as schematics, and the
logic through d_cosim. Each cell is the worst over the two samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - INL (LSB)
     - DNL (LSB)
     - Carry settle (ns)
     - Glitch (pV·s)
     - Wake error (LSB)
     - READY (cycles)
     - Walk error (LSB)
     - Power-down at 125 C (uA)
     - Active (mA)
   * - slow_cold_high
     - 0.244
     - 0.099
     - 8.74
     - 0.028
     - 0.0001
     - 12
     - 0.197
     - 0.021
     - 0.356
   * - fast_hot_low
     - 0.196
     - 0.084
     - 7.99
     - 0.110
     - 0.0003
     - 12
     - 0.175
     - 0.043
     - 0.361
   * - slow_hot_res_high
     - 0.192
     - 0.088
     - 10.13
     - 0.091
     - 0.0007
     - 12
     - 0.198
     - 0.020
     - 0.356
   * - fast_cold_res_low
     - 0.248
     - 0.100
     - 6.75
     - 0.039
     - 0.0000
     - 12
     - 0.201
     - 0.049
     - 0.359
   * - vdda_low_vddd_high
     - 0.216
     - 0.088
     - 10.78
     - 0.400
     - 0.0002
     - 12
     - 0.179
     - 0.027
     - 0.348
   * - vdda_high_vddd_low
     - 0.212
     - 0.087
     - 7.89
     - 0.137
     - 0.0002
     - 12
     - 0.175
     - 0.029
     - 0.366
   * - Specification's limit
     - 0.7
     - 0.4
     - 80
     - 2 (stretch)
     - 0.5
     - 12
     - 1
     - 1
     - 0.7

Every row that holds at every corner holds at every crossing. The bench signalled two things,
neither a failure of a block:

- The linearity bench leaves model_agreement without a figure, because the model is not built yet.
- The full scale is 0.49 to 0.71 V over the crossings. Its row is stated at typical, because the
  load's absolute value follows the resistor corner, and ``--corner`` applies it here too. The
  highest value, 0.709 V at slow_hot_res_high, is the case that the headroom table was sized for.

Headroom and the held excursion
-------------------------------

The headroom operating points (``signoff sim crossings/crossings.toml headroom --schematic``, part
of ``make crossings``) give each stacked device's VSD less its Vdsat, least over codes 4, 128 and
255. The held excursion is the largest IOUT while the sequencer holds the code at zero after PD
falls.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Unit margin (V)
     - Cascode margin (V)
     - x8 sink margin (V)
     - IOUT at 255 (V)
     - Held excursion (LSB)
   * - slow_cold_high
     - 0.194
     - 0.795
     - 0.567
     - 0.657
     - 2.99
   * - fast_hot_low
     - 0.286
     - 0.374
     - 0.388
     - 0.544
     - 1.03
   * - slow_hot_res_high
     - 0.267
     - 0.231
     - 0.361
     - 0.709
     - 1.68
   * - fast_cold_res_low
     - 0.214
     - 0.936
     - 0.592
     - 0.505
     - 2.65
   * - vdda_low_vddd_high
     - 0.231
     - 0.445
     - 0.282
     - 0.585
     - 2.36
   * - vdda_high_vddd_low
     - 0.238
     - 0.776
     - 0.637
     - 0.607
     - 2.36

The least cascode margin, 0.23 V, is at slow_hot_res_high with IOUT at its highest. The headroom
points come from the schematic of every block, because they probe devices inside the array.

No block stopped working and no row was missed at a crossing, so no crossing became a row of its
own.
