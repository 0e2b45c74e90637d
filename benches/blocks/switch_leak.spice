posvid_switch: power-down leakage of 65 drivers, D low, fast_hot

* corner: fast_hot, the only one at which the leakage budget is set
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.temp 125
.param vdd=1.98

.include ../../spice/posvid_array.spice
.include ../../spice/posvid_switch.spice
.include ../../spice/posvid_load.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, bias clamped as in power-down
* The drivers have their own VDDA source so that their current is read apart from the array's.
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vddd vddd 0 {vdd}

* The bias block's clamp holds the hold line at VSS in power-down.
vvhold vhold 0 0

xarr vdda vdda vdda cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ cs16 cs17 cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 cs31
+ cs32 cs33 cs34 cs35 cs36 cs37 cs38 cs39 cs40 cs41 cs42 cs43 cs44 cs45 cs46 cs47
+ cs48 cs49 cs50 cs51 cs52 cs53 cs54 cs55 cs56 cs57 cs58 cs59 cs60 cs61 cs62 cl0
+ cl1
+ posvid_array

* every cell steered to IOUTB, as the logic holds it in power-down
vin in 0 0
xbuf in 0 0 vddd vddd d sky130_fd_sc_hd__buf_1
xsw0 vdrv 0 d cs0 iout ioutb vhold posvid_switch
xsw1 vdrv 0 d cs1 iout ioutb vhold posvid_switch
xsw2 vdrv 0 d cs2 iout ioutb vhold posvid_switch
xsw3 vdrv 0 d cs3 iout ioutb vhold posvid_switch
xsw4 vdrv 0 d cs4 iout ioutb vhold posvid_switch
xsw5 vdrv 0 d cs5 iout ioutb vhold posvid_switch
xsw6 vdrv 0 d cs6 iout ioutb vhold posvid_switch
xsw7 vdrv 0 d cs7 iout ioutb vhold posvid_switch
xsw8 vdrv 0 d cs8 iout ioutb vhold posvid_switch
xsw9 vdrv 0 d cs9 iout ioutb vhold posvid_switch
xsw10 vdrv 0 d cs10 iout ioutb vhold posvid_switch
xsw11 vdrv 0 d cs11 iout ioutb vhold posvid_switch
xsw12 vdrv 0 d cs12 iout ioutb vhold posvid_switch
xsw13 vdrv 0 d cs13 iout ioutb vhold posvid_switch
xsw14 vdrv 0 d cs14 iout ioutb vhold posvid_switch
xsw15 vdrv 0 d cs15 iout ioutb vhold posvid_switch
xsw16 vdrv 0 d cs16 iout ioutb vhold posvid_switch
xsw17 vdrv 0 d cs17 iout ioutb vhold posvid_switch
xsw18 vdrv 0 d cs18 iout ioutb vhold posvid_switch
xsw19 vdrv 0 d cs19 iout ioutb vhold posvid_switch
xsw20 vdrv 0 d cs20 iout ioutb vhold posvid_switch
xsw21 vdrv 0 d cs21 iout ioutb vhold posvid_switch
xsw22 vdrv 0 d cs22 iout ioutb vhold posvid_switch
xsw23 vdrv 0 d cs23 iout ioutb vhold posvid_switch
xsw24 vdrv 0 d cs24 iout ioutb vhold posvid_switch
xsw25 vdrv 0 d cs25 iout ioutb vhold posvid_switch
xsw26 vdrv 0 d cs26 iout ioutb vhold posvid_switch
xsw27 vdrv 0 d cs27 iout ioutb vhold posvid_switch
xsw28 vdrv 0 d cs28 iout ioutb vhold posvid_switch
xsw29 vdrv 0 d cs29 iout ioutb vhold posvid_switch
xsw30 vdrv 0 d cs30 iout ioutb vhold posvid_switch
xsw31 vdrv 0 d cs31 iout ioutb vhold posvid_switch
xsw32 vdrv 0 d cs32 iout ioutb vhold posvid_switch
xsw33 vdrv 0 d cs33 iout ioutb vhold posvid_switch
xsw34 vdrv 0 d cs34 iout ioutb vhold posvid_switch
xsw35 vdrv 0 d cs35 iout ioutb vhold posvid_switch
xsw36 vdrv 0 d cs36 iout ioutb vhold posvid_switch
xsw37 vdrv 0 d cs37 iout ioutb vhold posvid_switch
xsw38 vdrv 0 d cs38 iout ioutb vhold posvid_switch
xsw39 vdrv 0 d cs39 iout ioutb vhold posvid_switch
xsw40 vdrv 0 d cs40 iout ioutb vhold posvid_switch
xsw41 vdrv 0 d cs41 iout ioutb vhold posvid_switch
xsw42 vdrv 0 d cs42 iout ioutb vhold posvid_switch
xsw43 vdrv 0 d cs43 iout ioutb vhold posvid_switch
xsw44 vdrv 0 d cs44 iout ioutb vhold posvid_switch
xsw45 vdrv 0 d cs45 iout ioutb vhold posvid_switch
xsw46 vdrv 0 d cs46 iout ioutb vhold posvid_switch
xsw47 vdrv 0 d cs47 iout ioutb vhold posvid_switch
xsw48 vdrv 0 d cs48 iout ioutb vhold posvid_switch
xsw49 vdrv 0 d cs49 iout ioutb vhold posvid_switch
xsw50 vdrv 0 d cs50 iout ioutb vhold posvid_switch
xsw51 vdrv 0 d cs51 iout ioutb vhold posvid_switch
xsw52 vdrv 0 d cs52 iout ioutb vhold posvid_switch
xsw53 vdrv 0 d cs53 iout ioutb vhold posvid_switch
xsw54 vdrv 0 d cs54 iout ioutb vhold posvid_switch
xsw55 vdrv 0 d cs55 iout ioutb vhold posvid_switch
xsw56 vdrv 0 d cs56 iout ioutb vhold posvid_switch
xsw57 vdrv 0 d cs57 iout ioutb vhold posvid_switch
xsw58 vdrv 0 d cs58 iout ioutb vhold posvid_switch
xsw59 vdrv 0 d cs59 iout ioutb vhold posvid_switch
xsw60 vdrv 0 d cs60 iout ioutb vhold posvid_switch
xsw61 vdrv 0 d cs61 iout ioutb vhold posvid_switch
xsw62 vdrv 0 d cs62 iout ioutb vhold posvid_switch
xsw63 vdrv 0 d cl0 iout ioutb vhold posvid_switch
xsw64 vdrv 0 d cl1 iout ioutb vhold posvid_switch

xload iout ioutb 0 vdda 0 posvid_load
xcl iout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save i(vdrv) i(vdda)
let cell = 0
while cell < 65
  save @m.xsw{$&cell}.xhda.msky130_fd_pr__nfet_01v8[id] @m.xsw{$&cell}.xhdb.msky130_fd_pr__nfet_01v8[id]
  let cell = cell + 1
end
tran 1n 2u

* hold current, both sinks of every cell
let ihold = 0 * time
let cell = 0
while cell < 65
  let ihold = ihold + @m.xsw{$&cell}.xhda.msky130_fd_pr__nfet_01v8[id] + @m.xsw{$&cell}.xhdb.msky130_fd_pr__nfet_01v8[id]
  let cell = cell + 1
end
meas tran ihold_avg avg ihold from=1.8u to=2u
let hold_na = ihold_avg * 1e9
print hold_na

* average over the last 200 ns, once the follower outputs have crept up
meas tran idrv avg i(vdrv) from=1.8u to=2u
meas tran iarr avg i(vdda) from=1.8u to=2u
let drivers_ua = -idrv * 1e6
let array_ua = -iarr * 1e6
print drivers_ua array_ua
.endc

.end
