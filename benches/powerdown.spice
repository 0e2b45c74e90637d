Posvid power-down current of VDDA, clock running and code 255 held

.include macro.spice
.include logic.spice

* clock, PD held high
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_src 0 {vddd}

* code 255 throughout
vcode0 code_src0 0 {vddd}
vcode1 code_src1 0 {vddd}
vcode2 code_src2 0 {vddd}
vcode3 code_src3 0 {vddd}
vcode4 code_src4 0 {vddd}
vcode5 code_src5 0 {vddd}
vcode6 code_src6 0 {vddd}
vcode7 code_src7 0 {vddd}

* A failed operating point falls back to a transient one silently, so the current is taken late in a transient.
.control
save i(vdda)
tran 1n 1u
rusage time
meas tran ivdda_avg avg i(vdda) from=0.6u to=1u
let ivdda_ua = -ivdda_avg * 1e6
print ivdda_ua
.endc
.end
