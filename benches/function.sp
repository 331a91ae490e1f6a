* wavmir function: currents on their loads after a 1 us ramp, then a slow supply fall for the core's headroom

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 pwl(0 0 1u {vdd} 60u {vdd} 160u {vdd-0.7})
rsupply supply vdd 1
vload vload 0 pwl(0 0 1u {vdd} 60u {vdd} 160u {vdd-0.7})
venable enable 0 pwl(0 0 1u {vdd} 60u {vdd} 160u {vdd-0.7})
renable enable en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

.options method=gear reltol=1e-4
.control
save v(vdd) i(v.xdut.vion_ref) i(v.xdut.viop_ref)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
+ @n.xdut.xrep_ref_n.nsg13_lv_nmos[vds] @n.xdut.xrep_ref_n.nsg13_lv_nmos[vdss] @n.xdut.xrep_feed.nsg13_lv_nmos[vds] @n.xdut.xrep_feed.nsg13_lv_nmos[vdss] @n.xdut.xrep_ref_p.nsg13_lv_pmos[vds] @n.xdut.xrep_ref_p.nsg13_lv_pmos[vdss] @n.xdut.xrep_core_ref.nsg13_lv_pmos[vds] @n.xdut.xrep_core_ref.nsg13_lv_pmos[vdss]
+ @n.xdut.xrep_core_vb.nsg13_lv_pmos[vds] @n.xdut.xrep_core_vb.nsg13_lv_pmos[vdss] @n.xdut.xrep_core_vbn.nsg13_lv_pmos[vds] @n.xdut.xrep_core_vbn.nsg13_lv_pmos[vdss] @n.xdut.xrep_shift_n.nsg13_lv_nmos[vds] @n.xdut.xrep_shift_n.nsg13_lv_nmos[vdss] @n.xdut.xrep_shift_sink.nsg13_lv_nmos[vds] @n.xdut.xrep_shift_sink.nsg13_lv_nmos[vdss] @n.xdut.xrep_shift_bias.nsg13_lv_pmos[vds] @n.xdut.xrep_shift_bias.nsg13_lv_pmos[vdss]
+ @n.xdut.xrep_bottom_n.nsg13_lv_nmos[vds] @n.xdut.xrep_bottom_n.nsg13_lv_nmos[vdss] @n.xdut.xrep_bottom_p.nsg13_lv_pmos[vds] @n.xdut.xrep_bottom_p.nsg13_lv_pmos[vdss]
tran 20n 160u 0 100n

* drain-source voltage above the model's saturation voltage
let margin_ref_n = @n.xdut.xrep_ref_n.nsg13_lv_nmos[vds] - @n.xdut.xrep_ref_n.nsg13_lv_nmos[vdss]
let margin_feed = @n.xdut.xrep_feed.nsg13_lv_nmos[vds] - @n.xdut.xrep_feed.nsg13_lv_nmos[vdss]
let margin_ref_p = @n.xdut.xrep_ref_p.nsg13_lv_pmos[vds] - @n.xdut.xrep_ref_p.nsg13_lv_pmos[vdss]
let margin_core_ref = @n.xdut.xrep_core_ref.nsg13_lv_pmos[vds] - @n.xdut.xrep_core_ref.nsg13_lv_pmos[vdss]
let margin_core_vb = @n.xdut.xrep_core_vb.nsg13_lv_pmos[vds] - @n.xdut.xrep_core_vb.nsg13_lv_pmos[vdss]
let margin_core_vbn = @n.xdut.xrep_core_vbn.nsg13_lv_pmos[vds] - @n.xdut.xrep_core_vbn.nsg13_lv_pmos[vdss]
let margin_shift_n = @n.xdut.xrep_shift_n.nsg13_lv_nmos[vds] - @n.xdut.xrep_shift_n.nsg13_lv_nmos[vdss]
let margin_shift_sink = @n.xdut.xrep_shift_sink.nsg13_lv_nmos[vds] - @n.xdut.xrep_shift_sink.nsg13_lv_nmos[vdss]
let margin_shift_bias = @n.xdut.xrep_shift_bias.nsg13_lv_pmos[vds] - @n.xdut.xrep_shift_bias.nsg13_lv_pmos[vdss]
let margin_bottom_n = @n.xdut.xrep_bottom_n.nsg13_lv_nmos[vds] - @n.xdut.xrep_bottom_n.nsg13_lv_nmos[vdss]
let margin_bottom_p = @n.xdut.xrep_bottom_p.nsg13_lv_pmos[vds] - @n.xdut.xrep_bottom_p.nsg13_lv_pmos[vdss]
write function.raw time v(vdd) i(v.xdut.vion_ref) i(v.xdut.viop_ref)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3) margin_ref_n margin_feed margin_ref_p margin_core_ref margin_core_vb margin_core_vbn margin_shift_n margin_shift_sink margin_shift_bias margin_bottom_n margin_bottom_p
.endc
.end
