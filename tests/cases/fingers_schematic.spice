** schematic of a two-unit sink cell in the form that xschem writes, input of test_fingers.py
.subckt bank vdd vss bias out0 out1
*.PININFO vdd:B vss:B bias:B out0:B out1:B
xunits vss bias out0 out1 units
XMpull bias vss vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
Cwire_out0 out0 vss 10f m=1
.ends

* expanding   symbol:  units.sym # of pins=4
.subckt units vss bias out0 out1
*.PININFO vss:B bias:B out0:B out1:B
XMcascode_0 out0 bias mid_0 vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XMbottom_0 mid_0 bias vss vss sg13_lv_nmos w=20u l=4u ng=2 m=1
XMcascode_1 out1 bias mid_1 vss sg13_lv_nmos w=20u l=4u ng=5 m=1
XMbottom_1 mid_1 bias vss vss sg13_lv_nmos w=20u l=4u ng=2
+ m=1
XRlink bias out0 vss rppd w=0.5e-6 l=0.5e-6 m=1 b=0
.ends
