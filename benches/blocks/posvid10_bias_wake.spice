posvid10_bias: power-down current and wake into the full VBP load

.include ../../spice/posvid10_bias.spice
.include ../../spice/posvid10_array.spice
.include posvid10_hold_load.spice

* CS level of code 1023, lower at low supply
.param vcs = {vdd < 1.7 ? 0.75 : 0.85}

* supplies, the array on its own so that the load's leakage reads apart
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}

* chip reference, 10 uA with 10 MOhm from its own supply
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10meg

* PD at VDDD, falls at 1 us with a 1 ns edge; op sees it low
vpd pd 0 dc 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)

xbias vdda 0 iref pd vbp vbc vhold posvid10_bias
xarray vdda_load vbp vbc
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs
+ posvid10_array
vcs cs 0 {vcs}
xhold vhold goff 0 posvid10_hold_load
vgoff goff 0 1.0

* VBP grid and spine of the drawn array, 700 um at 0.2 fF/um
cw_vbp vbp 0 140f

* The residual is tens of uV on a 0.3 to 0.9 V node, so the tolerances are tightened.
* The power-down operating point has fA currents at slow_cold and falls back to a transient op,
* which leaves VBP wherever the ramp stops; 1 TOhm to ground on every node lets it converge.
.option reltol=1e-5 vntol=1e-7 method=gear rshunt=1e12

.control
set num_threads=1

* settled state, PD low
op
let vbp_op = v(vbp)
let ngate_op = v(xbias.ngate)
let active_bias_ua = -i(vdda) * 1e6
let array_ua = i(vcs) * 1e6
let unit_gm_over_i = @m.xarray.xu_0_0.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xarray.xu_0_0.msky130_fd_pr__pfet_01v8[id])
let master_ua = abs(@m.xbias.xp_master0.msky130_fd_pr__pfet_01v8[id]) * 280e6
let sink_vds = v(xbias.sink_mid)
let sink_vdsat = @m.xbias.xn_sink0.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vds = v(vbp) - v(xbias.sink_mid)
let cascode_vdsat = @m.xbias.xn_cascode0.msky130_fd_pr__nfet_01v8[vdsat]
let unit_vsd = v(vdda_load) - v(xarray.n0)
let master_vsd = v(vdda) - v(xbias.master_mid)
let vbc_offset_mv = (v(vbc) - v(xbias.vbc_bias)) * 1e3
let hold_na = abs(@m.xbias.xp_hold.msky130_fd_pr__pfet_01v8[id]) / 40 * 1e9
let iref_ua = -i(vrefsup) * 1e6
let fullscale_error_pct = (array_ua * 1023 / 1024 / 255.75 - 1) * 100
let ratio_error_pct = (array_ua / (25.6 * iref_ua) - 1) * 100
print vbp_op unit_gm_over_i active_bias_ua array_ua master_ua iref_ua fullscale_error_pct ratio_error_pct
print sink_vds sink_vdsat cascode_vds cascode_vdsat unit_vsd master_vsd vbc_offset_mv hold_na

save v(vbp) v(vbc) v(xbias.ngate) v(xbias.vcn) i(vdda) i(vload) i(vcs)
tran 2n 5u 0 5n

* power-down, static, just before PD falls
meas tran ipd_bias avg i(vdda) from=0.8u to=1u
meas tran ipd_load avg i(vload) from=0.8u to=1u
meas tran vbp_pd find v(vbp) at=1u
let pd_bias_ua = -ipd_bias * 1e6
let pd_load_ua = -ipd_load * 1e6
let keeper_error_mv = (vbp_pd - op1.vbp_op) * 1e3
print pd_bias_ua pd_load_ua vbp_pd keeper_error_mv

* IREF node, last time outside 1 % of its final value
let ngate_error = abs(v(xbias.ngate) - op1.ngate_op) / op1.ngate_op
meas tran t_ngate when ngate_error=0.01 cross=last
let iref_node_99_ns = (t_ngate - 1u) * 1e9
print iref_node_99_ns

* VBP residual against the settled value, as code 1023's error
meas tran vbp_1200 find v(vbp) at=2.2u
meas tran vbp_1500 find v(vbp) at=2.5u
meas tran vbp_end find v(vbp) at=5u
let lsb_per_v = op1.unit_gm_over_i * 1023
let residual_1200_lsb = abs(vbp_1200 - op1.vbp_op) * lsb_per_v
let residual_1500_lsb = abs(vbp_1500 - op1.vbp_op) * lsb_per_v
let residual_1200_uv = (vbp_1200 - op1.vbp_op) * 1e6
let residual_1500_uv = (vbp_1500 - op1.vbp_op) * 1e6
let tail_uv = (vbp_end - op1.vbp_op) * 1e6
print residual_1200_lsb residual_1500_lsb residual_1200_uv residual_1500_uv tail_uv

let residual_uv = abs(v(vbp) - op1.vbp_op) * 1e6
let quarter_lsb_uv = 0.25 / lsb_per_v * 1e6
meas tran t_quarter when residual_uv=quarter_lsb_uv cross=last
let settle_quarter_lsb_ns = (t_quarter - 1u) * 1e9
print quarter_lsb_uv settle_quarter_lsb_ns
.endc

.end
