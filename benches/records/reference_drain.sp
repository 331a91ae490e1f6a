* wavmir reference drain voltage with every sink pin at 0.7 V and the sources on their loads

.include benches/wavmir_probed.spice
.include benches/loads.spice

vpins pins 0 0.7
vsupply supply 0 {vdd}
rsupply supply vdd 1
venable enable 0 {vdd}
renable enable en 1k

xdut vdd 0 en pins pins pins pins pins pins pins pins isrc0 isrc1 isrc2 isrc3 wavmir_probed
xs0 isrc0 source_load
xs1 isrc1 source_load
xs2 isrc2 source_load
xs3 isrc3 source_load

.control
op
let ref_drain_v = v(xdut.ion_ref)
let core_ua = i(v.xdut.vion_ref) * 1e6
print ref_drain_v core_ua
.endc
.end
