v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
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
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pd dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=iref dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vgn_raw dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=vgn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn_raw dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vbn dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vbn_feed dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=isnk0 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=isnk1 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=isnk2 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=isnk3 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=isnk4 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=isnk5 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=isnk6 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=isnk7 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=iop_ref dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=iop_vb dir=inout}
T {vdd} -75 -97 0 0 0.15 0.15 {}
T {vss} -75 -77 0 0 0.15 0.15 {}
T {pd} -75 -57 0 0 0.15 0.15 {}
T {iref} -75 -37 0 0 0.15 0.15 {}
T {vgn_raw} -75 -17 0 0 0.15 0.15 {}
T {vgn} -75 3 0 0 0.15 0.15 {}
T {vbn_raw} -75 23 0 0 0.15 0.15 {}
T {vbn} -75 43 0 0 0.15 0.15 {}
T {vbn_feed} -75 63 0 0 0.15 0.15 {}
T {isnk0} 75 -97 0 1 0.15 0.15 {}
T {isnk1} 75 -77 0 1 0.15 0.15 {}
T {isnk2} 75 -57 0 1 0.15 0.15 {}
T {isnk3} 75 -37 0 1 0.15 0.15 {}
T {isnk4} 75 -17 0 1 0.15 0.15 {}
T {isnk5} 75 3 0 1 0.15 0.15 {}
T {isnk6} 75 23 0 1 0.15 0.15 {}
T {isnk7} 75 43 0 1 0.15 0.15 {}
T {iop_ref} 75 63 0 1 0.15 0.15 {}
T {iop_vb} 75 83 0 1 0.15 0.15 {}
T {@symname} -40 80 0 0 0.2 0.2 {}
T {@name} 0 -125 0 0 0.2 0.2 {}
