* bank, extracted by Magic, one device a finger; written by hand for test_fingers.py
.subckt bank vdd vss bias out0 out1
X0 out0 bias xunits_mid_0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X1 xunits_mid_0 bias out0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X2 out0 bias xunits_mid_0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X3 xunits_mid_0 bias out0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X4 out0 bias xunits_mid_0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X5 xunits_mid_0 bias vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X6 vss bias xunits_mid_0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X7 out1 bias net_12_3_40_1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X8 net_12_3_40_1 bias out1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X9 out1 bias net_12_3_40_1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X10 net_12_3_40_1 bias out1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X11 out1 bias net_12_3_40_1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X12 net_12_3_40_1 bias vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X13 vss bias net_12_3_40_1 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X14 bias vss vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X15 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u pre_layout=0
X16 bias out0 vss rppd l=0.5u w=0.5u
Cw0 out0 bias 1.2e-15
Cw1 net_12_3_40_1 vss 4.1e-15
Rfloat0 net_3_1_9_9 0 1e15
.ends bank
