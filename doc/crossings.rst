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

Run: ``make crossings`` on the tree of commit 3cde428 on 2026-12-23, with the repaired switch cell
and the cascoded bias, for the linearity and step benches and the wake at two crossings; the other
benches ran on 2026-12-23 on the tree of commit 862d9f2, whose circuit is the same, as ``signoff sim
crossings/crossings.toml BENCH --corner`` (the six crossings) ``--samples 2`` for BENCH = wake,
walk, powerdown, active and supply. Every figure comes from the whole core extracted (capacitance
only), with the routes between the blocks estimated from the floorplan, and the logic through
d_cosim. Each cell is the worst over the two samples; the model agreement, the walk and the supply
sensitivity also take the nominal run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - INL (LSB)
     - DNL (LSB)
     - Model agreement (LSB)
     - Code 0 (LSB)
     - Leakage a switch (nA)
     - Carry settle (ns)
     - Glitch (pV·s)
     - Gate crossing (V)
     - Wake error (LSB)
     - READY (cycles)
     - Held at zero (LSB)
   * - slow_cold_high
     - 0.249
     - 0.096
     - 0.0020
     - 0.0001
     - 0.001
     - 9.94
     - 0.367
     - 0.160
     - 0.0004
     - 12
     - 0.247
   * - fast_hot_low
     - 0.192
     - 0.065
     - 0.0081
     - 0.0063
     - 0.108
     - 9.06
     - 0.317
     - 0.105
     - 0.0019
     - 12
     - 0.421
   * - slow_hot_res_high
     - 0.183
     - 0.068
     - 0.0164
     - 0.0081
     - 0.147
     - 11.38
     - 0.415
     - 0.107
     - 0.0047
     - 12
     - 0.859
   * - fast_cold_res_low
     - 0.255
     - 0.098
     - 0.0018
     - 0.0001
     - 0.001
     - 7.24
     - 0.364
     - 0.151
     - 0.0002
     - 12
     - 0.219
   * - vdda_low_vddd_high
     - 0.218
     - 0.086
     - 0.0029
     - 0.0001
     - 0.001
     - 12.59
     - 0.209
     - 0.118
     - 0.0011
     - 12
     - 0.386
   * - vdda_high_vddd_low
     - 0.220
     - 0.086
     - 0.0024
     - 0.0001
     - 0.002
     - 9.41
     - 0.647
     - 0.137
     - 0.0011
     - 12
     - 0.260
   * - Limit
     - 0.7
     - 0.4
     - 0.1
     - 
     - 
     - 80
     - 2 (stretch)
     - 
     - 0.5
     - 12
     - 0.5

Every row holds at every crossing but one of our own: the output held at zero through wake
reached 0.82 and 0.86 LSB at slow_hot_res_high (ss, 1.62 V, 125 C, resistors high), against 0.5.
That crossing sees twice the coupled current of tt through a shunt of half again the resistance.
The shunt in posvid_load is now three fingers of 4/0.15 in place of one, and the same wake runs
(``signoff sim crossings/crossings.toml wake --corner slow_hot_res_high --samples 2`` on the
working tree after commit 0563c5e, extracted) give 0.307 to 0.321 LSB there; the three sign-off
corners give 0.104 to 0.114 LSB (design note on the wake's held excursion). The table above keeps
the run of the former shunt, and the other crossings were not run again with the new one. The model agreement, which missed at slow_hot_res_high before
(0.1436 LSB), is now at most 0.0164 LSB there, and code 0 sits at 0.0081 LSB at worst with at most
0.147 nA of leakage a switch (slow_hot_res_high, sample 1). The gates of the switch pair cross at
up to 0.160 V at slow_cold_high and 0.151 V at fast_cold_res_low, a little above the 0.15 V that
the plan asks at slow_cold. No row binds the crossing and the carry still settles within 12.6 ns
there, so it is recorded here and not listed.

The other benches of the same run:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Walk error (LSB)
     - Full scale (V)
     - Power-down at 125 C (uA)
     - Active (mA)
     - Supply sensitivity (%/V)
   * - slow_cold_high
     - 0.233
     - 0.6606
     - 0.0296
     - 0.378
     - 0.600
   * - fast_hot_low
     - 0.188
     - 0.5463
     - 0.0708
     - 0.379
     - 0.233
   * - slow_hot_res_high
     - 0.181
     - 0.7159
     - 0.0285
     - 0.375
     - 0.249
   * - fast_cold_res_low
     - 0.239
     - 0.5042
     - 0.0789
     - 0.380
     - 0.471
   * - vdda_low_vddd_high
     - 0.207
     - 0.6007
     - 0.0392
     - 0.374
     - 0.340
   * - vdda_high_vddd_low
     - 0.209
     - 0.6011
     - 0.0423
     - 0.383
     - 0.339
   * - Limit
     - 1.0
     - 0.57 to 0.63 at tt
     - 1.0
     - 0.7 at tt
     - 0.3

The full scale is the nominal run's. The supply sensitivity misses our own row of 0.3 %/V at four
crossings, as it does at tt and slow_cold (signoff/pending lists the row, with the four attempts
of the design note on the bias's supply sensitivity). The twelve wake runs took 19.6 CPU minutes,
the walk runs 33.8, the power-down runs 6.6, the active runs 22.5 and the supply runs 3.0.

The full scale is 0.50 to 0.72 V over the crossings. Its row is stated at typical, because the
load's absolute value follows the resistor corner, and ``--corner`` applies it here too.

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
     - 0.210
     - 0.777
     - 0.098
     - 0.661
   * - fast_hot_low
     - 0.298
     - 0.359
     - 0.093
     - 0.546
   * - slow_hot_res_high
     - 0.278
     - 0.211
     - 0.103
     - 0.716
   * - fast_cold_res_low
     - 0.230
     - 0.920
     - 0.089
     - 0.504
   * - vdda_low_vddd_high
     - 0.241
     - 0.416
     - 0.090
     - 0.601
   * - vdda_high_vddd_low
     - 0.254
     - 0.767
     - 0.099
     - 0.601

These operating points come from the same run on commit 3cde428. The x8 sink's margin is now that
of the cascoded sink, its VDS less its Vdsat, which the cascode sets and which no longer follows
VBP. Every stacked device keeps at least 0.08 V above its Vdsat at every crossing.

Posvid10
--------

``make crossings VARIANT=posvid10`` runs Posvid10's benches at the same six crossings, on the
configuration crossings/crossings.toml with ``-D variant=posvid10``, with two fixed-seed samples
wherever a row asks for samples, and ``make crossings-record`` writes the table below from the run
folders. Each cell is the worst over the samples and nominal runs of that crossing. Posvid10's
array, bias and binary switch cells are schematics, and its switch cells and load are Posvid's,
extracted.

.. include:: posvid10_crossings.rst
