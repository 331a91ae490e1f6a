** schematic of a three-piece rc filter in the form that xschem writes, input of test_fingers.py
.subckt filter a b rail vss
*.PININFO a:B b:B rail:B vss:B
XR1 a join1 vss rppd w=0.5e-6 l=31.82e-6 m=1 b=0
XR2 join2 join1 vss rppd w=0.5e-6 l=31.82e-6 m=1 b=0
XR3 join2 b vss rppd w=0.5e-6 l=31.82e-6 m=1 b=0
XC1 b rail cap_cmim w=36e-6 l=36e-6 m=1
.ends
