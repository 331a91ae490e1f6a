* wavmir as its schematic, the feed cascode inside the core
.subckt wavmir_core vdd vss en pd pd_b ion_ref ion_vb
XMPREF pref pgate vdd vdd sg13_lv_pmos w=64u l=2u ng=8 m=1
XMPREFC ion_ref vbp_high pref vdd sg13_lv_pmos w=192u l=1u ng=16 m=1
XMPVBC ion_vb vbp_high pvb vdd sg13_lv_pmos w=192u l=1u ng=16 m=1
.ends wavmir_core

.subckt wavmir_nbank vdd vss pd ion_ref ion_vb isnk0
XMref ion_ref vbn_feed mid_ref vss sg13_lv_nmos w=80u l=4u ng=20 m=1
.ends wavmir_nbank

.subckt wavmir vdd vss en isnk0 isrc0
xcore vdd vss en pd pd_b ion_ref ion_vb wavmir_core
xnbank vdd vss pd ion_ref ion_vb
+ isnk0 wavmir_nbank
.ends wavmir
