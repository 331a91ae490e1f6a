* wavmir supply rejection: 1 V ac on the supply and the load supply, en driven from the supply through 1k

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vload vload 0 dc {vdd} ac 1
renable supply en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
.control
save v(xdut.ion_ref) v(xdut.ion_vb) i(v.xdut.vion_ref) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
op
let core_ua = i(v.xdut.vion_ref) * 1e6
print core_ua
write psrr.raw
set appendwrite
ac dec 20 1k 1g
write psrr.raw
ac lin 1 20meg 20meg
write psrr.raw
.endc
.end
