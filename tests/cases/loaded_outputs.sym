v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist loaded_outputs"
template="name=xload"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 130 60 130 {}
L 4 -60 -150 -60 130 {}
L 4 60 -150 60 130 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vload dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=isnk0 dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=isnk1 dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=isnk2 dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=isnk3 dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=isnk4 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=isnk5 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=isnk6 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=isnk7 dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=isrc0 dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=isrc1 dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=isrc2 dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=isrc3 dir=inout}
T {vload} -55 -137 0 0 0.15 0.15 {}
T {isnk0} -55 -117 0 0 0.15 0.15 {}
T {isnk1} -55 -97 0 0 0.15 0.15 {}
T {isnk2} -55 -77 0 0 0.15 0.15 {}
T {isnk3} -55 -57 0 0 0.15 0.15 {}
T {isnk4} -55 -37 0 0 0.15 0.15 {}
T {isnk5} -55 -17 0 0 0.15 0.15 {}
T {isnk6} -55 3 0 0 0.15 0.15 {}
T {isnk7} -55 23 0 0 0.15 0.15 {}
T {isrc0} -55 43 0 0 0.15 0.15 {}
T {isrc1} -55 63 0 0 0.15 0.15 {}
T {isrc2} -55 83 0 0 0.15 0.15 {}
T {isrc3} -55 103 0 0 0.15 0.15 {}
T {@symname} -40 100 0 0 0.2 0.2 {}
T {@name} 0 -165 0 0 0.2 0.2 {}
