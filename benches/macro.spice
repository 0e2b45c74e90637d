* Posvid macro with the chip's reference and the next stage

.include ../spice/posvid_dac.spice

* KLU solves the macro's large matrix in a fifth to two fifths less CPU time, with the same figures.
.option klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* chip reference
* The reference has a supply of its own, so none of IREF's 10 uA is counted in VDDA.
vref_supply ref_supply 0 3.3
iref ref_supply iref 10u
rref_out ref_supply iref 100Meg

xdut vdda 0 iref pd
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21
+ d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41
+ d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61
+ d62 d63 d64 iout ioutb ready posvid_dac

* next stage on IOUT, 2 pF of MIM
xload_cap1 iout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload_cap2 iout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
