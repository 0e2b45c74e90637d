posvid10_bias: start-up from zero with PD low and the reference late

.include ../../spice/posvid10_bias.spice
.include ../../spice/posvid10_array.spice
.include posvid10_hold_load.spice

.param vcs = {vdd < 1.7 ? 0.75 : 0.85}

* VDDA ramps from zero in 5 us, the reference's supply from 8 to 9 us; op sees them up
vdda vdda 0 dc {vdd} pwl(0 0 5u {vdd})
vload vdda_load 0 dc {vdd} pwl(0 0 5u {vdd})
vrefsup refsup 0 dc {vdd} pwl(0 0 8u 0 9u {vdd})

* The reference current follows its supply, so it starts with the supply.
bref refsup iref i = 10u * min(1, max(0, v(refsup) / {vdd}))
rref refsup iref 10meg

vpd pd 0 0

xbias vdda 0 iref pd vbp vbc vhold posvid10_bias
xarray vdda_load vbp vbc
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs
+ posvid10_array
vcs cs 0 dc {vcs} pwl(0 0 5u {vcs})
xhold vhold goff 0 posvid10_hold_load
vgoff goff 0 dc 1.0 pwl(0 0 5u 1.0)
cw_vbp vbp 0 140f

.option reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1

* static operating point
op
let vbp_static = v(vbp)
let vbc_static = v(vbc)
let vhold_static = v(vhold)
let array_static_ua = i(vcs) * 1e6
let vdda_static_ua = -i(vdda) * 1e6

save v(vbp) v(vbc) v(vhold) v(iref) i(vdda) i(vcs) i(vrefsup)
tran 5n 15u 0 20n uic

* before the reference arrives every mirror must be off
* from 0.5 us after the ramps, which charge the nodes' capacitance
meas tran iarray_before_max max i(vcs) from=5.5u to=7.9u
meas tran ivdda_before_min min i(vdda) from=5.5u to=7.9u
let iarray_before_ua = iarray_before_max * 1e6
let ivdda_before_ua = -ivdda_before_min * 1e6
print iarray_before_ua ivdda_before_ua

* after it, against the static operating point
meas tran vbp_end find v(vbp) at=15u
meas tran vbc_end find v(vbc) at=15u
meas tran vhold_end find v(vhold) at=15u
meas tran iarray_end find i(vcs) at=15u
meas tran ivdda_end find i(vdda) at=15u
meas tran iref_end find i(vrefsup) at=15u
let vbp_error_uv = (vbp_end - op1.vbp_static) * 1e6
let vbc_error_mv = (vbc_end - op1.vbc_static) * 1e3
let vhold_error_mv = (vhold_end - op1.vhold_static) * 1e3
let array_error_pct = (iarray_end * 1e6 / op1.array_static_ua - 1) * 100
let vdda_error_pct = (-ivdda_end * 1e6 / op1.vdda_static_ua - 1) * 100
let ratio_error_pct = (iarray_end / (-25.6 * iref_end) - 1) * 100
print vbp_error_uv vbc_error_mv vhold_error_mv array_error_pct vdda_error_pct ratio_error_pct

* time from the reference's supply to 99 % of the array current
let array_ua = i(vcs) * 1e6
let on_level = 0.99 * op1.array_static_ua
meas tran t_on when array_ua=on_level cross=1
let start_us = (t_on - 8u) * 1e6
print start_us
.endc

.end
