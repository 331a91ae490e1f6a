* wavmir enable: running, en falls at 40 us, rails read at 70 us, en rises at 70 us, run to 170 us

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vload vload 0 pwl(0 0 1u {vdd})
venable enable 0 pwl(0 0 1u {vdd} 40u {vdd} 40.001u 0 70u 0 70.001u {vdd})
renable enable en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
.control
save v(vdd) i(vsupply) i(v.xdut.vion_ref)
+ v(xdut.vgn_raw) v(xdut.vgn) v(xdut.vbn_raw) v(xdut.vbn)
+ v(xdut.vgp_raw) v(xdut.vgp) v(xdut.vbp_raw) v(xdut.vbp)
+ v(xdut.xcore.ngate) v(xdut.xcore.vbn) v(xdut.xcore.pgate) v(xdut.xcore.vbp)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 20n 170u 0 100n
let supply_current = -i(vsupply)
let off_n_vgn_raw = v(xdut.vgn_raw)
let off_n_vgn = v(xdut.vgn)
let off_n_vbn_raw = v(xdut.vbn_raw)
let off_n_vbn = v(xdut.vbn)
let off_p_vgp_raw = v(xdut.vgp_raw)
let off_p_vgp = v(xdut.vgp)
let off_p_vbp_raw = v(xdut.vbp_raw)
let off_p_vbp = v(xdut.vbp)
let off_n_core_ngate = v(xdut.xcore.ngate)
let off_n_core_vbn = v(xdut.xcore.vbn)
let off_p_core_pgate = v(xdut.xcore.pgate)
let off_p_core_vbp = v(xdut.xcore.vbp)
write enable.raw time v(vdd) supply_current i(v.xdut.vion_ref)
+ off_n_vgn_raw off_n_vgn off_n_vbn_raw off_n_vbn off_p_vgp_raw off_p_vgp off_p_vbp_raw off_p_vbp
+ off_n_core_ngate off_n_core_vbn off_p_core_pgate off_p_core_vbp
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
.endc
.end
