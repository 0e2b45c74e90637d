# Switch gates: the off gate crept towards VDDA

## Symptom

In the step testbench at tt, the off gate of cell 55 sat at 1.77 V just before the 127 to 128 edge,
1.8 us into the run. The gate that turned off at that edge rose from 1.15 V, 40 ns after the edge,
to 1.24 V at the next edge 0.5 us later, and was still rising. The midscale glitch was 3.8 to 4.2 pV·s at
tt, against the 2 pV·s of the stretch row.

## Cause

Nothing loaded the follower of the off gate, so the follower went on charging its gate in
subthreshold for microseconds instead of stopping near VDDA - Vth. This gave the glitch in two parts
of about 2 pV·s each at tt:

- The gate that turned on at the edge fell from 1.77 V to 0 V. Through the switch's gate overlap it
  pulled IOUT 0.84 mV below its old level and CS from 0.45 V down to 0.19 V.
- The gates of the two LSB cells, which turned off at the same edge, kept rising through the whole
  hold. Their overlap current held IOUT up to 0.013 mV above its final level for hundreds of ns,
  which counts as glitch area outside the band.

## Fix

Each buffer now has a hold sink on its output, an nfet_01v8 of W/L = 0.42/1 whose gate is VHOLD, a
new port of posvid_switch. The bias block makes VHOLD with one array unit on VBP (1 uA) feeding ten
copies of the sink as a diode, so every sink takes 0.1 uA and the follower stops where it sources
0.1 uA. The gate that is low carries no hold current, since its drain is at 0 V. In power-down the
VBP clamp turns the unit off and a clamp gated by PD holds VHOLD at VSS, so the sinks only leak.

The off gate now sits near VDDA - Vth. It stays above CS at every code, by about 0.1 V at slow_cold
and code 255, where the margin is smallest. The figures below are from `signoff sim
signoff/posvid.toml step` with two mismatch samples per corner. "Before" is a copy of the committed
circuit run with the same measurement, and CS at code 255 comes from the headroom bench.

| Corner | Off gate before (V) | Off gate now (V) | CS at code 255 (V) | Glitch before (pV·s) | Glitch now (pV·s) |
|---|---|---|---|---|---|
| tt | 1.73 to 1.77 | 1.03 to 1.04 | 0.63 | 3.77 to 4.16 | 0.048 |
| slow_cold | 1.53 to 1.56 | 0.80 to 0.81 | 0.69 | 2.49 to 2.73 | 0.007 |
| fast_hot | 1.68 to 1.73 | 1.27 to 1.28 | 0.58 | 3.08 to 3.30 | 0.15 to 0.16 |

The carry now settles in 7.4 to 8.9 ns over the three corners (7.7 to 10.5 ns before), and the
gates cross at 0.08 V or below.

The hold costs 7.5 uA of VDDA when active (65 sinks at 0.1 uA and the 1 uA feed), so the active
current rose from 0.347 mA to 0.355 mA at tt. In power-down the powerdown bench prints the drain
current of all 130 sinks, which is 1.1 nA at fast_hot and 125 C.

We kept the hold small because the off gate must stay above CS. A DC sweep of the follower puts
the gate at about 0.71 V at slow_cold for a 1 uA hold, level with CS at code 255 (0.69 V).
