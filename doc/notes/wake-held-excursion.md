# Wake: IOUT rose by 4 LSB while the code was held at zero

## Symptom

In the wake testbench at slow_cold, IOUT rose to 10.4 mV (4.3 LSB) 284 ns after PD fell and stayed
up for about 30 ns, while the sequencer still held the code at zero. The wake bench now prints this
excursion as `held_excursion_lsb`: the largest IOUT between PD's fall and the clock edge that raises
READY, in LSB of the run's final code 255.

## Cause

In power-down the units are off and every CS node leaks down to about 0.08 V. When the units wake,
their current charges CS up to the threshold of the IOUTB switch, about 0.5 V at slow_cold, within
15 ns and before that switch conducts. The IOUT switch is off, but its well is CS, so the rise
reaches IOUT in two ways:

- through the drain junction of the IOUT switch to its well;
- through its gate-drain overlap, because the gate follows CS through the gate-to-well
  capacitance (GA of cell 0 rose from 1.10 V to 1.47 V).

A hand run at slow_cold with the drain junction of the IOUT switch removed gave 4.6 mV, so the
junction carried a little over half of the excursion.

## Fix

Each switch is now two fingers of 2 um around a shared drain. The drain then has half the junction
area of the single 4 um finger and almost no outer sidewall. The switch's W/L is unchanged. The
2 um fingers have a slightly lower threshold, so CS sits 10 to 15 mV lower at code 4 and within
4 mV at code 255 (headroom bench), which adds to the cascode's margin. The figures are from
`signoff sim signoff/posvid.toml wake` with two mismatch samples per corner, where "before" is a
copy of the committed circuit run with the new measurement.

| Corner | Before (LSB) | Gate hold alone (LSB) | Gate hold and shared drain (LSB) |
|---|---|---|---|
| tt | 3.82 | 3.79 to 3.81 | 2.42 to 2.44 |
| slow_cold | 4.13 to 4.30 | 4.13 to 4.30 | 2.79 to 2.92 |
| fast_hot | 2.05 to 2.08 | 2.04 to 2.05 | 1.30 |

The coupling through the gate remains. The hold sink takes 0.1 uA, which can't hold the gate
against a 0.4 V rise of the well in 15 ns, and the hold line only reaches its level about 200 ns
after the array current.

## The shunt

The shared drain left 2.4 to 3.0 LSB, and the review of the drawn design found the step's timing:
VBC comes down first, so the cascodes conduct while the units are off, and every CS node jumps when
the units turn on as VBP passes about 0.45 V. Moving the VBP clamp's release moved the peak by only
2 to 3 ns. posvid_load now shunts IOUT to VSS with an nfet of W/L = 4/0.15, gated by READY inverted
on VDDA, until READY rises. In the CI run named in the README the excursion is 0.20 to 0.38 LSB
over the corners and samples, and at most 0.378 LSB at the crossings. It is the held_at_zero row
of signoff/posvid.toml.
