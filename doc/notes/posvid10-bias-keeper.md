# Posvid10 bias: the power-down keeper held VBP in the wrong place

## Symptom

The first keeper (a 2/16 pfet diode fed from a 1/40 copy of the reference) left VBP 52 to 82 mV
away from its active level in power-down, and the fixes that followed each showed a new fault in
the wake bench (benches/blocks/posvid10_bias_wake.spice, schematic):

1. The keeper's copy drew 0.36 uA, not 0.25 uA, at tt. A single 2/8 sink against 2/2 diode
   fingers does not keep the ratio in sky130's nfet_01v8, whose threshold moves with L.
2. At fast_hot, VBP sat at 1.36 V in power-down, 0.54 V above its level. The master's 140 lvt
   cascodes (gate at VDDA) leaked 0.34 uA into VBP, more than the keeper sinks.
3. At tt the residual rose again after 1 us, to +30 uV (0.24 LSB) at 1.5 us, and decayed with a
   time constant near 0.8 us. The keeper's four series units kept their gates on VBP after the
   wake, and their channel charge changed while their drains crept up to VDDA.
4. At slow_cold, VBP read 1.47 V in power-down. The operating point with PD high had failed and
   fallen back to a transient op, which stops wherever its ramp ends (0.25 uA into 360 pF).

## Fix

1. The keeper's sink is four 2/2 fingers in series, the same finger as the ten diode fingers.
2. An nfet switch (20/0.5, gate PDB) opens the master's drain above its cascodes in power-down.
   It does not change the units' VSD.
3. The keeper is diode-connected on its own node, keep_drain, which one nfet switch joins to VBP
   in power-down only. After the wake no keeper node couples into VBP.
4. The bench sets `rshunt=1e12`, which converges the power-down operating point at every corner
   and moves VBP by under a picoampere's worth.

The keeper then holds VBP within 4 to 5 mV of its level at tt, slow_cold and fast_hot, and the
residual at 1.5 us is 0.008 to 0.056 LSB (doc/posvid10_bias.rst).
