v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pd dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ivb dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=vbn_raw dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=vbn_feed dir=out}
T {@symname} -50 20 0 0 0.2 0.2 {}
T {@name} 0 -65 0 0 0.2 0.2 {}
T {vss} -55 -37 0 0 0.15 0.15 {}
T {pd} -55 -17 0 0 0.15 0.15 {}
T {ivb} -55 3 0 0 0.15 0.15 {}
T {vbn_raw} 55 -37 0 1 0.15 0.15 {}
T {vbn_feed} 55 -17 0 1 0.15 0.15 {}
