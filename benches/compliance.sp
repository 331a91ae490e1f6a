* wavmir sink compliance: every sink pin swept together from 0.2 V, sources on their loads

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k

vsweep sweep 0 0.7
vsnk0 sweep isnk0 0
vsnk1 sweep isnk1 0
vsnk2 sweep isnk2 0
vsnk3 sweep isnk3 0
vsnk4 sweep isnk4 0
vsnk5 sweep isnk5 0
vsnk6 sweep isnk6 0
vsnk7 sweep isnk7 0

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xs0 isrc0 source_load
xs1 isrc1 source_load
xs2 isrc2 source_load
xs3 isrc3 source_load

.control
save v(sweep) i(v.xdut.vion_ref) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
dc vsweep 0.2 1.0 0.01
write compliance.raw
.endc
.end
