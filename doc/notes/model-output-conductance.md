# Model: the output conductance taken from the all-off point was wrong at fast_hot

## Symptom

The first cut of the linearity bench took the model's unit conductance from the current that the
array loses between each cell alone on IOUT (near 0 V) and every cell together on IOUTB at full
scale. In `signoff sim signoff/posvid.toml linearity --corner tt,slow_cold,fast_hot` (four samples
a corner) model_diff_lsb was 0.0003 to 0.0022 LSB at tt and 0.0001 to 0.001 LSB at slow_cold, but
0.030 to 0.063 LSB at fast_hot. There the conductance came out at 1.6 to 1.9 nS a unit, against
0.10 to 0.12 nS at tt, and the model's INL bowed below the transistors' by up to 0.08 LSB near
midscale.

## Cause

The lost current is not the output conductance at fast_hot. With every cell on IOUT and IOUT swept
from 0 to 0.6 V by a source, a unit loses only 0.09 nA at 0.56 V. The rest comes from the off
switch, whose drain sits on the other output and whose well sits on CS. At fast_hot sample 4 a cell
alone on IOUT (8.8 mV) holds its CS at 0.16 V while IOUTB sits at 0.55 V, so that drain junction is
forward biased by 0.39 V and feeds about 1 nA a unit from the high output into the cell. In a
one-hot run every other cell holds IOUTB near full scale, so every one-hot current carries this
feed, while in the all-off point nothing feeds the cells on IOUTB. Taken as output conductance, it
bows the model's curve. In the transistors it follows the other output's voltage instead, and
mostly falls into the gain.

## Fix

The bench now measures the output characteristic itself: every cell on IOUT, and a current sink on
IOUT stepped from 0 to 225 uA, which moves IOUT from full scale down to about 0.05 V with no source
forcing it. The unit conductance is the fitted slope of the cells' current against IOUT, 0.16 to
0.17 nS a unit at fast_hot. In the same twelve runs model_diff_lsb is now 0.0002 to 0.002 LSB at
tt, 0.0003 to 0.0012 LSB at slow_cold and 0.0005 to 0.018 LSB at fast_hot. The feed through the off
switch's drain junction stays out of the model, and it accounts for what is left at fast_hot.
