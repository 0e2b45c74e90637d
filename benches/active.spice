Posvid active current of VDDA, codes toggling 0 and 255 at 10 MS/s

.include macro.spice
.include logic.spice

* clock, PD falling in mid-cycle
vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)

* code: 255 and 0 in turn from 1300 ns, loaded from the edge at 1450 ns
vcode0 code_src0 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode1 code_src1 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode2 code_src2 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode3 code_src3 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode4 code_src4 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode5 code_src5 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode6 code_src6 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})
vcode7 code_src7 0 pwl(0n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd})

* ten whole cycles, from the edge at 1650 ns
.save i(vdda)
* The step limit is 1 ns, since the default (the 0.1 ns print step) cost several times the CPU
* for the same average.
.tran 0.1n 2660n 0 1n
.meas tran ivdda_avg avg i(vdda) from=1650.5n to=2650.5n
.meas tran ivdda_ma param='-ivdda_avg*1e3'
.end
