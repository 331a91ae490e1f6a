* wavmir client gm: copies of mn1 on the core's gate line, and two diode-connected copies fed by isrc0

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k

xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed

* next stages of the outputs other than isrc0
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

* clients 1 and 2 copy ngate onto their gates without loading the line. client 1's drain copies ngate
* too, so it sits exactly where mn1 does; client 2's drain is held at client_drain.
.param client_drain=0.6
egate bias 0 xdut.xcore.ngate 0 1
vdrive1 gate1 bias dc 0 ac 1
edrain1 supply1 0 xdut.xcore.ngate 0 1
vclient1 supply1 drain1 0
xclient1 drain1 gate1 0 0 sg13_lv_nmos w=24u l=4u ng=2
vdrive2 gate2 bias dc 0 ac 1
vclient2 supply2 drain2 0
vdrain2 supply2 0 {client_drain}
xclient2 drain2 gate2 0 0 sg13_lv_nmos w=24u l=4u ng=2

* client 3: two copies of mn1 as diodes on isrc0
vclient3 isrc0 diode3 0
xclient3a diode3 diode3 0 0 sg13_lv_nmos w=24u l=4u ng=2
xclient3b diode3 diode3 0 0 sg13_lv_nmos w=24u l=4u ng=2

* a diode's gate cannot be driven apart from its drain, so client 3's gm is read on a replica at its voltage
egate3 bias3 0 diode3 0 1
vdrive3 gate3 bias3 dc 0 ac 1
edrain3 supply3 0 diode3 0 1
vreplica3 supply3 drain3 0
xreplica3 drain3 gate3 0 0 sg13_lv_nmos w=24u l=4u ng=2

.options method=gear reltol=1e-4
.control
save i(v.xdut.vion_ref) i(vclient1) i(vclient2) i(vclient3) i(vreplica3)
op
let core_ua = i(v.xdut.vion_ref) * 1e6
let client1_ua = i(vclient1) * 1e6
let client2_ua = i(vclient2) * 1e6
let client3_ua = i(vclient3) * 1e6 / 2
let client1_op_gm_us = @n.xclient1.nsg13_lv_nmos[gm] * 1e6
let client2_op_gm_us = @n.xclient2.nsg13_lv_nmos[gm] * 1e6
let client3_op_gm_us = (@n.xclient3a.nsg13_lv_nmos[gm] + @n.xclient3b.nsg13_lv_nmos[gm]) / 2 * 1e6
print core_ua client1_ua client2_ua client3_ua client1_op_gm_us client2_op_gm_us client3_op_gm_us

* 1 hz, where the gate and overlap capacitances carry no current worth counting
ac lin 1 1 1
let client1_gm_us = real(i(vclient1)) * 1e6
let client2_gm_us = real(i(vclient2)) * 1e6
let client3_gm_us = real(i(vreplica3)) * 1e6
print client1_gm_us client2_gm_us client3_gm_us
.endc
.end
