posvid10_lsb_switch: the binary cells' CS level, drain junction, off leakage and step

* Run through signoff on the schematic at tt, slow_cold and fast_hot, and at both hot low-supply
* crossings with --at. The array's binary position (7,15) feeds one switch cell each for LSB0, LSB1,
* LSB2 and the dump quarter, whose D is held low.

.include ../../spice/posvid10_bias.spice
.include ../../spice/posvid10_array.spice
.include ../../spice/posvid10_lsb_switch.spice
.include ../../spice/posvid_load.spice

* supplies and bias, 10 uA into IREF with PD low
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10meg
vpd pd 0 0
xbias vdda 0 iref pd vbp vbc vhold posvid10_bias

* the array, every unary cell held at a CS level of full scale
xarray vdda vbp vbc
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs cs
+ cl0 cl1 cl2 cld
+ posvid10_array
vcs cs 0 0.75

* CL lines and well edges, as tools/make_dac.py posvid10 estimates them
cw_cl0 cl0 0 12.19f
cw_cl1 cl1 0 9.38f
cw_cl2 cl2 0 6.58f
cw_cld cld 0 2.24f
cwell_cl0 cl0 0 7.4f
cwell_cl1 cl1 0 7.4f
cwell_cl2 cl2 0 7.4f
cwell_cld cld 0 7.4f

* full-scale level of the corner: a load of Posvid's with 255.75 uA into each output
xfull fs fsb 0 vdda vddd posvid_load
ifs 0 fs 255.75u
ifsb 0 fsb 255.75u

* Output levels as fractions of the full scale. The default holds IOUT at 0 and IOUTB at full
* scale (codes near 0); the control section swaps them (codes near 1023) and sets both to half
* scale (the major carry). Each cell has its own ammeters on both outputs.
.param out_gain=0 outb_gain=1
eout out_level 0 fs 0 {out_gain}
eoutb outb_level 0 fs 0 {outb_gain}
vout0 iout0 out_level 0
voutb0 ioutb0 outb_level 0
vout1 iout1 out_level 0
voutb1 ioutb1 outb_level 0
vout2 iout2 out_level 0
voutb2 ioutb2 outb_level 0
voutd ioutd out_level 0
voutbd ioutbd outb_level 0

* code drive through the logic's output buffer: high for op, falls at 100 ns, rises at 600 ns
vin in 0 dc {vddd} pwl(0 {vddd} 100n {vddd} 101n 0 600n 0 601n {vddd})
xbuf in 0 0 vddd vddd d sky130_fd_sc_hd__buf_1

* switch cells
xlsb0 vdda 0 d cl0 iout0 ioutb0 vhold posvid10_lsb_switch
xlsb1 vdda 0 d cl1 iout1 ioutb1 vhold posvid10_lsb_switch
xlsb2 vdda 0 d cl2 iout2 ioutb2 vhold posvid10_lsb_switch
xdump vdda 0 0 cld ioutd ioutbd vhold posvid10_lsb_switch

.control
set num_threads=1

* Codes near 0: LSB0 to LSB2 on IOUT at 0 V with IOUTB at full scale, so their IOUTB drain
* junction sees the far output; the dump quarter is on IOUTB, which is the code-0 leakage case.
* far_bias is the far output above CS (forward bias of the off switch's drain to its well) and
* far_na the current that the cell puts into the far output, negative where that junction conducts.
op
let full_scale_v = v(fs)
let lsb0_ua = i(vout0) * 1e6
let lsb1_ua = i(vout1) * 1e6
let lsb2_ua = i(vout2) * 1e6
let dump_ua = i(voutbd) * 1e6
print full_scale_v lsb0_ua lsb1_ua lsb2_ua dump_ua
let lsb0_cs_above_near_mv = (v(cl0) - v(iout0)) * 1e3
let lsb1_cs_above_near_mv = (v(cl1) - v(iout1)) * 1e3
let lsb2_cs_above_near_mv = (v(cl2) - v(iout2)) * 1e3
let lsb0_far_bias_mv = (v(ioutb0) - v(cl0)) * 1e3
let lsb1_far_bias_mv = (v(ioutb1) - v(cl1)) * 1e3
let lsb2_far_bias_mv = (v(ioutb2) - v(cl2)) * 1e3
let lsb0_far_na = i(voutb0) * 1e9
let lsb1_far_na = i(voutb1) * 1e9
let lsb2_far_na = i(voutb2) * 1e9
print lsb0_cs_above_near_mv lsb1_cs_above_near_mv lsb2_cs_above_near_mv
print lsb0_far_bias_mv lsb1_far_bias_mv lsb2_far_bias_mv lsb0_far_na lsb1_far_na lsb2_far_na
let dump_cs_v = v(cld)
let dump_off_na = i(voutd) * 1e9
let dump_off_vsg_v = v(cld) - v(xdump.ga)
let dump_off_margin_v = v(xdump.ga) - v(xdump.gb)
let dump_cascode_vsd_v = v(xarray.nsplit) - v(cld)
print dump_cs_v dump_off_na dump_off_vsg_v dump_off_margin_v dump_cascode_vsd_v

* Codes near 1023: LSB0 to LSB2 on IOUT at full scale, where CS stands highest and their off
* switches leak into IOUTB at 0 V; the dump quarter is on IOUTB at 0 V with IOUT at full scale.
* off_vsg is the off switch's VSG, and off_margin how far it lies below the on switch's VSG, at
* which it would carry the whole cell current.
alterparam out_gain=1
alterparam outb_gain=0
reset
op
let lsb0_cs_v = v(cl0)
let lsb1_cs_v = v(cl1)
let lsb2_cs_v = v(cl2)
let lsb0_off_na = i(voutb0) * 1e9
let lsb1_off_na = i(voutb1) * 1e9
let lsb2_off_na = i(voutb2) * 1e9
let lsb0_off_vsg_v = v(cl0) - v(xlsb0.gb)
let lsb1_off_vsg_v = v(cl1) - v(xlsb1.gb)
let lsb2_off_vsg_v = v(cl2) - v(xlsb2.gb)
let lsb0_off_margin_v = v(xlsb0.gb) - v(xlsb0.ga)
let lsb1_off_margin_v = v(xlsb1.gb) - v(xlsb1.ga)
let lsb2_off_margin_v = v(xlsb2.gb) - v(xlsb2.ga)
print lsb0_cs_v lsb1_cs_v lsb2_cs_v lsb0_off_na lsb1_off_na lsb2_off_na
print lsb0_off_vsg_v lsb1_off_vsg_v lsb2_off_vsg_v lsb0_off_margin_v lsb1_off_margin_v lsb2_off_margin_v
let lsb0_cascode_vsd_v = v(xarray.nsplit) - v(cl0)
let lsb1_cascode_vsd_v = v(xarray.nsplit) - v(cl1)
let lsb2_cascode_vsd_v = v(xarray.nl2) - v(cl2)
let split_unit_vsd_v = v(vdda) - v(xarray.nsplit)
let lsb2_unit_vsd_v = v(vdda) - v(xarray.nl2)
print lsb0_cascode_vsd_v lsb1_cascode_vsd_v lsb2_cascode_vsd_v split_unit_vsd_v lsb2_unit_vsd_v
let dump_cs_above_near_mv = (v(cld) - v(ioutbd)) * 1e3
let dump_far_bias_mv = (v(ioutd) - v(cld)) * 1e3
let dump_far_na = i(voutd) * 1e9
print dump_cs_above_near_mv dump_far_bias_mv dump_far_na

* Steps at the ends (IOUT 0 V, IOUTB full scale) and at the major carry (both at half scale). D
* falls at 100 ns, which sends each cell to IOUTB, and rises at 600 ns, which brings it back to IOUT.
* Delay runs from D crossing half of VDDD to half of the current's arrival at the output the cell
* goes to, settle to the last time that current lies outside 0.5 LSB (0.125 uA) of its final value.
* iout_charge is the charge that IOUT receives beyond an ideal step at D's crossing, in fC (times
* the 2.35 kOhm load it gives the glitch area in pV*s). A failed meas keeps its old value, so each
* one is cleared first.
foreach case 0 1
  if $case = 0
    set level = ends
    alterparam out_gain=0
    alterparam outb_gain=1
  else
    set level = carry
    alterparam out_gain=0.5
    alterparam outb_gain=0.5
  end
  reset
  save v(d) v(vddd) i(vout0) i(voutb0) i(vout1) i(voutb1) i(vout2) i(voutb2)
  tran 0.05n 1100n
  let d_frac = v(d) / v(vddd)
  unlet t_d_fall t_d_rise
  meas tran t_d_fall when d_frac=0.5 fall=1
  meas tran t_d_rise when d_frac=0.5 rise=1
  foreach cell 0 1 2
    let a_i = i(vout{$cell})
    let b_i = i(voutb{$cell})
    unlet a_off a_end b_on t_b t_a t_b_set t_a_set q_fall q_rise
    meas tran a_off find a_i at=595n
    meas tran b_on find b_i at=595n
    meas tran a_end find a_i at=1095n
    let b_frac = b_i / b_on
    let a_frac = a_i / a_end
    let b_err = abs(b_i - b_on) - 0.125u
    let a_err = abs(a_i - a_end) - 0.125u
    let a_dev_fall = a_i - a_off
    let a_dev_rise = a_i - a_end
    meas tran t_b when b_frac=0.5 rise=1 from=100n to=600n
    meas tran t_a when a_frac=0.5 rise=1 from=600n to=1100n
    meas tran t_b_set when b_err=0 cross=last from=100n to=600n
    meas tran t_a_set when a_err=0 cross=last from=600n to=1100n
    meas tran q_fall integ a_dev_fall from=t_d_fall to=600n
    meas tran q_rise integ a_dev_rise from=t_d_rise to=1100n
    let lsb{$cell}_{$level}_to_ioutb_delay_ns = (t_b - t_d_fall) * 1e9
    let lsb{$cell}_{$level}_to_ioutb_settle_ns = (t_b_set - t_d_fall) * 1e9
    let lsb{$cell}_{$level}_to_ioutb_iout_charge_fc = q_fall * 1e15
    let lsb{$cell}_{$level}_to_iout_delay_ns = (t_a - t_d_rise) * 1e9
    let lsb{$cell}_{$level}_to_iout_settle_ns = (t_a_set - t_d_rise) * 1e9
    let lsb{$cell}_{$level}_to_iout_iout_charge_fc = q_rise * 1e15
    print lsb{$cell}_{$level}_to_ioutb_delay_ns lsb{$cell}_{$level}_to_ioutb_settle_ns lsb{$cell}_{$level}_to_ioutb_iout_charge_fc
    print lsb{$cell}_{$level}_to_iout_delay_ns lsb{$cell}_{$level}_to_iout_settle_ns lsb{$cell}_{$level}_to_iout_iout_charge_fc
  end
  destroy all
end
.endc

.end
