Posvid10 bias
=============

posvid10_bias is Posvid's bias scaled to Posvid10's larger VBP load. The 10 uA reference drives a
cascoded NMOS diode and a x28 sink into VBP, and a master of 280 array units (pfet_01v8 8/16, 1 uA
each, one 6/1 lvt array cascode per pair) returns that current on VBP. The master matches the
array unit for unit and at the same VSD, so every array unit carries IREF / 10. VBP then carries
about 365 pF of gate (256 array units, 280 master units and the hold unit), and the wake's time
constant is (1 + 256/280) times C/gm of one unit, about 150 ns at slow_cold.

A master of that size can settle VBP in time, but it can't slew it from VDDA, which took Posvid's
bias several microseconds. So VBP is not clamped to VDDA in power-down. A keeper holds it within a
few millivolts of its active level there, while VBC sits at VDDA and keeps the cascodes of the
array and the master off. At wake only the small-signal settle remains.

Ports
-----

The ports are Posvid's, in the same order. The wake path needs no new one.

+-------+-----------+-----------------------------------------------------------------------+
| Port  | Direction | Use                                                                   |
+=======+===========+=======================================================================+
| VDDA  | supply    | 1.62 to 1.98 V                                                        |
+-------+-----------+-----------------------------------------------------------------------+
| VSS   | supply    |                                                                       |
+-------+-----------+-----------------------------------------------------------------------+
| IREF  | input     | 10 uA from the chip's reference, into the pin, in both modes          |
+-------+-----------+-----------------------------------------------------------------------+
| PD    | input     | power-down, at VDDD's level                                           |
+-------+-----------+-----------------------------------------------------------------------+
| VBP   | output    | gate of the array's units                                             |
+-------+-----------+-----------------------------------------------------------------------+
| VBC   | output    | gate of the array's cascodes, VDDA in power-down                      |
+-------+-----------+-----------------------------------------------------------------------+
| VHOLD | output    | gate of the drivers' hold sinks, 25 nA each; VSS in power-down        |
+-------+-----------+-----------------------------------------------------------------------+

Mirror
------

The diode, the 28 sinks and the four VBC sinks are all nfet_01v8 10/1, so the x28 ratio is exact
by construction. They have Posvid's W/L at a quarter of its gate area, which lets the reference
charge their 33 gates (the IREF node) within 0.2 us. Their mismatch moves only the full scale. Each
device has Posvid's wide-swing cascode on its drain (10/0.5 here, so that VCN's load stays near
1 pF), with the diode's cascode holding the diode at the sinks' VDS. VCN comes from Posvid's 1.5/1
diode fed by one finger of the VBC diode.

VBC is Posvid's lvt diode at four times the current (40 uA), because the master's 140 cascodes
double its load. It comes down within about 0.1 us of the IREF node at wake.

One array unit feeds 40 copies of the drivers' hold sink, as in Posvid, so each of the 262 hold
sinks takes 25 nA. Since VBP now stays near its level in power-down, a pfet switch opens the hold
unit's drain there.

Power-down and the keeper
-------------------------

In power-down the reference keeps flowing, so it feeds the keeper. The mirror's gates (the IREF
node, ngate) are cut from the pin by an lvt pass device and held at VSS, and the pin's 10 uA flows
into ten 2/2 diode fingers. Four of the same fingers in series take 1/40 of it, 0.25 uA, through
four array units in series, which is the units' own current density. This keeper diode lives on
its own node, and one nfet switch joins it to VBP in power-down only. An nfet switch above the
master's cascodes opens the master's drain, because the master's lvt cascodes would otherwise
leak more than the keeper's current into VBP at fast_hot.

The keeper tracks the reference, so its level needs no trim. It draws nothing from VDDA but its
0.25 uA. doc/notes/posvid10-bias-keeper.md lists the faults that shaped it.

Results
-------

Every figure below is from the schematic, from these runs (CPU time is the whole command's):

- wake: ``signoff sim signoff/posvid10.toml bias_wake --corner tt,slow_cold,fast_hot --schematic -j 2``
  (55 CPU s for the three corners);
- wake with mismatch: ``... bias_wake --corner slow_cold --samples 2 --schematic`` (45 CPU s);
- power-down at 125 C: ``... bias_wake --corner slow_cold,tt --at temp=125 --schematic`` (36 CPU s);
- start-up: ``... bias_startup --corner tt,slow_cold,fast_hot --schematic -j 2`` (46 CPU s).

The wake bench (benches/blocks/posvid10_bias_wake.spice) loads VBP and VBC with posvid10_array,
every CS and CL node held at the code-1023 level (0.85 V, or 0.75 V below 1.7 V), Posvid10's 262
hold sinks on VHOLD, and 140 fF for VBP's grid and spine (700 um at 0.2 fF/um). IREF is 10 uA with
10 MOhm from its own supply, so the reference is 10.09 to 10.14 uA. PD is at VDDD, falls at 1 us,
and the settled value is the operating point with PD low. The residual is in LSB of code 1023:
the unit's gm/I at that operating point, times the residual, times 1023.

+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| Figure                                  | tt     | slow_cold | fast_hot | slow_cold,      | tt, 125 C       |
|                                         |        |           |          | 125 C           |                 |
+=========================================+========+===========+==========+=================+=================+
| residual_1200_lsb                       | 0.194  | 0.094     | 0.428    | 0.528           | 0.475           |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| residual_1500_lsb                       | 0.020  | 0.008     | 0.056    | 0.072           | 0.063           |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| time to 0.25 LSB after PD falls (ns)    | 1166   | 1082      | 1280     | 1312            | 1295            |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| IREF node within 1 % (ns)               | 160    | 169       | 164      | 185             | 172             |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| VBP in power-down against its level (mV)| +5.0   | +4.2      | -3.9     | +0.1            | -1.9            |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| bias power-down current (uA)            | 0.237  | 0.233     | 0.273    | 0.249           | 0.256           |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| array's own power-down current (uA)     | 0.007  | 0.004     | 4.01     | 0.143           | 0.794           |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| bias active current (uA)                | 339    | 336       | 341      | 336             | 339             |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| array current against 25.6 x IREF (%)   | -0.09  | -0.47     | +0.11    | -0.14           | +0.01           |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| unit VSD, master VSD (V)                | 0.476, | 0.399,    | 0.571,   | 0.547, 0.551    | 0.556, 0.558    |
|                                         | 0.479  | 0.405     | 0.570    |                 |                 |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| sink VDS, Vdsat (V)                     | 0.151, | 0.125,    | 0.182,   | 0.177, 0.125    | 0.180, 0.124    |
|                                         | 0.098  | 0.079     | 0.123    |                 |                 |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| sink cascode VDS, Vdsat (V)             | 0.368, | 0.128,    | 0.647,   | 0.270, 0.099    | 0.457, 0.097    |
|                                         | 0.074  | 0.060     | 0.095    |                 |                 |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+
| hold sink current (nA)                  | 25.4   | 25.1      | 25.6     | 25.2            | 25.4            |
+-----------------------------------------+--------+-----------+----------+-----------------+-----------------+

The two mismatch samples at slow_cold give 0.0073 and 0.0079 LSB at 1.5 us (0.091 and 0.097 at
1.2 us), a keeper error of 3.5 and 4.6 mV and an array current of +0.51 and -0.81 % against 25.6
times IREF.

The residual at 1.2 us is above 0.25 LSB at the hot corners. That is the time READY can come, not
the time the row is judged, and the whole-circuit wake bench should print its own figure there.

The start-up bench (benches/blocks/posvid10_bias_startup.spice) ramps VDDA from zero in 5 us with
PD low and the reference's supply rising from 8 to 9 us. Before the reference arrives (5.5 to
7.9 us) the array carries at most 0.003, 0.00002 and 0.026 uA and the bias at most 0.009, 0.004
and 0.045 uA at tt, slow_cold and fast_hot. At 15 us VBP is within 0.05 uV and the array current
within 0.00001 % of the static operating point at every corner, and the array reaches 99 % of its
current 1.91 to 1.95 us after the reference's supply starts to rise.

The bias has no loop other than the master's own diode connection through its cascodes, so it
has no stability bench. The second pole of that connection, at master_mid, lies about two decades
above the first (an estimate from that node's capacitance and the cascodes' gm, not simulated).

What misses
-----------

The macro's power-down row fails at 125 C, but not in the bias. With the units held on, only the
array's lvt cascodes block them, and at ff, 1.98 V, 125 C they leak 4.0 uA (tt at 125 C 0.79 uA),
against 1 uA for the whole macro. doc/notes/posvid10-array-powerdown-leakage.md has the figures
and the probe with regular-threshold cascodes (11 nA).

Size
----

The block has 558 devices and about 37,900 um² of gate, 35,840 um² of it in the master. At the
array's pitch (about 204 um² a unit position) the 285 PMOS units with a dummy ring take about
361 positions, so the drawn bias will be near 75,000 um², a little more than the array (estimate).
