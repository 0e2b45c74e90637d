Crossing runs
=============

The sign-off corners pair slow process with cold, low supply and high resistors, and fast process
with hot, high supply and low resistors. The specification's ranges allow other crossings, and the
kit's resistor and capacitor corners are independent of its MOS corners, so every bench was run
once more at ten of them, outside CI. ``make crossings`` runs them with ``signoff sim`` on the
configuration crossings/crossings.toml, which takes the sign-off benches and rows and adds these
corners (fast_hot_low_res_high is a corner of signoff/posvid.toml, with rows of its own):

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
   * - fast_hot_low_res_high
     - ff
     - 1.62
     - 1.62
     - 125
     - high
   * - fast_hot_res_high
     - ff
     - 1.98
     - 1.98
     - 125
     - high
   * - slow_cold_res_low
     - ss
     - 1.62
     - 1.62
     - -40
     - low
   * - slow_hot_res_low
     - ss
     - 1.62
     - 1.62
     - 125
     - low

vdda_low_vddd_high and vdda_high_vddd_low put the supplies at opposite ends of their range, 0.36 V
apart, which is further than the 0.1 V that the pin table allows. The last four put the passives
against the transistors: fast devices under the highest output swing, slow ones under the lowest.
The powerdown bench runs at 125 C at every crossing, as its row asks. Each row that asks for
mismatch samples ran two fixed-seed samples at each crossing. A row that the configuration holds at
a temperature or supply of its own (crossing_slow_hot_inl at 125 C, crossing_fast_hot_low_inl at
1.62 V) ran at each crossing with that value in place of the crossing's.

Results
-------

Run: ``make crossings`` on 2026-12-25 on the tree of commit 77fbb44, whose switch pair has its body
on VDDA, and ``make crossings-record VARIANT=posvid``, which wrote the table below from its run
folders. Every figure comes from the whole core extracted (capacitance only), with the routes
between the blocks estimated from the floorplan, and the logic through d_cosim. Each cell is the
worst over the crossing's two samples and its nominal runs, those of the rows held at a temperature
or supply of their own among them, so that a printed figure such as code 0 at fast_hot_res_high
takes the run at 1.62 V. The model agreement, the walk and the supply sensitivity take the nominal
runs alone.

.. include:: posvid_crossings.rst

Every row of the specification holds at every crossing. The full scale, whose row is stated at
typical, is 0.50 to 0.73 V over the crossings, since the load's absolute value follows the resistor
corner and ``--corner`` applies it here too. Our own supply-sensitivity row misses at five
crossings, as it does at tt and slow_cold (signoff/pending lists the row, with the four attempts of
the design note on the bias's supply sensitivity).

At fast_hot_low_res_high, where the output swings highest while a cell on the low output holds its
CS least above it, INL is 0.0116 LSB and DNL 0.0010 LSB in the nominal run, and 0.239 and 0.072 LSB
over the two samples; code 0 sits at 0.0034 LSB, and each off switch leaks 0.053 nA into the other
output (the model's leakage table). At the other crossings each off switch leaks 0.003 to 0.006 nA.
The gates of the switch pair cross at up to 0.225 V (fast_cold_res_low) and 0.192 V
(slow_cold_high), above the 0.15 V that the plan asks at slow_cold; the carry still settles within
9.7 ns at every crossing, the glitch area outside the settled band is at most 0.13 pV·s, and the
cascode keeps at least 0.48 V of VSD through the carry, so this is recorded here and not listed.
The output held at zero through wake is at most 0.25 LSB (slow_hot_res_low).

ngspice reported 104 CPU minutes for the 50 linearity runs and 191 minutes of analysis time for
the 130 runs of the step, wake, walk, powerdown and active benches (36, 37, 64, 12 and 42); the
supply runs' time was not summed.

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
     - 0.208
     - 0.672
     - 0.098
     - 0.661
   * - fast_hot_low
     - 0.298
     - 0.350
     - 0.093
     - 0.546
   * - slow_hot_res_high
     - 0.278
     - 0.202
     - 0.103
     - 0.716
   * - fast_cold_res_low
     - 0.229
     - 0.839
     - 0.089
     - 0.504
   * - vdda_low_vddd_high
     - 0.241
     - 0.391
     - 0.090
     - 0.601
   * - vdda_high_vddd_low
     - 0.253
     - 0.726
     - 0.099
     - 0.601
   * - fast_hot_low_res_high
     - 0.295
     - 0.183
     - 0.093
     - 0.727
   * - fast_hot_res_high
     - 0.307
     - 0.533
     - 0.103
     - 0.728
   * - slow_cold_res_low
     - 0.196
     - 0.379
     - 0.089
     - 0.496
   * - slow_hot_res_low
     - 0.280
     - 0.339
     - 0.103
     - 0.538

These operating points come from the same run. The x8 sink's margin is that of the cascoded sink,
its VDS less its Vdsat, which the cascode sets and which does not follow VBP. Every stacked device
keeps at least 0.08 V above its Vdsat at every crossing; the cascode's least margin, 0.183 V, is at
fast_hot_low_res_high, where the supply is low and the output swings highest.

Posvid10
--------

``make crossings VARIANT=posvid10`` runs Posvid10's benches at the same ten crossings, on the
configuration crossings/crossings.toml with ``-D variant=posvid10``, with two fixed-seed samples
wherever a row asks for samples, and ``make crossings-record VARIANT=posvid10`` writes the table
below from the run folders. Each cell is the worst over the samples and nominal runs of that
crossing. Posvid10's array, bias and binary switch cells are schematics, and its unary switch
cells and load are Posvid's, extracted. The table comes from a run at the first six crossings only,
of the circuit before Posvid's switch pair took its body to VDDA; Posvid10 has not been run at the
four passives-against-transistors crossings, which signoff/pending lists.

.. include:: posvid10_crossings.rst
