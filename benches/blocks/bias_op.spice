* posvid_bias operating point and headroom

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

* PD low through a driver resistance
vpd pd_source 0 0
rpd pd_source pd 1k

xbias vdda 0 iref pd vbp vbc vhold posvid_bias

* array gates, with the switch side held at the slow_cold CS level
xload vdda_load vbp vbc cs bias_array_load
xhold vhold goff 0 bias_hold_load
vgoff goff 0 1.0
vcs cs 0 0.85

.control
op

let sink_vdsat = @m.xbias.xn_sink0.msky130_fd_pr__nfet_01v8[vdsat]
let master_vdsat = @m.xbias.xp_master0.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_vdsat = @m.xbias.xp_cascode0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let unit_vdsat = @m.xload.xu0_0.msky130_fd_pr__pfet_01v8[vdsat]
let cell_cascode_vdsat = @m.xload.xc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let vbp_v = v(vbp)
let vbc_v = v(vbc)
let iref_v = v(iref)
let sink_margin_v = v(vbp) - sink_vdsat
let master_vsd_v = v(vdda) - v(xbias.master_mid)
let master_margin_v = master_vsd_v - master_vdsat
let cascode_margin_v = v(xbias.master_mid) - v(vbp) - cascode_vdsat
let unit_vsd_v = v(vdda_load) - v(xload.mid0)
let unit_margin_v = unit_vsd_v - unit_vdsat
let cell_cascode_margin_v = v(xload.mid0) - v(cs) - cell_cascode_vdsat
let ivdda_ua = -i(vdda) * 1e6
let iarray_ua = i(vcs) * 1e6
let ratio_error_pct = (i(vcs) / (-25.6 * i(vrefsup)) - 1) * 100
let vhold_v = v(vhold)
let hold_sink_ua = -i(vgoff) / 65 * 1e6

print vbp_v vbc_v iref_v sink_vdsat
print sink_margin_v master_vsd_v master_margin_v cascode_margin_v
print unit_vsd_v unit_margin_v cell_cascode_margin_v
print ivdda_ua iarray_ua ratio_error_pct
print vhold_v hold_sink_ua
.endc

.end
