Posvid wake-up: code 255 held, PD falling in mid-cycle

.include macro.spice
.include logic.spice

* clock, PD falling in mid-cycle
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)

* code 255 throughout
vcode0 code_src0 0 {vddd}
vcode1 code_src1 0 {vddd}
vcode2 code_src2 0 {vddd}
vcode3 code_src3 0 {vddd}
vcode4 code_src4 0 {vddd}
vcode5 code_src5 0 {vddd}
vcode6 code_src6 0 {vddd}
vcode7 code_src7 0 {vddd}

* The final value is taken at 3 us, 1.4 us past the 1.5 us point, about twenty VBP time constants.
.save v(iout) v(clk) v(pd) v(ready) v(xdut.vbp)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3u 0 1n
rusage time
wrdata wake.dat v(iout) v(clk) v(pd) v(ready) v(xdut.vbp)
.endc
.end
