* wavmir client gm: a matched nmos on the core's gate line, and two diode-connected nmos fed by isrc0

.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k

* the macro as spice/wavmir.spice wires it, with an ammeter in the ion_ref feed.
* the blocks sit at the top, so that signoff finds xcore.ngate in an extracted core too
xcore vdd 0 en pd pd_b ion_ref_feed ion_vb wavmir_core
vion_ref ion_ref_feed ion_ref 0
xnbank vdd 0 pd ion_ref ion_vb vgn_raw vgn vbn_raw vbn
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 iop_ref iop_vb wavmir_nbank
xpsrc vdd 0 pd_b iop_ref iop_vb vgp_raw vgp vbp_raw vbp
+ isrc0 isrc1 isrc2 isrc3 wavmir_psrc
xfgn vgn_raw vgn 0 0 wavmir_filter_n
xfbn vbn_raw vbn 0 0 wavmir_filter_n
xfgp vgp_raw vgp vdd 0 wavmir_filter_p
xfbp vbp_raw vbp vdd 0 wavmir_filter_p

* next stages of the other outputs
xsink0 isnk0 vload sink_load
xsink1 isnk1 vload sink_load
xsink2 isnk2 vload sink_load
xsink3 isnk3 vload sink_load
xsink4 isnk4 vload sink_load
xsink5 isnk5 vload sink_load
xsink6 isnk6 vload sink_load
xsink7 isnk7 vload sink_load
xsource1 isrc1 source_load
xsource2 isrc2 source_load
xsource3 isrc3 source_load

* client 1: a copy of mn1 whose gate follows ngate without loading it, drain held in saturation
.param client_drain=0.6
egate1 bias1 0 xcore.ngate 0 1
vdrive1 gate1 bias1 dc 0 ac 1
vclient1 supply1 drain1 0
vdrain1 supply1 0 {client_drain}
xclient1 drain1 gate1 0 0 sg13_lv_nmos w=24u l=4u ng=2

* client 2: two copies of mn1 as diodes on isrc0
vclient2 isrc0 diode2 0
xclient2a diode2 diode2 0 0 sg13_lv_nmos w=24u l=4u ng=2
xclient2b diode2 diode2 0 0 sg13_lv_nmos w=24u l=4u ng=2

* a diode's gate cannot be driven apart from its drain, so client 2's gm is read on a replica at its voltage
egate2 bias2 0 diode2 0 1
vdrive2 gate2 bias2 dc 0 ac 1
edrain2 supply2 0 diode2 0 1
vreplica2 supply2 drain2 0
xreplica2 drain2 gate2 0 0 sg13_lv_nmos w=24u l=4u ng=2

.options method=gear reltol=1e-4
.control
save i(vion_ref) i(vclient1) i(vclient2) i(vreplica2)
op
let core_ua = i(vion_ref) * 1e6
let client1_ua = i(vclient1) * 1e6
let client2_ua = i(vclient2) * 1e6 / 2
let client1_op_gm_us = @n.xclient1.nsg13_lv_nmos[gm] * 1e6
let client2_op_gm_us = (@n.xclient2a.nsg13_lv_nmos[gm] + @n.xclient2b.nsg13_lv_nmos[gm]) / 2 * 1e6
print core_ua client1_ua client2_ua client1_op_gm_us client2_op_gm_us

* 1 hz, where the gate and overlap capacitances carry no current worth counting
ac lin 1 1 1
let client1_gm_us = real(i(vclient1)) * 1e6
let client2_gm_us = real(i(vreplica2)) * 1e6
print client1_gm_us client2_gm_us
.endc
.end
