v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R1 to R3: 96 um of rppd at 0.5 um wide, about 49 kohm at tt, so the 2.4 nA that the
sixteen sink bottoms leak at fast_hot moves vgn by about 0.1 mV. it is drawn as three
straight pieces joined on metal. the two joins add four heads (about 280 ohm), so the
pieces are 0.54 um shorter in all, and three of 31.82 um come within 0.02% of one 96 um rppd} 20 -460 0 0 0.2 0.2 {}
T {C1: 36 um square cap_cmim, about 2 pF. top plate on b, so the bottom plate's
substrate capacitance lands on the rail} 320 -280 0 0 0.2 0.2 {}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=a}
C {iopin.sym} 40 -330 0 1 {name=p2 lab=b}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=rail}
C {iopin.sym} 40 -270 0 1 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -180 0 0 {name=R1 w=0.5e-6 l=31.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -210 0 0 {name=p5 lab=a}
C {lab_pin.sym} 100 -150 0 0 {name=p6 lab=join1}
C {sg13g2_pr/rppd.sym} 180 -180 0 0 {name=R2 w=0.5e-6 l=31.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -150 0 0 {name=p7 lab=join1}
C {lab_pin.sym} 180 -210 0 0 {name=p8 lab=join2}
C {sg13g2_pr/rppd.sym} 260 -180 0 0 {name=R3 w=0.5e-6 l=31.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -210 0 0 {name=p9 lab=join2}
C {lab_pin.sym} 260 -150 0 0 {name=p10 lab=b}
C {sg13g2_pr/cap_cmim.sym} 420 -180 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=p11 lab=b}
C {lab_pin.sym} 420 -150 0 0 {name=p12 lab=rail}
