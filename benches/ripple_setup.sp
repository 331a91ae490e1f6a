* loads on a supply carrying 50 mV of sine at ripple_frequency from 25 us, and en from that supply, shared by
* the ripple testbenches, each of which places the macro as xdut

.include benches/loads.spice

vramp ramp 0 pwl(0 0 1u {vdd})
vsupply supply ramp sin(0 0.05 {ripple_frequency} 25u)
rsupply supply vdd 1
vload vload ramp sin(0 0.05 {ripple_frequency} 25u)
renable supply en 1k

xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
