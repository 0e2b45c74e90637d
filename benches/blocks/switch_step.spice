posvid_switch: one unary cell steered by its driver, 4 uA steps on IOUT

* corner (tt): slow_cold is ss, -40 C, 1.62 V, VBP 0.281, VBC 0.47 with parameters_res_high after the .lib
* line, fast_hot is ff, 125 C, 1.98 V, VBP 0.869, VBC 1.0 with parameters_res_low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vbp=0.552 vbc=0.70

.include ../../spice/posvid_array.spice
.include ../../spice/posvid_switch.spice
.include ../../spice/posvid_load.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include hold_bias.spice

* supplies and bias
* VBP and VBC stand for posvid_bias, set for 1 uA a unit and about 0.45 V across the units at tt,
* and hold_bias for its hold line.
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vddd vddd 0 {vdd}
vvbp vbp 0 {vbp}
vvbc vbc 0 {vbc}
xhold vdda 0 vhold hold_bias

* cell 0 on the driver, every other cell into a dummy output
xarr vdda vbp vbc cs0
+ dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump
+ dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump
+ dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump
+ posvid_array
vdump dump 0 0.8

* code drive, 10 MS/s, through the logic's output buffer
vin in 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 220n 0 221n {vdd} 320n {vdd} 321n 0)
xbuf in 0 0 vddd vddd d sky130_fd_sc_hd__buf_1
xdut vdrv 0 d cs0 iout ioutb vhold posvid_switch

* load, next stage, and the other cells as fixed currents
* The first pass sits at the major carry (both outputs near 0.3 V), the second at full scale, where
* CS must swing furthest between the two outputs.
.param ipeda=126u
.param ipedb={251u - ipeda}
xload iout ioutb 0 vdda vddd posvid_load
xcl iout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
ipeda 0 iout {ipeda}
ipedb 0 ioutb {ipedb}

* wire from the cascode drain to the switch pair, as estimated at the top level
cw cs0 0 15f

.control
foreach pedestal 126e-6 251e-6
alterparam ipeda=$pedestal
reset
echo "pedestal on IOUT $pedestal"
save v(d) v(xdut.ga) v(xdut.gb) v(cs0) v(xarr.n0) v(iout) v(ioutb) i(vdrv)
save @m.xarr.xc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.02n 420n

* crossing of the switch gates
let gap = v(xdut.ga) - v(xdut.gb)
meas tran t_cross_rise when gap=0 cross=1 from=219n to=240n
meas tran t_cross_fall when gap=0 cross=1 from=319n to=340n
meas tran cross_rise_v find v(xdut.ga) at=t_cross_rise
meas tran cross_fall_v find v(xdut.ga) at=t_cross_fall

* off gate level just before each transition
meas tran off_rise_v find v(xdut.ga) at=219n
meas tran off_fall_v find v(xdut.gb) at=319n

* CS and cascode margin through both transitions
meas tran cs_min min v(cs0) from=215n to=420n
meas tran cs_max max v(cs0) from=215n to=420n
let margin = v(xarr.n0) - v(cs0) - @m.xarr.xc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran cascode_margin_min min margin from=215n to=420n

* settling to 0.5 LSB, final value at the end of each hold
meas tran iout_high find v(iout) at=319n
meas tran iout_low find v(iout) at=419n
let lsb = (iout_high - iout_low) / 4
let err_rise = abs(v(iout) - iout_high) - lsb / 2
let err_fall = abs(v(iout) - iout_low) - lsb / 2
meas tran t_rise when err_rise=0 cross=last from=220n to=319n
meas tran t_fall when err_fall=0 cross=last from=320n to=419n
let settle_rise_ns = (t_rise - 220n) * 1e9
let settle_fall_ns = (t_fall - 320n) * 1e9
let lsb_mv = lsb * 1e3
print lsb_mv settle_rise_ns settle_fall_ns

* IOUT moving the wrong way at the start of each step
meas tran iout_min_rise min v(iout) from=220n to=240n
meas tran iout_max_fall max v(iout) from=320n to=340n
let kick_rise_lsb = (iout_low - iout_min_rise) / lsb
let kick_fall_lsb = (iout_max_fall - iout_high) / lsb
print kick_rise_lsb kick_fall_lsb

* driver supply over one rise and one fall
meas tran idrv_avg avg i(vdrv) from=120n to=320n
let idrv_65_ua = -idrv_avg * 65 * 1e6
print idrv_65_ua
destroy all
end
.endc

.end
