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

## Fix

The mirror is now a wide-swing cascode whose sink cascodes are gain-boosted. Each of the nine 20/2
devices (the diode and the eight sinks) has an nfet_01v8 cascode of 40/2 above it.

- The diode's cascode has its gate on VCN, a 1.5/1 diode fed with 10 uA by an lvt copy of the VBC
  branch's PMOS. VCN has a drive of its own and does not hang on the IREF node, which only the
  reference's 10 uA charges. The VCN diode runs at about seven times the cascode's current
  density, so the diode's VDS is a near-PTAT step (0.17 V at slow_cold, 0.22 V at fast_hot) that
  grows where VBP does.
- The sinks' cascodes have their gates on VCG, the output of a five-transistor OTA that compares
  the sinks' drain (sink_mid) with the diode's (diode_mid). The sinks therefore sit at the diode's
  VDS whatever VBP does, and the ratio holds even where the cascodes have only 0.11 V of VDS.

`make bias-supply` runs the bias block bench (benches/blocks/bias_supply.spice) on the schematic.
It holds the array's CS at 0.75 V and sweeps VDDA from 1.62 to 1.98 V in 60 mV steps:

| Corner | VBP (V) | Sink VDS, Vdsat (V) | Cascode VDS, Vdsat (V) | Endpoint (%/V) | Steepest step (%/V) |
|---|---|---|---|---|---|
| tt | 0.552 | 0.191, 0.096 | 0.361, 0.076 | 0.054 | 0.069 |
| slow_cold | 0.280 | 0.168, 0.076 | 0.113, 0.061 | 0.065 | 0.085 |
| fast_hot | 0.868 | 0.224, 0.123 | 0.644, 0.097 | 0.051 | 0.069 |

The loop has one dominant pole, the cascodes' 5.5 pF on VCG. Its input is the cascodes' own source
node, so the loop can't be broken there for an open-loop gain. `make bias-loop` instead steps
0.5 uA into sink_mid and watches the closed loop settle: neither node overshoots at any corner
(settled within 1 % of the peak in 209, 303 and 236 ns at tt, slow_cold and fast_hot), which a
second-order loop does only with a phase margin of about 76 degrees or more. `make bias-startup`
ramps VDDA from zero with the reference's supply late: before the reference arrives the array
carries at most 6.4 nA, and the array reaches 200 uA 0.92 to 0.97 us after it, within 0.06 % of
the x8 ratio, at every corner.

## Attempts

1. A self-biased low-voltage cascode on the sink, with its gates on the IREF node (probes of the
   plan's review): 80/4 gave 0.20, 0.23 and 0.27 %/V endpoint at tt, slow_cold and fast_hot, but
   slowed the IREF node to 1.25 us and missed the wake by 4.4 LSB at slow_cold. 60/3 kept the wake
   but gave 0.335 %/V at fast_hot.
2. A passive wide-swing cascode with its own gate drive (VCN on all nine cascodes), sized by hand
   runs of the bias block bench's deck at the three corners. A VCN diode of 1.5/1 with 40/2
   cascodes gave the best balance: 0.22, 0.31 and 0.18 %/V endpoint, but 0.33, 0.60 and 0.23 %/V
   at the steepest step. A smaller VCN diode leaves the cascodes too little VDS at slow_cold (1/1:
   1.2 %/V steepest), a larger one leaves the sinks near triode (3/1: 1.15 %/V), and lvt cascodes
   were worse (0.72 %/V at 80/2). On the extracted core the supply row gave 0.32, 0.59 and
   0.22 %/V (tree of commit 74126b5).
3. Larger passive cascodes at slow_cold: 80/3 with a 2/1 diode reached 0.27 %/V endpoint and
   0.47 %/V steepest, at two to three times the gate area. With only VBP's 0.28 V for the stack at
   slow_cold and 1.62 V, no passive size reaches 0.3 %/V at the steepest step.
4. The same cascodes gain-boosted, as landed. The boost also tolerates the cascodes' low VDS at
   slow_cold that limited attempts 2 and 3. On the extracted core the supply row gives 0.067,
   0.085 and 0.060 %/V at tt, slow_cold and fast_hot (`signoff sim signoff/posvid.toml supply`
   at each corner, tree of the commit that landed the amplifier).

## Wake and power-down

The cascodes add no load to the IREF node. With VCN and VCG low at the start of the wake the
cascodes are off for a moment, so the IREF node overshoots to 0.83 V at slow_cold for about
150 ns. VCG slews at the tail's 10 uA into 5.5 pF, so VBP now settles within 65 uV 0.66 to 0.73 us
after PD falls (0.49 us before the cascodes), still well before READY at about 1.15 us. In
power-down the VBC clamp turns the tail off and a clamp holds VCG at VSS. These wake figures come
from benches/blocks/bias_wake.spice run by hand at each corner on the schematic with signoff's
start-up file.
