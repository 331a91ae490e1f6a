* wavmir sink output impedance: ac drive at isnk0 held at 0.7 V, every other output on its load

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k

vpin isnk0 0 dc 0.7 ac 1
xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xl1 isnk1 vload sink_load
xl2 isnk2 vload sink_load
xl3 isnk3 vload sink_load
xl4 isnk4 vload sink_load
xl5 isnk5 vload sink_load
xl6 isnk6 vload sink_load
xl7 isnk7 vload sink_load
xs0 isrc0 source_load
xs1 isrc1 source_load
xs2 isrc2 source_load
xs3 isrc3 source_load

.control
save i(vpin) i(v.xdut.vion_ref)
op
write zout.raw
set appendwrite
ac dec 10 1meg 100meg
write zout.raw
.endc
.end
