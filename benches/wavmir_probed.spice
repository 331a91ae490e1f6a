* wavmir wired as spice/wavmir.spice, with ammeters in the two reference feeds and replica devices for the margins

.subckt wavmir_probed vdd vss en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3

xcore vdd vss en pd pd_b ion_ref_feed ion_vb wavmir_core
vion_ref ion_ref_feed ion_ref 0

xnbank vdd vss pd ion_ref ion_vb vgn_raw vgn vbn_raw vbn
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 iop_ref iop_vb wavmir_nbank

xpsrc vdd vss pd_b iop_ref_diode iop_vb vgp_raw vgp vbp_raw vbp
+ isrc0 isrc1 isrc2 isrc3 wavmir_psrc
viop_ref iop_ref_diode iop_ref 0

xfgn vgn_raw vgn vss vss wavmir_filter_n
xfbn vbn_raw vbn vss vss wavmir_filter_n
xfgp vgp_raw vgp vdd vss wavmir_filter_p
xfbp vbp_raw vbp vdd vss wavmir_filter_p

* replicas of the current-defining cascodes and of the devices that set a level-shift current,
* biased from the macro's node voltages, so that their margins survive extraction of the bank

* the pmos replicas run from a copy of vdd, so that their currents stay out of the supply figures
brep_vdd rep_vdd 0 v=v(vdd)

* nmos reference cascode and iop_ref feed cascode of the bank
brep_ref_n_d rep_ref_n_d 0 v=v(ion_ref)
brep_ref_n_g rep_ref_n_g 0 v=v(xnbank.vbn_feed)
brep_ref_n_s rep_ref_n_s 0 v=v(xnbank.xsinks.mid_ref)
xrep_ref_n rep_ref_n_d rep_ref_n_g rep_ref_n_s 0 sg13_lv_nmos w=80u l=4u ng=20
brep_feed_d rep_feed_d 0 v=v(iop_ref)
brep_feed_g rep_feed_g 0 v=v(xnbank.vbn_feed)
brep_feed_s rep_feed_s 0 v=v(xnbank.xsinks.mid_feed)
xrep_feed rep_feed_d rep_feed_g rep_feed_s 0 sg13_lv_nmos w=80u l=4u ng=20

* pmos reference cascode of the source mirror
brep_ref_p_d rep_ref_p_d 0 v=v(iop_ref_diode)
brep_ref_p_g rep_ref_p_g 0 v=v(xpsrc.vbp_ref)
brep_ref_p_s rep_ref_p_s 0 v=v(xpsrc.ref_mid)
xrep_ref_p rep_ref_p_d rep_ref_p_g rep_ref_p_s rep_vdd sg13_lv_pmos w=24u l=0.3u ng=8

* feed cascodes of the core
brep_core_ref_d rep_core_ref_d 0 v=v(ion_ref_feed)
brep_core_ref_g rep_core_ref_g 0 v=v(xcore.vbp_high)
brep_core_ref_s rep_core_ref_s 0 v=v(xcore.pref)
xrep_core_ref rep_core_ref_d rep_core_ref_g rep_core_ref_s rep_vdd sg13_lv_pmos w=192u l=1u ng=16
brep_core_vb_d rep_core_vb_d 0 v=v(ion_vb)
brep_core_vb_s rep_core_vb_s 0 v=v(xcore.pvb)
xrep_core_vb rep_core_vb_d rep_core_ref_g rep_core_vb_s rep_vdd sg13_lv_pmos w=192u l=1u ng=16
brep_core_vbn_d rep_core_vbn_d 0 v=v(xcore.vbn)
brep_core_vbn_s rep_core_vbn_s 0 v=v(xcore.pnb)
xrep_core_vbn rep_core_vbn_d rep_core_ref_g rep_core_vbn_s rep_vdd sg13_lv_pmos w=192u l=1u ng=16

* level-shift currents: the bank's shift unit, and the sink and bias of the source mirror's shift
brep_shift_n_d rep_shift_n_d 0 v=v(vgn_raw)
xrep_shift_n rep_shift_n_d rep_shift_n_d 0 0 sg13_lv_nmos w=25u l=5u ng=2
brep_shift_sink_d rep_shift_sink_d 0 v=v(xpsrc.shift_low)
brep_shift_sink_g rep_shift_sink_g 0 v=v(xpsrc.shift_bias)
xrep_shift_sink rep_shift_sink_d rep_shift_sink_g 0 0 sg13_lv_nmos w=30u l=4u ng=3
brep_shift_bias_g rep_shift_bias_g 0 v=v(vbp_raw)
xrep_shift_bias rep_shift_sink_g rep_shift_bias_g rep_vdd rep_vdd sg13_lv_pmos w=0.8u l=0.6u ng=1

* bottoms: the bank's reference bottom, whose drain sits where the sink units' do, and source unit 0a
brep_bottom_n_d rep_bottom_n_d 0 v=v(xnbank.xsinks.mid_ref)
brep_bottom_n_g rep_bottom_n_g 0 v=v(vgn_raw)
xrep_bottom_n rep_bottom_n_d rep_bottom_n_g 0 0 sg13_lv_nmos w=25u l=5u ng=2
brep_bottom_p_d rep_bottom_p_d 0 v=v(xpsrc.mid0a)
brep_bottom_p_g rep_bottom_p_g 0 v=v(vgp)
xrep_bottom_p rep_bottom_p_d rep_bottom_p_g rep_vdd rep_vdd sg13_lv_pmos w=40u l=1.75u ng=4

.ends wavmir_probed
