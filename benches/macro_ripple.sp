* wavmir supply ripple on the whole macro: the ripple testbench around wavmir itself, which signoff substitutes
* only where a deck instantiates it

.param ripple_frequency=20meg
.include benches/ripple_setup.sp
xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir

.control
save v(vdd) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 1n 40u 0 2.5n
write ripple.raw
.endc
.end
