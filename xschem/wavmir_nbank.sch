v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vb generator: ion_vb into the vb diode} 220 -600 0 0 0.2 0.2 {}
T {unit array: ion_ref into the reference branch} 620 -560 0 0 0.2 0.2 {}
C {iopin.sym} 40 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -770 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -740 0 0 {name=p3 lab=pd}
C {iopin.sym} 40 -710 0 1 {name=p4 lab=ion_ref}
C {iopin.sym} 40 -680 0 1 {name=p5 lab=ion_vb}
C {opin.sym} 40 -650 0 0 {name=p6 lab=vgn_raw}
C {ipin.sym} 40 -620 0 0 {name=p7 lab=vgn}
C {opin.sym} 40 -590 0 0 {name=p8 lab=vbn_raw}
C {ipin.sym} 40 -560 0 0 {name=p9 lab=vbn}
C {iopin.sym} 40 -530 0 1 {name=p10 lab=isnk0}
C {iopin.sym} 40 -500 0 1 {name=p11 lab=isnk1}
C {iopin.sym} 40 -470 0 1 {name=p12 lab=isnk2}
C {iopin.sym} 40 -440 0 1 {name=p13 lab=isnk3}
C {iopin.sym} 40 -410 0 1 {name=p14 lab=isnk4}
C {iopin.sym} 40 -380 0 1 {name=p15 lab=isnk5}
C {iopin.sym} 40 -350 0 1 {name=p16 lab=isnk6}
C {iopin.sym} 40 -320 0 1 {name=p17 lab=isnk7}
C {iopin.sym} 40 -290 0 1 {name=p18 lab=iop_ref}
C {iopin.sym} 40 -260 0 1 {name=p19 lab=iop_vb}
C {wavmir_vbgen.sym} 300 -500 0 0 {name=xvbgen}
C {lab_pin.sym} 220 -530 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 220 -510 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 -490 0 0 {name=l3 lab=ion_vb}
C {lab_pin.sym} 380 -530 0 1 {name=l4 lab=vbn_raw}
C {wavmir_sinks.sym} 700 -400 0 0 {name=xsinks}
C {lab_pin.sym} 600 -490 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 600 -450 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 600 -430 0 0 {name=l8 lab=ion_ref}
C {lab_pin.sym} 600 -410 0 0 {name=l9 lab=vgn_raw}
C {lab_pin.sym} 600 -390 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 600 -370 0 0 {name=l11 lab=vbn_raw}
C {lab_pin.sym} 600 -350 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 800 -490 0 1 {name=l13 lab=isnk0}
C {lab_pin.sym} 800 -470 0 1 {name=l14 lab=isnk1}
C {lab_pin.sym} 800 -450 0 1 {name=l15 lab=isnk2}
C {lab_pin.sym} 800 -430 0 1 {name=l16 lab=isnk3}
C {lab_pin.sym} 800 -410 0 1 {name=l17 lab=isnk4}
C {lab_pin.sym} 800 -390 0 1 {name=l18 lab=isnk5}
C {lab_pin.sym} 800 -370 0 1 {name=l19 lab=isnk6}
C {lab_pin.sym} 800 -350 0 1 {name=l20 lab=isnk7}
C {lab_pin.sym} 800 -330 0 1 {name=l21 lab=iop_ref}
C {lab_pin.sym} 800 -310 0 1 {name=l22 lab=iop_vb}
C {lab_pin.sym} 380 -510 0 1 {name=l23 lab=vbn_feed}
C {lab_pin.sym} 600 -330 0 0 {name=l24 lab=vbn_feed}
