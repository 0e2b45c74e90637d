Posvid10 bias
=============

posvid10_bias is Posvid's bias scaled to Posvid10's larger VBP load. The 10 uA reference drives a
cascoded NMOS diode and a x28 sink into VBP, and a master of 280 array units (pfet_01v8 8/16, 1 uA
each, one 2/4 lvt array cascode per pair) returns that current on VBP. The master matches the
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

The cascode gate has two nodes. vbc_bias is an lvt diode of four 0.42/1.1 fingers at 40 uA and
drives the master's 140 cascodes and VCN's feed; it comes down within about 0.1 us of the IREF
node at wake. The narrow fingers run in strong inversion, so their VSG clears that of the 2/4
cascodes by the units' VSD, 0.42 V at slow_cold and 0.50 V at fast_hot. The array's VBC is an
nfet follower of vbc_bias (10/1 at 20 uA, gate on a 5/1 level shifter fed by one VBC finger) with
20 uA of sinks and 10 pF of nfet gate capacitors. The follower stays off until the line reaches
vbc_bias, so at wake the array's cascodes open at about 2 mV/ns while the master already runs.
Released at once, the 131 cells dumped their drains' charge into CS and IOUTB together and lifted
IOUT by up to 8 LSB while the code was held at zero (doc/notes/posvid10-wake-held-excursion.md).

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
leak more than the keeper's current into VBP at fast_hot. Both cascode gates are clamped to VDDA,
and the array's cascodes then block the units' current. At ff, 1.98 V, 125 C each 2/4 cascode leaks
about 3 nA there, where the 6/1 cascodes of the first cut leaked 40 nA
(doc/notes/posvid10-array-powerdown-leakage.md).

The keeper tracks the reference, so its level needs no trim. It draws nothing from VDDA but its
0.25 uA. doc/notes/posvid10-bias-keeper.md lists the faults that shaped it.

Results
-------

Every figure below is from the schematic, from these runs:

- wake: ``signoff sim signoff/posvid10.toml bias_wake --corner tt,slow_cold,fast_hot --schematic -j 2``;
- start-up: ``signoff sim signoff/posvid10.toml bias_startup --corner tt,slow_cold,fast_hot --schematic -j 2``.

The mismatch samples and the 125 C runs of the first cut were not repeated with the present
circuit.

The wake bench (benches/blocks/posvid10_bias_wake.spice) loads VBP and VBC with posvid10_array,
every CS and CL node held at the code-1023 level (0.85 V, or 0.75 V below 1.7 V), Posvid10's 262
hold sinks on VHOLD, and 140 fF for VBP's grid and spine (700 um at 0.2 fF/um). IREF is 10 uA with
10 MOhm from its own supply, so the reference is 10.09 to 10.14 uA. PD is at VDDD, falls at 1 us,
and the settled value is the operating point with PD low. The residual is in LSB of code 1023:
the unit's gm/I at that operating point, times the residual, times 1023.

+-----------------------------------------+---------+-----------+----------+
| Figure                                  | tt      | slow_cold | fast_hot |
+=========================================+=========+===========+==========+
| residual_1200_lsb                       | 1.403   | 0.539     | 1.872    |
+-----------------------------------------+---------+-----------+----------+
| residual_1500_lsb                       | 0.139   | 0.042     | 0.232    |
+-----------------------------------------+---------+-----------+----------+
| time to 0.25 LSB after PD falls (ns)    | 1424    | 1290      | 1489     |
+-----------------------------------------+---------+-----------+----------+
| IREF node within 1 % (ns)               | 183     | 200       | 187      |
+-----------------------------------------+---------+-----------+----------+
| VBP in power-down against its level (mV)| +5.2    | +4.1      | -3.6     |
+-----------------------------------------+---------+-----------+----------+
| bias power-down current (uA)            | 0.237   | 0.233     | 0.266    |
+-----------------------------------------+---------+-----------+----------+
| array's own power-down current (uA)     | 0.005   | 0.004     | 0.330    |
+-----------------------------------------+---------+-----------+----------+
| bias active current (uA)                | 370     | 362       | 373      |
+-----------------------------------------+---------+-----------+----------+
| array current against 25.6 x IREF (%)   | -0.09   | -0.53     | +0.15    |
+-----------------------------------------+---------+-----------+----------+
| unit VSD, master VSD (V)                | 0.434,  | 0.420,    | 0.496,   |
|                                         | 0.435   | 0.426     | 0.481    |
+-----------------------------------------+---------+-----------+----------+
| array VBC against vbc_bias (mV)         | -1.9    | +4.7      | -15.6    |
+-----------------------------------------+---------+-----------+----------+
| sink VDS, Vdsat (V)                     | 0.150,  | 0.119,    | 0.184,   |
|                                         | 0.098   | 0.079     | 0.123    |
+-----------------------------------------+---------+-----------+----------+
| sink cascode VDS, Vdsat (V)             | 0.369,  | 0.135,    | 0.644,   |
|                                         | 0.074   | 0.059     | 0.095    |
+-----------------------------------------+---------+-----------+----------+
| hold sink current (nA)                  | 25.4    | 25.1      | 25.6     |
+-----------------------------------------+---------+-----------+----------+

The residual at 1.2 us is now above 0.25 LSB at every corner, because the array's VBC still
settles at READY and the units' drains couple into VBP. In the whole-circuit wake bench the error
of code 1023 at 1.5 us is 0.06 to 0.35 LSB (doc/notes/posvid10-wake-held-excursion.md).

The start-up bench (benches/blocks/posvid10_bias_startup.spice) ramps VDDA from zero in 5 us with
PD low and the reference's supply rising from 8 to 9 us. Before the reference arrives (5.5 to
7.9 us) the array carries at most 0.066, 0.066 and 0.079 uA and the bias at most 0.012, 0.008 and
2.50 uA at tt, slow_cold and fast_hot. The 2.5 uA at fast_hot is the largest sample of VDDA's
current in that window and was not traced further; the follower's 10 pF is the likely load. At
15 us VBP is within 0.03 uV and the array current within 0.00002 % of the static operating point
at every corner, and the array reaches 99 % of its current 1.89 to 1.95 us after the reference's
supply starts to rise.

The bias has no loop other than the master's own diode connection through its cascodes, so it
has no stability bench. The second pole of that connection, at master_mid, lies about two decades
above the first (an estimate from that node's capacitance and the cascodes' gm, not simulated).

What misses
-----------

Nothing in the bias's own figures. The macro's power-down row is met at 125 C (0.69 uA at
fast_hot, doc/notes/posvid10-array-powerdown-leakage.md).

Size
----

The block has 575 devices and about 39,400 um² of gate, 35,840 um² of it in the master and
1,200 um² in the array VBC's capacitors. At the array's pitch (about 204 um² a unit position)
the 285 PMOS units with a dummy ring take about 361 positions, so the drawn bias will be near
75,000 um², a little more than the array (estimate).
