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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=pd dir=out}
B 5 77.5 17.5 82.5 22.5 {name=pd_b dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ion_ref dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ion_vb dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {en} -55 34 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {pd} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {pd_b} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {ion_ref} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {ion_vb} 55 54 0 1 0.15 0.15 {}
T {@symname} -45 -45 0 0 0.2 0.2 {}
T {@name} 0 -65 0 0 0.2 0.2 {}
