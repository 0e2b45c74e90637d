posvid_bias: array current against VDDA and the sink stack's headroom

* Run through signoff on the schematic (make bias-supply), which supplies the corner and both cells.

* supplies, the chip's reference with its own supply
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

* thermal voltage, for the sink's VDS in units of it
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
op
let vbp_v = v(vbp)
let vcn_v = v(xbias.vcn)
let sink_vds_v = v(xbias.sink_mid)
let sink_vdsat_v = @m.xbias.xn_sink0.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = sink_vds_v - sink_vdsat_v
let cascode_vds_v = v(vbp) - v(xbias.sink_mid)
let cascode_vdsat_v = @m.xbias.xn_cascode0.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = cascode_vds_v - cascode_vdsat_v
let diode_vds_v = v(xbias.diode_mid)
let sink_vds_ut = sink_vds_v / v(thermal)
let array_ua = i(vcs) * 1e6
print vbp_v vcn_v sink_vds_v sink_vdsat_v sink_margin_v cascode_vds_v cascode_vdsat_v cascode_margin_v
print diode_vds_v sink_vds_ut array_ua

* array current over the supply range, in %/V of its value at the corner's VDDA
dc vdda 1.62 1.98 0.06
let current = i(vcs)
let steps = current[1,6] - current[0,5]
let endpoint_pct_per_v = abs(current[6] - current[0]) / 0.36 / (op1.array_ua * 1e-6) * 100
let steepest_step_pct_per_v = vecmax(abs(steps)) / 0.06 / (op1.array_ua * 1e-6) * 100
print endpoint_pct_per_v steepest_step_pct_per_v
.endc
.end
