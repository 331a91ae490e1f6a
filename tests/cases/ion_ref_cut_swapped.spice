* wavmir, flat, fingers of the feed cascode turned either way, one on a continuation line
.subckt wavmir vdd vss en isnk0 isrc0
X0 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos w=12u l=1u
X1 xcore_pref xcore_vbp_high ion_ref vdd sg13_lv_pmos w=12u l=1u
X2 xcore_pref xcore_pgate vdd vdd sg13_lv_pmos w=8u l=2u
X3 xcore_pref xcore_vbp_high
+ ion_ref vdd sg13_lv_pmos w=12u l=1u
X4 ion_ref xnbank_vbn_feed xnbank_xsinks_mid_ref vss sg13_lv_nmos w=4u l=4u
.ends
