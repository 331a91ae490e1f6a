* wavmir supply step: 100 mV from the corner's supply, then up from 1.08 V and 1.2 V and down from 1.32 V, 100 ns edges

.include benches/wavmir_probed.spice
.include benches/loads.spice

.param supply_step={vdd < 1.3 ? 0.1 : -0.1}
vsupply supply 0 pwl(0 0 1u {vdd} 50u {vdd} 50.1u {vdd+supply_step} 100u {vdd+supply_step}
+ 100.1u 1.08 150u 1.08 150.1u 1.18 200u 1.18 200.1u 1.2 250u 1.2 250.1u 1.3 300u 1.3
+ 300.1u 1.32 350u 1.32 350.1u 1.22 400u 1.22)
rsupply supply vdd 1
vload vload 0 pwl(0 0 1u {vdd} 50u {vdd} 50.1u {vdd+supply_step} 100u {vdd+supply_step}
+ 100.1u 1.08 150u 1.08 150.1u 1.18 200u 1.18 200.1u 1.2 250u 1.2 250.1u 1.3 300u 1.3
+ 300.1u 1.32 350u 1.32 350.1u 1.22 400u 1.22)
venable enable 0 pwl(0 0 1u {vdd} 50u {vdd} 50.1u {vdd+supply_step} 100u {vdd+supply_step}
+ 100.1u 1.08 150u 1.08 150.1u 1.18 200u 1.18 200.1u 1.2 250u 1.2 250.1u 1.3 300u 1.3
+ 300.1u 1.32 350u 1.32 350.1u 1.22 400u 1.22)
renable enable en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
.control
save v(vdd) i(v.xdut.vion_ref)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 20n 400u 0 200n
write step.raw
.endc
.end
