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

## The slow, hot, low-supply crossing

The single 4/0.15 shunt met the row at the three sign-off corners but not at the crossing
slow_hot_res_high (ss, VDDA = VDDD = 1.62 V, 125 C, resistors and caps high), where
`signoff sim crossings/crossings.toml wake --corner slow_hot_res_high --samples 2` gave 0.823 and
0.859 LSB. We took the nominal decks of that crossing and of tt (`--samples 0`, 0.857 LSB and
0.304 LSB) and ran hand copies that also saved the shunt's drain current, the current in the IOUT
resistor and CS. At the peak, 282 ns after PD falls at the crossing and 277 ns at tt:

| Corner | IOUT peak (mV) | Current into IOUT (uA) | Shunt, V/I (Ohm) | Steepest CS slope (mV/ns) | CS before READY (V) |
|---|---|---|---|---|---|
| tt | 0.72 | 4.1 | 190 | 30 | 0.63 |
| slow_hot_res_high | 2.41 | 9.0 | 296 | 52 | 0.74 |

Both factors grow at this crossing. The CS step is steeper and larger, so about twice the current is
coupled into IOUT, and the shunt's gate sees only 1.62 V at ss and 125 C, so it has half as much
resistance again. In the same hand copies a shunt of two fingers gave 0.464 LSB and one of three
fingers 0.316 LSB. The coupled current stayed at 9.0 to 9.3 uA and the peak did not move, so the
shunt's resistance sets the excursion and two fingers would leave too little margin.

The shunt is now three fingers of 4/0.15 over one diffusion, with the inner source and drain rows
shared (12/0.15 in all). It has 99 Ohm at ss, 1.62 V, 125 C and 64 Ohm at tt with 2 mV across it.
The fingers stack downwards into free space once the READY inverter moves down by 0.6 um, so the
load block keeps its 13.14 by 14.9 um. Off, the shunt leaks 1.24 nA at fast_hot with IOUT at 0.6 V
and 1.48 nA at 0.72 V (hand operating points of the schematic devices), which is 0.0012 to 0.0015
LSB. At the crossing the READY inverter turns the larger gate off about 0.5 ns after READY crosses
half supply, against 0.3 ns for the single finger.

Figures from the extracted blocks, two mismatch samples per corner:

| Run | Corner | held_excursion_lsb | held_excursion_mv |
|---|---|---|---|
| `signoff sim crossings/crossings.toml wake --corner slow_hot_res_high --samples 2` | slow_hot_res_high | 0.307 to 0.321 | 0.874 to 0.901 |
| `signoff sim signoff/posvid.toml wake --corner tt,slow_cold,fast_hot` | tt | 0.104 to 0.107 | 0.248 to 0.253 |
| same run | slow_cold | 0.111 to 0.114 | 0.292 to 0.295 |
| same run | fast_hot | 0.107 to 0.112 | 0.234 to 0.240 |

In the same wake runs the wake row (error_lsb) was 0.0004 to 0.0049 LSB and READY came on the 12th
clock everywhere. `signoff sim signoff/posvid.toml powerdown --corner fast_hot` gave 0.0783 to
0.0785 uA on VDDA.
