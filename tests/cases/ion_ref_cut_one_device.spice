* wavmir, flat, one device a net
.subckt wavmir vdd vss en isnk0 isrc0
X0 xcore_pref xcore_pgate vdd vdd sg13_lv_pmos w=64u l=2u
X1 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos w=192u l=1u
X2 ion_vb xcore_vbp_high xcore_pvb vdd sg13_lv_pmos w=192u l=1u
X3 xcore_pvb xcore_pgate vdd vdd sg13_lv_pmos w=64u l=2u
X4 ion_ref xnbank_vbn_feed xnbank_xsinks_mid_ref vss sg13_lv_nmos w=80u l=4u
X5 isnk0 xnbank_vbn xnbank_xsinks_mid0 vss sg13_lv_nmos w=80u l=4u
C0 ion_ref vss 3f
.ends
