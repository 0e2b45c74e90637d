Posvid code walk at 10 MS/s: both LSBs, a code in every row group, 0 and 255

.include macro.spice
.include logic.spice

* clock, PD falling in mid-cycle
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)

* code: 0 1 2 4 21 50 81 114 127 128 146 179 210 243 252 255, one a cycle from 1300 ns
vcode0 code_src0 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1600n 0 1601n {vddd} 1700n {vddd} 1701n 0 1800n 0 1801n {vddd} 1900n {vddd} 1901n 0 2000n 0 2001n {vddd} 2100n {vddd} 2101n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd} 2600n {vddd} 2601n 0 2700n 0 2701n {vddd})
vcode1 code_src1 0 pwl(0n 0 1400n 0 1401n {vddd} 1500n {vddd} 1501n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2100n {vddd} 2101n 0 2200n 0 2201n {vddd} 2600n {vddd} 2601n 0 2700n 0 2701n {vddd})
vcode2 code_src2 0 pwl(0n 0 1500n 0 1501n {vddd} 1700n {vddd} 1701n 0 2000n 0 2001n {vddd} 2100n {vddd} 2101n 0 2600n 0 2601n {vddd})
vcode3 code_src3 0 pwl(0n 0 2000n 0 2001n {vddd} 2100n {vddd} 2101n 0 2600n 0 2601n {vddd})
vcode4 code_src4 0 pwl(0n 0 1600n 0 1601n {vddd} 2100n {vddd} 2101n 0 2200n 0 2201n {vddd})
vcode5 code_src5 0 pwl(0n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2100n {vddd} 2101n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode6 code_src6 0 pwl(0n 0 1800n 0 1801n {vddd} 2100n {vddd} 2101n 0 2400n 0 2401n {vddd})
vcode7 code_src7 0 pwl(0n 0 2100n 0 2101n {vddd})

.save v(iout) v(clk)
.save v(d0)
.save v(d1)
.save v(d2)
.save v(d3)
.save v(d4)
.save v(d5)
.save v(d6)
.save v(d7)
.save v(d8)
.save v(d9)
.save v(d10)
.save v(d11)
.save v(d12)
.save v(d13)
.save v(d14)
.save v(d15)
.save v(d16)
.save v(d17)
.save v(d18)
.save v(d19)
.save v(d20)
.save v(d21)
.save v(d22)
.save v(d23)
.save v(d24)
.save v(d25)
.save v(d26)
.save v(d27)
.save v(d28)
.save v(d29)
.save v(d30)
.save v(d31)
.save v(d32)
.save v(d33)
.save v(d34)
.save v(d35)
.save v(d36)
.save v(d37)
.save v(d38)
.save v(d39)
.save v(d40)
.save v(d41)
.save v(d42)
.save v(d43)
.save v(d44)
.save v(d45)
.save v(d46)
.save v(d47)
.save v(d48)
.save v(d49)
.save v(d50)
.save v(d51)
.save v(d52)
.save v(d53)
.save v(d54)
.save v(d55)
.save v(d56)
.save v(d57)
.save v(d58)
.save v(d59)
.save v(d60)
.save v(d61)
.save v(d62)
.save v(d63)
.save v(d64)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2952n 0 1n
rusage time
wrdata walk.dat v(iout) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39) v(d40) v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47) v(d48) v(d49) v(d50) v(d51) v(d52) v(d53) v(d54) v(d55) v(d56) v(d57) v(d58) v(d59) v(d60) v(d61) v(d62) v(d63) v(d64)
.endc
.end
