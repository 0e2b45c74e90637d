# Linearity sweep: single codes off by half an LSB at fast_hot

## Symptom

With the whole core extracted, the drawn core's configuration gave an INL of 0.462 LSB and a DNL of
0.484 LSB at fast_hot sample 1, while the model built from the same run's one-hot currents gave
0.175 LSB. The transfer curve was smooth except at two codes: code 133 lay 0.46 LSB above the line
through its neighbours and code 218 0.36 LSB below it. The model agreement row would have failed
by 0.29 LSB, and the DNL row by 0.08 LSB.

## Cause

The sweep ran at ngspice's default reltol of 1e-3. At IOUT near 0.3 V that allows 0.3 mV (0.14 LSB)
between the last two Newton iterates, and where Newton's method converges slowly the iterate can stop
further from the solution than that. Run again by hand on the same sample, the code sweep gave:

| reltol | INL (LSB) | DNL (LSB) | IOUT at code 133 (V) | Points with gmin stepping | CPU (s) |
|---|---|---|---|---|---|
| 1e-3 | 0.4621 | 0.4839 | 0.292173 | 16 | 99 |
| 1e-4 | 0.1643 | 0.0710 | 0.291153 | 22 | 102 |
| 1e-5 | 0.1643 | 0.0715 | 0.291153 | 31 | 114 |

At 1e-4 and 1e-5 every level agrees within 0.003 LSB.

## Fix

The linearity deck sets `.option reltol=1e-4`, which costs about 3 % of CPU time here. The transient
benches keep the default, since they measure settling to 0.5 LSB and an excursion, not single
levels to a hundredth of an LSB.
