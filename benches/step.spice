Posvid major-carry step: 127, 128, 127 at 10 MS/s, each held 0.5 us

.include macro.spice
.include logic.spice

* clock, PD falling in mid-cycle
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)

* code: 127, then 128 loaded on the edge at 1850 ns, then 127 loaded at 2350 ns
vcode0 code_src0 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode1 code_src1 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode2 code_src2 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode3 code_src3 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode4 code_src4 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode5 code_src5 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode6 code_src6 0 pwl(0n {vddd} 1700n {vddd} 1701n 0 2200n 0 2201n {vddd})
vcode7 code_src7 0 pwl(0n 0 1700n 0 1701n {vddd} 2200n {vddd} 2201n 0)

.save v(iout) v(clk) v(xdut.xsw55.ga) v(xdut.xsw55.gb) v(xdut.xarray.n55) v(xdut.cs55)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2852n 0 1n
rusage time
wrdata step.dat v(iout) v(clk) v(xdut.xsw55.ga) v(xdut.xsw55.gb) v(xdut.xarray.n55) v(xdut.cs55)
.endc
.end
