* wavmir, flat, the feed cascode one device a finger as Magic extracts it
.subckt wavmir vdd vss en isnk0 isrc0
X0 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X1 xcore_pref xcore_pgate vdd vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2u
X2 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X3 ion_vb xcore_vbp_high xcore_pvb vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X4 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
X5 ion_ref xnbank_vbn_feed xnbank_xsinks_mid_ref vss sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=4u l=4u
X6 ion_ref xcore_vbp_high xcore_pref vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u
.ends
