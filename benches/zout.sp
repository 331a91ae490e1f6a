* wavmir sink output impedance: every sink pin held at 0.7 V and driven in turn, sources on their loads

.include benches/wavmir_probed.spice
.include benches/loads.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
venable enable 0 {vdd}
renable enable en 1k

.param drive0=0 drive1=0 drive2=0 drive3=0 drive4=0 drive5=0 drive6=0 drive7=0
vpin0 isnk0 0 dc 0.7 ac {drive0}
vpin1 isnk1 0 dc 0.7 ac {drive1}
vpin2 isnk2 0 dc 0.7 ac {drive2}
vpin3 isnk3 0 dc 0.7 ac {drive3}
vpin4 isnk4 0 dc 0.7 ac {drive4}
vpin5 isnk5 0 dc 0.7 ac {drive5}
vpin6 isnk6 0 dc 0.7 ac {drive6}
vpin7 isnk7 0 dc 0.7 ac {drive7}
xdut vdd 0 en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 wavmir_probed
xs0 isrc0 source_load
xs1 isrc1 source_load
xs2 isrc2 source_load
xs3 isrc3 source_load

.control
save i(vpin0) i(vpin1) i(vpin2) i(vpin3) i(vpin4) i(vpin5) i(vpin6) i(vpin7) i(v.xdut.vion_ref)
op
write zout.raw
set appendwrite
alterparam drive0=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive0=0
alterparam drive1=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive1=0
alterparam drive2=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive2=0
alterparam drive3=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive3=0
alterparam drive4=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive4=0
alterparam drive5=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive5=0
alterparam drive6=1
reset
ac dec 10 1meg 100meg
write zout.raw
alterparam drive6=0
alterparam drive7=1
reset
ac dec 10 1meg 100meg
write zout.raw
.endc
.end
