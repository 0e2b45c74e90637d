* posvid_bias start-up from zero with PD low

* Run through signoff on the schematic (make bias-startup) at every corner.
.include bias_array_load.spice

* VDDA ramps from zero in 5 us, the reference's supply comes up late, from 8 to 9 us
vdda vdda 0 pwl(0 0 5u {vdd})
vload vdda_load 0 pwl(0 0 5u {vdd})
vrefsup refsup 0 pwl(0 0 8u 0 9u {vdd})

* The reference current follows its supply, so it starts with the supply.
bref refsup iref i = 10u * min(1, max(0, v(refsup) / {vdd}))
rref refsup iref 10meg

vpd pd_source 0 0
rpd pd_source pd 1k

xbias vdda 0 iref pd vbp vbc vhold posvid_bias
xload vdda_load vbp vbc cs bias_array_load
xhold vhold goff 0 bias_hold_load
vgoff goff 0 pwl(0 0 5u 1.0)
vcs cs 0 pwl(0 0 5u 0.85)

.option reltol=1e-5 vntol=1e-7 method=gear

.control
save v(vbp) v(vbc) v(vhold) v(iref) i(vdda) i(vcs) i(vrefsup)
tran 5n 20u 0 20n uic

* before the reference arrives every mirror must be off
meas tran iarray_before find i(vcs) at=7.9u
let iarray_before_ua = iarray_before * 1e6

* after it, the operating point must match the static one
meas tran vbp_end find v(vbp) at=20u
meas tran vbc_end find v(vbc) at=20u
meas tran vhold_end find v(vhold) at=20u
meas tran iarray_end find i(vcs) at=20u
meas tran ivdda_end find i(vdda) at=20u
meas tran iref_end find i(vrefsup) at=20u
let iarray_end_ua = iarray_end * 1e6
let ivdda_end_ua = -ivdda_end * 1e6
let ratio_error_pct = (iarray_end / (-25.6 * iref_end) - 1) * 100
print iarray_before_ua vbp_end vbc_end vhold_end iarray_end_ua ivdda_end_ua ratio_error_pct

let iarray_ua = i(vcs) * 1e6
meas tran t_on when iarray_ua=200 cross=1
let start_us = (t_on - 8u) * 1e6
print start_us
.endc

.end
