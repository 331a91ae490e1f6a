* next-stage models of the outputs

* receiving pmos mirror of a sink, from its own supply
.subckt sink_load pin vload
xm1 pin pin vload vload sg13_lv_pmos w=20u l=1u
c1 pin 0 100f
.ends sink_load

* receiving nmos mirror of a source
.subckt source_load pin
xm1 pin pin 0 0 sg13_lv_nmos w=10u l=1u
c1 pin 0 100f
.ends source_load

* every output on its load, each through its own ammeter
.subckt loaded_outputs vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3
vsnk0 l0 isnk0 0
vsnk1 l1 isnk1 0
vsnk2 l2 isnk2 0
vsnk3 l3 isnk3 0
vsnk4 l4 isnk4 0
vsnk5 l5 isnk5 0
vsnk6 l6 isnk6 0
vsnk7 l7 isnk7 0
xl0 l0 vload sink_load
xl1 l1 vload sink_load
xl2 l2 vload sink_load
xl3 l3 vload sink_load
xl4 l4 vload sink_load
xl5 l5 vload sink_load
xl6 l6 vload sink_load
xl7 l7 vload sink_load
vsrc0 isrc0 m0 0
vsrc1 isrc1 m1 0
vsrc2 isrc2 m2 0
vsrc3 isrc3 m3 0
xm0 m0 source_load
xm1 m1 source_load
xm2 m2 source_load
xm3 m3 source_load
.ends loaded_outputs
