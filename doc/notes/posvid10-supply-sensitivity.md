# Posvid10: the full scale follows VDDA

## Symptom

Posvid10's supply bench (benches/posvid10/supply.spice, code 1023, VDDA swept from 1.62 to
1.98 V in 60 mV steps) gave 1.357, 2.176 and 0.926 %/V at tt, slow_cold and fast_hot against the
row's 0.3 (`signoff sim signoff/posvid10.toml supply --corner tt,slow_cold,fast_hot`, schematic
bias and array of commit 205ebde). The steepest step is the first one, from 1.62 to 1.68 V.

## Cause

It is the x28 sink again, as in Posvid's bias (design note on the bias's supply sensitivity), and
worse. VBP is the sink cascodes' drain and follows VDDA. A hand copy of the tt deck that saved the
bias's nodes shows the sinks' drain (sink_mid) rising from 0.145 to 0.155 V over the sweep, while
the IREF diode's own drain (diode_mid) rises by only 6.3 mV. The cascodes are 10/0.5, short so that
VCN's load stays near 1 pF, and the sinks sit at 0.145 V, close to triode, where their current
follows their VDS steeply. The units' own VSD moves by 12 mV and CS by 1.75 mV, which is a small
part of it.

## Attempts

1. Posvid10's first bias (passive wide-swing cascode on VCN): 1.357, 2.176, 0.926 %/V, as above.
2. Posvid's gain-boost amplifier of commit d2e2b6a (five-transistor OTA, pfet_01v8 pair of 8/2,
   nfet mirror of 2/4, 10 uA tail from a VBC finger) driving the 28 sink cascodes' gates, in the
   bias of the working tree after commit 205ebde with the slow VBC release of the held-excursion
   fix: 0.138, 0.147 and 0.160 %/V (`signoff sim signoff/posvid10.toml supply --corner
   tt,slow_cold,fast_hot`). With warm-started sweeps it no longer makes the static sweep fall back
   (a hand copy of the fast_hot linearity deck: 6 fallbacks and 161 s against 7 and 153 s without
   it), and a 0.5 uA step into sink_mid settled within 1 % in 355 to 435 ns with no overshoot at
   the three corners. But the wake row failed: 0.51 and 0.59 LSB at fast_hot against 0.5, and
   0.39 to 0.48 at tt (`signoff sim signoff/posvid10.toml wake --corner tt,slow_cold,fast_hot
   --samples 2`), against 0.33 to 0.35 and 0.20 to 0.21 without it. The cascodes start off with
   VCG clamped to VSS, so VBP first rises by 12 mV and then undershoots by 15 mV at 0.7 us after PD
   falls, where it decays with the master's own 140 ns time constant.
3. The same amplifier with VCG held at VDDA in power-down, so that the sinks conduct from the
   first moment: 0.80 LSB at fast_hot, sample 2 (hand copy of that wake run).
4. The same with the tail doubled to 20 uA: 0.60 LSB in the same hand copy, no better.

5. The product's bias, with the array's VBC released slowly for the held output (design note on
   Posvid10's held excursion), and no amplifier: 1.497, 2.645 and 1.004 %/V at tt, slow_cold and
   fast_hot (`signoff sim signoff/posvid10.toml supply --corner tt,slow_cold,fast_hot`).

## Status

Open; the supply_sensitivity row of signoff/posvid10.toml stays in signoff/pending with the figures
of attempt 5, which is the bias in the product. The amplifier meets the row with a factor of
two to spare, so what remains is its start at wake: VCG has to reach its level within a few tens of
nanoseconds of PD's fall without disturbing VBP, for example from a replica of VCN that is held in
power-down by the reference's current, which keeps flowing there. That needs its own wake run at
every corner and a start-up bench.
