* wavmir sink mismatch: one sample of sinks 0 and 7 on their loads, settled after a 1 us ramp

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vload vload 0 pwl(0 0 1u {vdd})
venable enable 0 pwl(0 0 1u {vdd})
renable enable en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
.control
save i(v.xdut.vion_ref) i(v.xload.vsnk0) i(v.xload.vsnk7)
tran 20n 40u 0 200n
write mismatch.raw
.endc
.end
