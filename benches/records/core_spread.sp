* wavmir core alone: en high, ion_ref and ion_vb into sources at the bank's input voltages, settled after a 1 us ramp

* ion_ref and ion_vb of the whole macro on its loads at tt
.param ion_ref_v=0.555 ion_vb_v=0.520

vsupply vdd 0 pwl(0 0 1u {vdd})
venable en 0 pwl(0 0 1u {vdd})
vref ion_ref 0 pwl(0 0 1u {ion_ref_v})
vvb ion_vb 0 pwl(0 0 1u {ion_vb_v})

xcore vdd 0 en pd pd_b ion_ref ion_vb wavmir_core

.options method=gear reltol=1e-4
.control
save i(vref) i(vvb)
tran 20n 20u 0 200n
write core_spread.raw
.endc
.end
