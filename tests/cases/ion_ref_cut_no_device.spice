* wavmir, flat, with no device between ion_ref and xcore_pref
.subckt wavmir vdd vss en isnk0 isrc0
X0 xcore_pref xcore_pgate vdd vdd sg13_lv_pmos w=8u l=2u
X1 ion_vb xcore_vbp_high xcore_pvb vdd sg13_lv_pmos w=12u l=1u
X2 xcore_pref xcore_vbp_high xcore_pvb vdd sg13_lv_pmos w=12u l=1u
X3 ion_ref xnbank_vbn_feed xnbank_xsinks_mid_ref vss sg13_lv_nmos w=4u l=4u
.ends
