* wavmir source compliance: every source pin swept together, sinks on their loads

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k

* the post script keeps the points up to vdd - 0.4 V
vsweep sweep 0 0.5
vsrc0 isrc0 sweep 0
vsrc1 isrc1 sweep 0
vsrc2 isrc2 sweep 0
vsrc3 isrc3 sweep 0

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xl0 isnk0 vload sink_load
xl1 isnk1 vload sink_load
xl2 isnk2 vload sink_load
xl3 isnk3 vload sink_load
xl4 isnk4 vload sink_load
xl5 isnk5 vload sink_load
xl6 isnk6 vload sink_load
xl7 isnk7 vload sink_load

.control
save v(sweep) v(vdd) i(v.xdut.vion_ref) i(v.xdut.viop_ref) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
dc vsweep 0.2 1.0 0.01
write source_compliance.raw
.endc
.end
