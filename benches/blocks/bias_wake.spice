* posvid_bias power-down current and wake

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../spice/posvid_bias.spice
.include bias_array_load.spice

* supplies
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}

* chip reference, 10 uA with 10 MOhm from its own supply
vrefsup refsup 0 1.8
iref refsup iref 10u
rref refsup iref 10meg

* PD high at VDDD = VDDA - 0.1 V, falls at 10 us with a 1 ns edge
vpd pd_source 0 pwl(0 {vdd-0.1} 10u {vdd-0.1} 10.001u 0)
rpd pd_source pd 1k

xbias vdda 0 iref pd vbp vbc vhold posvid_bias
xload vdda_load vbp vbc cs bias_array_load
xhold vhold goff 0 bias_hold_load
vgoff goff 0 1.0
vcs cs 0 0.85

* The residual is tens of uV on a 0.3 to 0.9 V node, so the tolerances are tightened.
.option reltol=1e-5 vntol=1e-7 method=gear

.control
save v(vbp) v(vbc) v(vhold) v(iref) i(vdda) i(vload) i(vgoff)
tran 2n 16u 0 5n

* power-down current, late in the PD interval
meas tran ipd_bias avg i(vdda) from=8u to=10u
meas tran ipd_load avg i(vload) from=8u to=10u
meas tran vbp_pd find v(vbp) at=10u
meas tran vbc_pd find v(vbc) at=10u
meas tran iref_pd find v(iref) at=10u
meas tran vhold_pd find v(vhold) at=10u
meas tran ihold_pd avg i(vgoff) from=8u to=10u
let ihold_pd_na = -ihold_pd * 1e9
let ipd_bias_ua = -ipd_bias * 1e6
let ipd_load_ua = -ipd_load * 1e6
print ipd_bias_ua ipd_load_ua vbp_pd vbc_pd iref_pd vhold_pd ihold_pd_na

* VBP residual after PD falls, against the end of the run
meas tran vbp_final find v(vbp) at=16u
meas tran vbp_0u9 find v(vbp) at=10.9u
meas tran vbp_1u0 find v(vbp) at=11.0u
meas tran vbp_1u5 find v(vbp) at=11.5u
let residual_0u9_mv = (vbp_0u9 - vbp_final) * 1e3
let residual_1u0_mv = (vbp_1u0 - vbp_final) * 1e3
let residual_1u5_mv = (vbp_1u5 - vbp_final) * 1e3
print vbp_final residual_0u9_mv residual_1u0_mv residual_1u5_mv

let residual_mv = abs(v(vbp) - vbp_final) * 1e3
meas tran t_1mv when residual_mv=1 cross=last
meas tran t_65uv when residual_mv=0.065 cross=last
let settle_1mv_us = (t_1mv - 10u) * 1e6
let settle_65uv_us = (t_65uv - 10u) * 1e6
print settle_1mv_us settle_65uv_us

* hold line, within 10 mV of its final level
meas tran vhold_final find v(vhold) at=16u
let vhold_error_mv = abs(v(vhold) - vhold_final) * 1e3
meas tran t_hold when vhold_error_mv=10 cross=last
let hold_settle_us = (t_hold - 10u) * 1e6
print vhold_final hold_settle_us
.endc

.end
