posvid_bias: step response of the sink cascodes' gain-boost loop

* Run through signoff on the schematic (make bias-loop) at every corner. The amplifier's input is
* the cascodes' source node, so the loop can't be broken there for an open-loop gain; instead a
* 0.5 uA step of current into that node (sink_mid) shows how the closed loop settles. A second-order
* loop overshoots from a phase margin of about 76 degrees down.

vdda vdda 0 {vdd}
vref_supply ref_supply 0 3.3
iref ref_supply iref 10u
rref_out ref_supply iref 100Meg
vpd pd 0 0

* the array at its code-255 CS level
xbias vdda 0 iref pd vbp vbc vhold posvid_bias
xarray vdda vbp vbc
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs
+ posvid_array
vcs cs 0 0.75

* step into the loop, 1 ns edge
istep 0 xbias.sink_mid pwl(0 0 1u 0 1.001u 0.5u)

.control
save v(xbias.sink_mid) v(xbias.vcg) i(vcs)
tran 0.2n 3u 0 1n

meas tran sink_before find v(xbias.sink_mid) at=0.99u
meas tran sink_after find v(xbias.sink_mid) at=3u
meas tran sink_peak max v(xbias.sink_mid) from=1u to=3u
meas tran sink_low min v(xbias.sink_mid) from=1.1u to=3u
meas tran gate_before find v(xbias.vcg) at=0.99u
meas tran gate_after find v(xbias.vcg) at=3u
meas tran gate_low min v(xbias.vcg) from=1u to=3u

* The step lifts sink_mid, so the loop settles with VCG lower; overshoot is VCG below its final level.
let sink_peak_mv = (sink_peak - sink_before) * 1e3
let sink_final_uv = (sink_after - sink_before) * 1e6
let sink_undershoot_pct = (sink_after - sink_low) / (sink_peak - sink_before) * 100
let gate_step_mv = (gate_after - gate_before) * 1e3
let gate_overshoot_pct = (gate_after - gate_low) / abs(gate_after - gate_before) * 100
let error = abs(v(xbias.sink_mid) - sink_after) - 0.01 * (sink_peak - sink_before)
meas tran settled when error=0 cross=last
let settle_ns = (settled - 1u) * 1e9
print sink_peak_mv sink_final_uv sink_undershoot_pct gate_step_mv gate_overshoot_pct settle_ns
.endc
.end
