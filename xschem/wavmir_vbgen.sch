v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vb diode: cascode length, 1/8 of a unit cascode's width (20 um),
sets the sink bottoms 27 to 85 mV above vdsat over the corners} 240 -280 0 0 0.2 0.2 {}
T {Rfeed carries the vb current, so vbn_feed sits one vgs difference of a unit and a
four-unit cascode below vbn_raw. the drop follows the core's constant gm, as that
difference does, within 5 mV over the corners} 240 -30 0 0 0.2 0.2 {}
T {link keeps the feed pin and the vb line separate nets, carries gate leakage only} 420 -140 0 0 0.2 0.2 {}
T {pull-down: narrow and 2 um long for under 4 nA of leakage at fast_hot} 640 -280 0 0 0.2 0.2 {}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=vss}
C {ipin.sym} 40 -330 0 0 {name=p2 lab=pd}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=ivb}
C {opin.sym} 40 -270 0 0 {name=p4 lab=vbn_raw}
C {opin.sym} 40 -240 0 0 {name=p15 lab=vbn_feed}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mdiode l=4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p5 lab=vbn_feed}
C {lab_pin.sym} 180 -200 0 0 {name=p6 lab=ivb}
C {lab_pin.sym} 220 -170 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Rlink w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=p9 lab=ivb}
C {lab_pin.sym} 400 -170 0 1 {name=p10 lab=vbn_raw}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mpull l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p11 lab=vbn_raw}
C {lab_pin.sym} 580 -200 0 0 {name=p12 lab=pd}
C {lab_pin.sym} 620 -170 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=Rfeed w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=p16 lab=ivb}
C {lab_pin.sym} 200 -30 0 1 {name=p17 lab=vbn_feed}
