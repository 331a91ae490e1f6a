* filter, extracted by Magic; written by hand for test_fingers.py
.subckt filter a b rail vss
X0 b rail cap_cmim l=36u w=36u
X1 net_n1_87_15_91 net_n0_25_n16_34 vss rppd l=31.82u w=0.5u
X2 b net_n0_25_n16_34 vss rppd l=31.82u w=0.5u
X3 net_n1_87_15_91 a vss rppd l=31.82u w=0.5u
Cw0 b rail 2.88e-15
Cw1 rail vss 1.47e-14
Rfloat0 net_1_37_n15_91 0 1e15
.ends filter
