* wavmir supply ripple on the whole macro: 50 mV at 20 MHz on the supply from 25 us, en driven from the rippled supply

.param ripple_frequency=20meg
.include benches/loads.spice

* supply, enable and loads as in benches/ripple_setup.sp, around the macro itself rather than its probed copy,
* because signoff substitutes the drawn macro only where a deck instantiates wavmir
vramp ramp 0 pwl(0 0 1u {vdd})
vsupply supply ramp sin(0 0.05 {ripple_frequency} 25u)
rsupply supply vdd 1
vload vload ramp sin(0 0.05 {ripple_frequency} 25u)
renable supply en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4

.control
save v(vdd) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 1n 40u 0 2.5n
write ripple.raw
.endc
.end
