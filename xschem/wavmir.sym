v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist wavmir"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=isnk0 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=isnk1 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=isnk2 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=isnk3 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=isnk4 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=isnk5 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=isnk6 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=isnk7 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=isrc0 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=isrc1 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=isrc2 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=isrc3 dir=inout}
T {vdd} -75 -117 0 0 0.15 0.15 {}
T {vss} -75 -97 0 0 0.15 0.15 {}
T {en} -75 -77 0 0 0.15 0.15 {}
T {isnk0} 75 -117 0 1 0.15 0.15 {}
T {isnk1} 75 -97 0 1 0.15 0.15 {}
T {isnk2} 75 -77 0 1 0.15 0.15 {}
T {isnk3} 75 -57 0 1 0.15 0.15 {}
T {isnk4} 75 -37 0 1 0.15 0.15 {}
T {isnk5} 75 -17 0 1 0.15 0.15 {}
T {isnk6} 75 3 0 1 0.15 0.15 {}
T {isnk7} 75 23 0 1 0.15 0.15 {}
T {isrc0} 75 43 0 1 0.15 0.15 {}
T {isrc1} 75 63 0 1 0.15 0.15 {}
T {isrc2} 75 83 0 1 0.15 0.15 {}
T {isrc3} 75 103 0 1 0.15 0.15 {}
T {@symname} -40 100 0 0 0.2 0.2 {}
T {@name} 0 -145 0 0 0.2 0.2 {}
