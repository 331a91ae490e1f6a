* wavmir supply ripple: 50 mV at 20 MHz on the supply from 25 us, en driven from the rippled supply

.param ripple_frequency=20meg
.include benches/ripple_setup.sp
.include benches/wavmir_probed.spice
xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed

.control
save v(vdd) i(v.xdut.vion_ref) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 1n 40u 0 2.5n
write ripple.raw
.endc
.end
