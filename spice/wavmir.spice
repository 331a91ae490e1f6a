* wavmir constant-gm bias macro

.subckt wavmir vdd vss en isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3

* core, start-up and enable buffer
xcore vdd vss en pd pd_b ion_ref ion_vb wavmir_core

* vb generator and sink array
xnbank vdd vss pd ion_ref ion_vb vgn_raw vgn vbn_raw vbn
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 iop_ref iop_vb wavmir_nbank

* source mirror
xpsrc vdd vss pd_b iop_ref iop_vb vgp_raw vgp vbp_raw vbp
+ isrc0 isrc1 isrc2 isrc3 wavmir_psrc

* gate-line filters
xfgn vgn_raw vgn vss vss wavmir_filter_n
xfbn vbn_raw vbn vss vss wavmir_filter_n
xfgp vgp_raw vgp vdd vss wavmir_filter_p
xfbp vbp_raw vbp vdd vss wavmir_filter_p

.ends wavmir
