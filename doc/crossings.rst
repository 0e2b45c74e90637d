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

Run: ``make crossings`` on the tree of commit afff20a on 2026-12-23. Every figure comes from the
whole core extracted (capacitance only), with the routes between the blocks estimated from the
floorplan, and the logic through d_cosim. Each cell is the worst over the two samples, and the walk
error is the nominal run that its rows judge.

.. list-table::
   :header-rows: 1

   * - Crossing
     - INL (LSB)
     - DNL (LSB)
     - Model agreement (LSB)
     - Carry settle (ns)
     - Glitch (pV·s)
     - Wake error (LSB)
     - READY (cycles)
     - Held at zero (LSB)
     - Walk error (LSB)
     - Power-down at 125 C (uA)
     - Active (mA)
   * - slow_cold_high
     - 0.218
     - 0.098
     - 0.0011
     - 8.87
     - 0.239
     - 0.0001
     - 12
     - 0.322
     - 0.010
     - 0.020
     - 0.371
   * - fast_hot_low
     - 0.249
     - 0.088
     - 0.0987
     - 8.89
     - 0.272
     - 0.0001
     - 12
     - 0.225
     - 0.098
     - 0.042
     - 0.372
   * - slow_hot_res_high
     - 0.288
     - 0.097
     - 0.1436
     - 11.21
     - 0.291
     - 0.0002
     - 12
     - 0.349
     - 0.136
     - 0.019
     - 0.367
   * - fast_cold_res_low
     - 0.222
     - 0.099
     - 0.0035
     - 6.67
     - 0.220
     - 0.0000
     - 12
     - 0.290
     - 0.012
     - 0.048
     - 0.374
   * - vdda_low_vddd_high
     - 0.196
     - 0.088
     - 0.0020
     - 11.61
     - 0.141
     - 0.0001
     - 12
     - 0.378
     - 0.018
     - 0.026
     - 0.360
   * - vdda_high_vddd_low
     - 0.192
     - 0.086
     - 0.0042
     - 9.30
     - 0.462
     - 0.0001
     - 12
     - 0.326
     - 0.017
     - 0.028
     - 0.380
   * - Limit
     - 0.7
     - 0.4
     - 0.1
     - 80
     - 2 (stretch)
     - 0.5
     - 12
     - 0.5
     - 1
     - 1
     - 0.7

Every row that holds at every sign-off corner holds at every crossing but one. The model
agreement misses at slow_hot_res_high sample 1 (0.1436 LSB) and comes to 0.0987 LSB at
fast_hot_low sample 1. At 125 C and 1.62 V the array gives 254.7 uA with all cells on one output,
0.75 % more than the 252.8 uA that the one-hot runs sum to, and the model, which is built from
those one-hot currents and a linear output conductance, leaves the difference out. The transistor
rows themselves hold there (INL 0.288 LSB). The case is listed in signoff/pending until the model
takes it in.

The full scale is 0.50 to 0.71 V over the crossings. Its row is stated at typical, because the
load's absolute value follows the resistor corner, and ``--corner`` applies it here too. The
highest value, 0.709 V at slow_hot_res_high, is the case that the headroom table was sized for.

Headroom
--------

The headroom operating points (``signoff sim crossings/crossings.toml headroom --schematic``, part
of ``make crossings``) give each stacked device's VSD less its Vdsat, least over codes 4, 128 and
255. They run on the schematics, since their probes name devices.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Unit margin (V)
     - Cascode margin (V)
     - x8 sink margin (V)
     - IOUT at 255 (V)
   * - slow_cold_high
     - 0.194
     - 0.795
     - 0.567
     - 0.657
   * - fast_hot_low
     - 0.286
     - 0.374
     - 0.388
     - 0.544
   * - slow_hot_res_high
     - 0.267
     - 0.231
     - 0.361
     - 0.709
   * - fast_cold_res_low
     - 0.214
     - 0.936
     - 0.592
     - 0.505
   * - vdda_low_vddd_high
     - 0.231
     - 0.445
     - 0.282
     - 0.585
   * - vdda_high_vddd_low
     - 0.238
     - 0.776
     - 0.637
     - 0.607

Every stacked device keeps at least 0.19 V above its Vdsat at every crossing.
