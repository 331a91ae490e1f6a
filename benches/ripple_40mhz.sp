* wavmir supply ripple at 40 MHz: the ripple testbench one octave higher

.param ripple_frequency=40meg
.include benches/ripple_setup.sp
.include benches/wavmir_probed.spice
xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed

* half the 20 MHz testbench's step, so that a period holds as many points
.control
save v(vdd) i(v.xdut.vion_ref) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 1n 40u 0 1.25n
write ripple.raw
.endc
.end
