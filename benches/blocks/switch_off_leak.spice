posvid_switch: off switch leakage, and what a cell on the low output takes from the high one

* Run through signoff on the schematic (make switch-leak), at slow_cold, and at both hot low-supply
* crossings with --at. The bias block gives the hold line; a 4 uA source stands for the unary cell.

vdda vdda 0 {vdd}
vref_supply ref_supply 0 3.3
iref ref_supply iref 10u
rref_out ref_supply iref 100Meg
vpd pd 0 0
xbias vdda 0 iref pd vbp vbc vhold posvid_bias

* cell steered to IOUTB at the corner's full scale, so the IOUT switch is off and leaks into IOUT's
* ammeter. The default is the highest full scale of the ranges (ss, 1.62 V, 125 C, resistors high).
.param full_scale = 0.72
vd d 0 0
icell vdda cs 4u
viout iout 0 0
vioutb ioutb 0 {full_scale}
xdut vdda 0 d cs iout ioutb vhold posvid_switch

* LSB0's cell steered to an output at 0 V while the other stands at the full scale. Its CS then sits
* only one VSG above 0 V, and the other switch's drain must not feed it from the high output.
vdl dl 0 {vdd}
icl vdda csl 1u
vnear near 0 0
vfar far 0 {full_scale}
xlsb vdda 0 dl csl near far vhold posvid_switch

.control
op
let off_leak_na = i(viout) * 1e9
let off_gate_v = v(xdut.ga)
let cs_v = v(cs)
let off_gate_margin_v = v(xdut.ga) - v(cs)
let hold_na = @m.xdut.xhda.msky130_fd_pr__nfet_01v8[id] * 1e9
print off_leak_na off_gate_v cs_v off_gate_margin_v hold_na
let far_feed_na = -i(vfar) * 1e9
let lsb_cs_v = v(csl)
print far_feed_na lsb_cs_v

* leakage from 0 V to the highest full scale
dc vioutb 0 0.72 0.12
let leak_na = i(viout) * 1e9
print leak_na
.endc
.end
