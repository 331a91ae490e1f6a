v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_b dir=inout}
T {pd_b} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=iop_ref dir=inout}
T {iop_ref} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=iop_vb dir=inout}
T {iop_vb} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vgp_raw dir=inout}
T {vgp_raw} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vgp dir=inout}
T {vgp} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vbp_raw dir=inout}
T {vbp_raw} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbp dir=inout}
T {vbp} -55 154 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=isrc0 dir=inout}
T {isrc0} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=isrc1 dir=inout}
T {isrc1} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=isrc2 dir=inout}
T {isrc2} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=isrc3 dir=inout}
T {isrc3} 55 54 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} 0 -55 0 0 0.2 0.2 {}
