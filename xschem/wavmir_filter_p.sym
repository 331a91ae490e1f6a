v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 20 -20 40 {}
L 4 20 20 20 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=rail dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=vss dir=inout}
T {@symname} -35 -15 0 0 0.2 0.2 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {a} -55 -15 0 0 0.15 0.15 {}
T {b} 45 -15 0 0 0.15 0.15 {}
T {rail} 25 25 0 0 0.15 0.15 {}
T {vss} -50 25 0 0 0.15 0.15 {}
