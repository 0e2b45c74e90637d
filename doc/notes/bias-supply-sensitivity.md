# Bias: the full scale followed VDDA

## Symptom

On the extracted core at tt, code 255, the full scale was 0.5848, 0.5963 and 0.6066 V at VDDA of
1.62, 1.80 and 1.98 V, which is 10.1 %/V or 9 LSB over the supply range. It was 12.7 %/V at
slow_cold and 7.8 %/V at fast_hot. The reference design (section V) measured 3.6 %/V on its own
reference and names 0.3 %/V as the target. For a rail's target, every percent is rail error.

## Cause

All of it is the x8 NMOS sink. Its drain is VBP, which sits one master VSG below VDDA and so follows
it, while the IREF diode's drain stays at its own VGS. The sink's current alone moved 10.1 %/V at tt
(78.06 to 80.95 uA). With an ideal 80 uA sink in its place, the master, the array, the cascodes and
VBC together give 0.029, 0.040 and 0.025 %/V endpoint at tt, slow_cold and fast_hot (0.034, 0.046
and 0.034 %/V for the steepest 60 mV step), run by hand with the bias block bench's deck.

## Fix, as far as it goes

The mirror is now a wide-swing cascode. Each of the nine 20/2 devices (the diode and the eight
sinks) has an nfet_01v8 cascode of 40/2 above it, with all cascode gates on VCN. VCN is a 1.5/1
diode fed with 10 uA by an lvt copy of the VBC branch's PMOS, so it has a drive of its own and does
not hang on the IREF node, which only the reference's 10 uA charges. The diode's cascode holds the
diode at the sinks' VDS, so the x8 ratio holds at every corner, and the VCN diode runs at about
seven times the cascodes' current density, so the sinks' VDS is a near-PTAT step (0.17 V at
slow_cold, 0.23 V at fast_hot) that grows where VBP does.

`make bias-supply` runs the bias block bench (benches/blocks/bias_supply.spice) on the schematic.
It holds the array's CS at 0.75 V and sweeps VDDA from 1.62 to 1.98 V in 60 mV steps (run on the
tree of commit 3cde428):

| Corner | VBP (V) | Sink VDS, Vdsat (V) | Cascode VDS, Vdsat (V) | Endpoint (%/V) | Steepest step (%/V) |
|---|---|---|---|---|---|
| tt | 0.552 | 0.191, 0.096 | 0.361, 0.076 | 0.223 | 0.331 |
| slow_cold | 0.280 | 0.165, 0.076 | 0.115, 0.061 | 0.315 | 0.602 |
| fast_hot | 0.868 | 0.226, 0.123 | 0.642, 0.097 | 0.175 | 0.235 |

That is 30 to 45 times better than before, but the whole-circuit row (supply_sensitivity,
benches/supply.spice), which takes the larger of the endpoint slope and the steepest step at code
255 over the full scale at the corner's own VDDA, is not met at tt and slow_cold: the steepest step
at slow_cold, from 1.62 to 1.68 V, is twice the row's 0.3 %/V. There VBP is only 0.28 V, and a
passive cascode keeps only 0.11 V of VDS above the sinks. The row stays open in signoff/pending.

`make bias-startup` (same tree) ramps VDDA from zero with the reference's supply late: before the reference
arrives the array carries at most 6.3 nA, and it reaches 200 uA 0.84 us after the reference, within
0.15 % of the x8 ratio, at every corner.

## Attempts

1. A self-biased low-voltage cascode on the sink, with its gates on the IREF node (probes of the
   plan's review): 80/4 gave 0.20, 0.23 and 0.27 %/V endpoint at tt, slow_cold and fast_hot, but
   slowed the IREF node to 1.25 us and missed the wake by 4.4 LSB at slow_cold. 60/3 kept the wake
   but gave 0.335 %/V at fast_hot.
2. The passive wide-swing cascode with its own gate drive, sized by hand runs of the bias block
   bench's deck at the three corners (cascodes of 20/1 to 40/4, VCN diodes of 0.5/1 to 8/1). The
   landed sizes give the table above. A smaller VCN diode leaves the cascodes too little VDS at
   slow_cold (1/1: 1.2 %/V steepest), a larger one leaves the sinks near triode (3/1: 1.15 %/V),
   and lvt cascodes were worse (0.72 %/V at 80/2). On the extracted core the supply row gives 0.32,
   0.59 and 0.22 %/V at tt, slow_cold and fast_hot (`signoff sim signoff/posvid.toml supply` at
   each corner on the tree of commit 74126b5).
3. Larger passive cascodes at slow_cold: 80/3 with a 2/1 diode reached 0.27 %/V endpoint and
   0.47 %/V steepest, at two to three times the gate area. With only VBP's 0.28 V for the stack at
   slow_cold and 1.62 V, no passive size reaches 0.3 %/V at the steepest step.
4. The same cascodes gain-boosted by a five-transistor OTA (pfet_01v8 pair of 8/2, nfet mirror of
   2/4, 10 uA tail from the VBC branch) that drives the eight sink cascodes' gates and holds the
   sinks at the diode's VDS. It met the row with room: 0.067, 0.085 and 0.060 %/V on the extracted
   core (commit d2e2b6a), and a 0.5 uA step into the loop settled with no overshoot at any corner.
   It was drawn, and then taken out again, because ngspice can't sweep it: with the loop in place,
   every one of the linearity bench's 332 static points falls back to gmin stepping, even points
   at which the circuit does not change, and a linearity run took 170 to 840 CPU seconds in the
   crossing runs, which the CI budget can't carry. With the loop's gates tied to VCN instead, no
   point falls back. In a nine-point sweep that changes nothing, at ff, 1.62 V, 125 C, an ideal
   amplifier in place of the OTA does the same at a gain of 2, 5, 10 or 100, but not at 1 or 3, and itl2 up to 5000, gmin, rshunt, pivtol, reltol, abstol, vntol and
   the sparse solver in place of KLU leave it unchanged, which points at Newton's step limiting on
   the cascodes' gates rather than at the circuit (inferred, not proven).

What remains is to make the gain-boosted mirror sweepable, for example by solving the static sweep
another way, or a loop that sets the mirror's gate so that the input device sits at VBP, which
needs no headroom above VBP at all. Either needs a stability bench and a start-up bench.

## Wake

The cascodes add no load to the IREF node. With VCN low at the start of the wake the input cascode
is off for a moment, so the IREF node overshoots to 0.93 V at slow_cold (0.87 V at tt, 0.80 V at
fast_hot) for about 150 ns. VBP still settles within 65 uV 0.49 to 0.50 us after PD falls at all
three corners, as before. Power-down current of the bias block rises from 0.0066 to 0.028 uA at
fast_hot. These figures come from benches/blocks/bias_wake.spice run by hand at each corner on the
schematic with signoff's start-up file.
