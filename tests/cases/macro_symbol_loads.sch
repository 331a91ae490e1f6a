v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wavmir.sym} 400 -400 0 0 {name=xdut}
C {loaded_outputs.sym} 800 -400 0 0 {name=xload}
C {vsource.sym} 100 -100 0 0 {name=vsupply value="pwl(0 0 1u \{vdd\} 60u \{vdd\} 160u \{vdd-0.7\})"}
C {vsource.sym} 300 -100 0 0 {name=vload value="pwl(0 0 1u \{vdd\} 60u \{vdd\} 160u \{vdd-0.7\})"}
C {vsource.sym} 500 -100 0 0 {name=venable value="pwl(0 0 1u \{vdd\} 60u \{vdd\} 160u \{vdd-0.7\})"}
C {res.sym} 200 -100 0 0 {name=rsupply value=1 m=1}
C {res.sym} 600 -100 0 0 {name=renable value=1k m=1}
C {code_shown.sym} 100 -700 0 0 {name=testbench only_toplevel=true value="
.include spice/wavmir.spice
.include benches/loads.spice
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3) i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
+ i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
tran 20n 160u 0 100n
meas tran isnk0_mean avg i(v.xload.vsnk0) from=55u to=60u
write symbol.raw
.endc
"}
C {lab_pin.sym} 300 -510 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -490 0 0 {name=l2 lab=0}
C {lab_pin.sym} 300 -470 0 0 {name=l3 lab=en}
C {lab_pin.sym} 500 -510 0 1 {name=l4 lab=isnk0}
C {lab_pin.sym} 500 -490 0 1 {name=l5 lab=isnk1}
C {lab_pin.sym} 500 -470 0 1 {name=l6 lab=isnk2}
C {lab_pin.sym} 500 -450 0 1 {name=l7 lab=isnk3}
C {lab_pin.sym} 500 -430 0 1 {name=l8 lab=isnk4}
C {lab_pin.sym} 500 -410 0 1 {name=l9 lab=isnk5}
C {lab_pin.sym} 500 -390 0 1 {name=l10 lab=isnk6}
C {lab_pin.sym} 500 -370 0 1 {name=l11 lab=isnk7}
C {lab_pin.sym} 500 -350 0 1 {name=l12 lab=isrc0}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=isrc1}
C {lab_pin.sym} 500 -310 0 1 {name=l14 lab=isrc2}
C {lab_pin.sym} 500 -290 0 1 {name=l15 lab=isrc3}
C {lab_pin.sym} 720 -530 0 0 {name=l16 lab=vload}
C {lab_pin.sym} 720 -510 0 0 {name=l17 lab=isnk0}
C {lab_pin.sym} 720 -490 0 0 {name=l18 lab=isnk1}
C {lab_pin.sym} 720 -470 0 0 {name=l19 lab=isnk2}
C {lab_pin.sym} 720 -450 0 0 {name=l20 lab=isnk3}
C {lab_pin.sym} 720 -430 0 0 {name=l21 lab=isnk4}
C {lab_pin.sym} 720 -410 0 0 {name=l22 lab=isnk5}
C {lab_pin.sym} 720 -390 0 0 {name=l23 lab=isnk6}
C {lab_pin.sym} 720 -370 0 0 {name=l24 lab=isnk7}
C {lab_pin.sym} 720 -350 0 0 {name=l25 lab=isrc0}
C {lab_pin.sym} 720 -330 0 0 {name=l26 lab=isrc1}
C {lab_pin.sym} 720 -310 0 0 {name=l27 lab=isrc2}
C {lab_pin.sym} 720 -290 0 0 {name=l28 lab=isrc3}
C {lab_pin.sym} 100 -130 0 0 {name=l29 lab=supply}
C {lab_pin.sym} 100 -70 0 0 {name=l30 lab=0}
C {lab_pin.sym} 300 -130 0 0 {name=l31 lab=vload}
C {lab_pin.sym} 300 -70 0 0 {name=l32 lab=0}
C {lab_pin.sym} 500 -130 0 0 {name=l33 lab=enable}
C {lab_pin.sym} 500 -70 0 0 {name=l34 lab=0}
C {lab_pin.sym} 200 -130 0 0 {name=l35 lab=supply}
C {lab_pin.sym} 200 -70 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 600 -130 0 0 {name=l37 lab=enable}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=en}
