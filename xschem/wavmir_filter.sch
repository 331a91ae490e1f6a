v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname r_len=@r_len c_side=@c_side"
template="name=x1 r_len=100u c_side=20u"
}
V {}
S {* defaults, overridden per instance; xschem drops them from a top-level .subckt line
.param r_len=100u c_side=20u}
E {}
T {series rppd, 0.5 um wide for the least area per ohm} 20 -330 0 0 0.2 0.2 {}
T {mim top plate on b, so the bottom plate's substrate capacitance lands on the rail} 20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -220 0 0 {name=R1 w=0.5e-6 l=r_len model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 -220 0 0 {name=C1 model=cap_cmim w=c_side l=c_side m=1 spiceprefix=X}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=a}
C {iopin.sym} 40 -270 0 1 {name=p2 lab=b}
C {iopin.sym} 40 -240 0 1 {name=p3 lab=rail}
C {iopin.sym} 40 -210 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 100 -250 0 0 {name=p5 lab=a}
C {lab_pin.sym} 100 -190 0 0 {name=p6 lab=b}
C {lab_pin.sym} 260 -250 0 0 {name=p7 lab=b}
C {lab_pin.sym} 260 -190 0 0 {name=p8 lab=rail}
