posvid_load: IOUT at code 255 with the array and every switch on, tt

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
* VBP and VBC stand for posvid_bias, set for 1 uA a unit, and hold_bias for its hold line.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvbp vbp 0 {vbp}
vvbc vbc 0 {vbc}
xhold vdda 0 vhold hold_bias

xarr vdda vbp vbc cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ cs32 cs33 cs34 cs35 cs36 cs37 cs38 cs39 cs40 cs41 cs42 cs43 cs44 cs45 cs46 cs47
+ cs48 cs49 cs50 cs51 cs52 cs53 cs54 cs55 cs56 cs57 cs58 cs59 cs60 cs61 cs62 cl0
+ cl1
+ posvid_array

* code 255, every cell on IOUT
vin in 0 {vdd}
xbuf in 0 0 vddd vddd d sky130_fd_sc_hd__buf_1
xsw0 vdda 0 d cs0 iout ioutb vhold posvid_switch
xsw1 vdda 0 d cs1 iout ioutb vhold posvid_switch
xsw2 vdda 0 d cs2 iout ioutb vhold posvid_switch
xsw3 vdda 0 d cs3 iout ioutb vhold posvid_switch
xsw4 vdda 0 d cs4 iout ioutb vhold posvid_switch
xsw5 vdda 0 d cs5 iout ioutb vhold posvid_switch
xsw6 vdda 0 d cs6 iout ioutb vhold posvid_switch
xsw7 vdda 0 d cs7 iout ioutb vhold posvid_switch
xsw8 vdda 0 d cs8 iout ioutb vhold posvid_switch
xsw9 vdda 0 d cs9 iout ioutb vhold posvid_switch
xsw10 vdda 0 d cs10 iout ioutb vhold posvid_switch
xsw11 vdda 0 d cs11 iout ioutb vhold posvid_switch
xsw12 vdda 0 d cs12 iout ioutb vhold posvid_switch
xsw13 vdda 0 d cs13 iout ioutb vhold posvid_switch
xsw14 vdda 0 d cs14 iout ioutb vhold posvid_switch
xsw15 vdda 0 d cs15 iout ioutb vhold posvid_switch
xsw16 vdda 0 d cs16 iout ioutb vhold posvid_switch
xsw17 vdda 0 d cs17 iout ioutb vhold posvid_switch
xsw18 vdda 0 d cs18 iout ioutb vhold posvid_switch
xsw19 vdda 0 d cs19 iout ioutb vhold posvid_switch
xsw20 vdda 0 d cs20 iout ioutb vhold posvid_switch
xsw21 vdda 0 d cs21 iout ioutb vhold posvid_switch
xsw22 vdda 0 d cs22 iout ioutb vhold posvid_switch
xsw23 vdda 0 d cs23 iout ioutb vhold posvid_switch
xsw24 vdda 0 d cs24 iout ioutb vhold posvid_switch
xsw25 vdda 0 d cs25 iout ioutb vhold posvid_switch
xsw26 vdda 0 d cs26 iout ioutb vhold posvid_switch
xsw27 vdda 0 d cs27 iout ioutb vhold posvid_switch
xsw28 vdda 0 d cs28 iout ioutb vhold posvid_switch
xsw29 vdda 0 d cs29 iout ioutb vhold posvid_switch
xsw30 vdda 0 d cs30 iout ioutb vhold posvid_switch
xsw31 vdda 0 d cs31 iout ioutb vhold posvid_switch
xsw32 vdda 0 d cs32 iout ioutb vhold posvid_switch
xsw33 vdda 0 d cs33 iout ioutb vhold posvid_switch
xsw34 vdda 0 d cs34 iout ioutb vhold posvid_switch
xsw35 vdda 0 d cs35 iout ioutb vhold posvid_switch
xsw36 vdda 0 d cs36 iout ioutb vhold posvid_switch
xsw37 vdda 0 d cs37 iout ioutb vhold posvid_switch
xsw38 vdda 0 d cs38 iout ioutb vhold posvid_switch
xsw39 vdda 0 d cs39 iout ioutb vhold posvid_switch
xsw40 vdda 0 d cs40 iout ioutb vhold posvid_switch
xsw41 vdda 0 d cs41 iout ioutb vhold posvid_switch
xsw42 vdda 0 d cs42 iout ioutb vhold posvid_switch
xsw43 vdda 0 d cs43 iout ioutb vhold posvid_switch
xsw44 vdda 0 d cs44 iout ioutb vhold posvid_switch
xsw45 vdda 0 d cs45 iout ioutb vhold posvid_switch
xsw46 vdda 0 d cs46 iout ioutb vhold posvid_switch
xsw47 vdda 0 d cs47 iout ioutb vhold posvid_switch
xsw48 vdda 0 d cs48 iout ioutb vhold posvid_switch
xsw49 vdda 0 d cs49 iout ioutb vhold posvid_switch
xsw50 vdda 0 d cs50 iout ioutb vhold posvid_switch
xsw51 vdda 0 d cs51 iout ioutb vhold posvid_switch
xsw52 vdda 0 d cs52 iout ioutb vhold posvid_switch
xsw53 vdda 0 d cs53 iout ioutb vhold posvid_switch
xsw54 vdda 0 d cs54 iout ioutb vhold posvid_switch
xsw55 vdda 0 d cs55 iout ioutb vhold posvid_switch
xsw56 vdda 0 d cs56 iout ioutb vhold posvid_switch
xsw57 vdda 0 d cs57 iout ioutb vhold posvid_switch
xsw58 vdda 0 d cs58 iout ioutb vhold posvid_switch
xsw59 vdda 0 d cs59 iout ioutb vhold posvid_switch
xsw60 vdda 0 d cs60 iout ioutb vhold posvid_switch
xsw61 vdda 0 d cs61 iout ioutb vhold posvid_switch
xsw62 vdda 0 d cs62 iout ioutb vhold posvid_switch
xsw63 vdda 0 d cl0 iout ioutb vhold posvid_switch
xsw64 vdda 0 d cl1 iout ioutb vhold posvid_switch

* load, with ammeters on both outputs
vmeas iout iout_load 0
vmeasb ioutb ioutb_load 0
xload iout_load ioutb_load 0 vdda vddd posvid_load

.control
op
let fullscale_v = v(iout)
let fullscale_ua = i(vmeas) * 1e6
let load_ohm = v(iout) / i(vmeas)
let ioutb_ua = i(vmeasb) * 1e6
print fullscale_v fullscale_ua load_ohm ioutb_ua

* headroom of cell 0 and LSB0 at full scale
let cs0_v = v(cs0)
let cascode_margin = v(xarr.n0) - v(cs0) - @m.xarr.xc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let unit_margin = v(vdda) - v(xarr.n0) - @m.xarr.xu_0_0.msky130_fd_pr__pfet_01v8[vdsat]
let lsb0_cascode_margin = v(xarr.nl0) - v(cl0) - @m.xarr.xcl0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let lsb0_unit_vsd = v(vdda) - v(xarr.nl0)
let unit_vsd = v(vdda) - v(xarr.n0)
print cs0_v cascode_margin unit_margin lsb0_cascode_margin unit_vsd lsb0_unit_vsd
.endc

.end
