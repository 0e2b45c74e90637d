Posvid full scale against VDDA, every cell on IOUT

.include macro.spice

* code 255, held at the drive pins
vpd pd 0 0
vready ready 0 {vddd}
vd0 d0 0 {vddd}
vd1 d1 0 {vddd}
vd2 d2 0 {vddd}
vd3 d3 0 {vddd}
vd4 d4 0 {vddd}
vd5 d5 0 {vddd}
vd6 d6 0 {vddd}
vd7 d7 0 {vddd}
vd8 d8 0 {vddd}
vd9 d9 0 {vddd}
vd10 d10 0 {vddd}
vd11 d11 0 {vddd}
vd12 d12 0 {vddd}
vd13 d13 0 {vddd}
vd14 d14 0 {vddd}
vd15 d15 0 {vddd}
vd16 d16 0 {vddd}
vd17 d17 0 {vddd}
vd18 d18 0 {vddd}
vd19 d19 0 {vddd}
vd20 d20 0 {vddd}
vd21 d21 0 {vddd}
vd22 d22 0 {vddd}
vd23 d23 0 {vddd}
vd24 d24 0 {vddd}
vd25 d25 0 {vddd}
vd26 d26 0 {vddd}
vd27 d27 0 {vddd}
vd28 d28 0 {vddd}
vd29 d29 0 {vddd}
vd30 d30 0 {vddd}
vd31 d31 0 {vddd}
vd32 d32 0 {vddd}
vd33 d33 0 {vddd}
vd34 d34 0 {vddd}
vd35 d35 0 {vddd}
vd36 d36 0 {vddd}
vd37 d37 0 {vddd}
vd38 d38 0 {vddd}
vd39 d39 0 {vddd}
vd40 d40 0 {vddd}
vd41 d41 0 {vddd}
vd42 d42 0 {vddd}
vd43 d43 0 {vddd}
vd44 d44 0 {vddd}
vd45 d45 0 {vddd}
vd46 d46 0 {vddd}
vd47 d47 0 {vddd}
vd48 d48 0 {vddd}
vd49 d49 0 {vddd}
vd50 d50 0 {vddd}
vd51 d51 0 {vddd}
vd52 d52 0 {vddd}
vd53 d53 0 {vddd}
vd54 d54 0 {vddd}
vd55 d55 0 {vddd}
vd56 d56 0 {vddd}
vd57 d57 0 {vddd}
vd58 d58 0 {vddd}
vd59 d59 0 {vddd}
vd60 d60 0 {vddd}
vd61 d61 0 {vddd}
vd62 d62 0 {vddd}
vd63 d63 0 {vddd}
vd64 d64 0 {vddd}

.control
save v(iout)
set wr_singlescale
set wr_vecnames
dc vdda 1.62 1.98 0.06
wrdata supply.dat v(iout)
.endc
.end
