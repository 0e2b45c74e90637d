# Posvid10: binary steps at fast_hot bent by the off switch's drain junction

## Symptom

In the first signoff run of signoff/posvid10.toml (working tree after commit 0563c5e, schematic
array and bias, extracted switch cells and load), DNL at fast_hot was 0.456 and 0.421 LSB in the
two samples, against 0.4, while tt and slow_cold stayed under 0.1 LSB. The worst steps sit at both
ends of the transfer curve, at codes 8, 16, 4 and 1016, 1008, and the steps in the middle are
within 0.04 LSB. Near code 0, LSB0 alone steps by 1.28 LSB, LSB1 weighs 2.21 and LSB2 4.14; near
code 1023 the pattern turns round.

## Cause

Operating points of the fast_hot sample-1 deck, run again by hand with signoff's start-up file, at
codes 0, 1, 4, 7, 8, 512, 1016 and 1023: a binary cell carries 0.25 to 1 uA, so its IOUT switch
conducts at almost no VSG and its CS node sits 25 to 70 mV above IOUT (CL0 at 25.6 mV at code 1,
IOUT 0.7 mV). The cell's other switch then has its drain on IOUTB at 0.55 V while its n-well, which
is tied to CS, sits at 25 mV, so the drain junction to the well is forward biased by about 0.53 V.
At ff and 125 C that diode passes a current of the order of 0.1 uA from IOUTB's side into CS, and
the on switch takes it to IOUT, so a binary cell on IOUT near code 0 adds more than its own current.
Near full scale the roles of the outputs swap. The split cascodes keep their headroom throughout
(the split unit's drain at 1.34 V), so the split itself is not the cause. A unary cell carries
2 uA and holds CS some 0.2 V higher, so its junction is biased far less; Posvid's binary cells
carry 1 and 2 uA.

## Probe

A hand copy of the fast_hot sample-1 deck of the CI run of commit 88080e4, with the switch pairs of
the four binary cells (CL0, CL1, CL2 and the dump quarter) made pfet_01v8 in place of
pfet_01v8_lvt and nothing else changed, stepped codes 0 to 16 and 1007 to 1023. Every step there
came within 0.07 LSB of one (0.994 to 1.071), against 0.54 to 1.28 in the product. This is a probe,
not a fix: the regular-Vt switches' crossing, settling and leakage have not been checked.

## Fix

The binary cells now use a switch cell of their own, posvid10_lsb_switch, whose single lvt finger
of 1/1 a side needs 0.21 V of VSG at 0.25 uA, ff and 125 C. The far drain's forward bias falls to
0.33 V at most and its current from 57 nA to 2.5 nA, and DNL at fast_hot to 0.078 and 0.075 LSB
in the two samples. The design note on Posvid10's LSB switch cell gives the choice, the block
bench and the runs.
