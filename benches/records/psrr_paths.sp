* wavmir supply coupling paths of the sources: the supply rejection testbench with each suspected capacitance set apart in turn

.include benches/loads.spice

* copy of the wavmir_psrc schematic with the output cascodes' bulk on a port of its own (well).
* scripts/psrr.py compares it with the schematic netlist before it reads a run
.subckt psrc_split vdd vss pd_b iop_ref iop_vb vgp_raw vgp vbp_raw vbp isrc0 isrc1 isrc2 isrc3 well
XMvb vbp_ref iop_vb vdd vdd sg13_lv_pmos w=0.8u l=0.3u ng=1 m=1
XRref vbp_ref iop_vb vss rppd w=0.5e-6 l=12e-6 m=1 b=0
XRlink iop_vb vbp_raw vss rppd w=0.5e-6 l=0.5e-6 m=1 b=0
XMpull_gate vgp_raw pd_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMpull_vb vbp_raw pd_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMpull_ref iop_ref pd_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMpull_shift shift_low pd_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMref_bottom ref_mid vgp_raw vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMref_cascode iop_ref vbp_ref ref_mid vdd sg13_lv_pmos w=24u l=0.3u ng=8 m=1
XNfollower vdd iop_ref shift_low vss sg13_lv_nmos w=40u l=1u ng=4 m=1
XNshift vgp_raw vgp_raw shift_low vss sg13_lv_nmos w=15u l=1u ng=2 m=1
XMshift_diode vgp_raw vgp_raw vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMshift_bias shift_bias vbp_raw vdd vdd sg13_lv_pmos w=0.8u l=0.6u ng=1 m=1
XNbias shift_bias shift_bias vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
XNsink shift_low shift_bias sink_off vss sg13_lv_nmos w=30u l=4u ng=3 m=1
XNsink_off sink_off pd_b vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XNkick shift_low pd_b vss vss sg13_lv_nmos w=0.3u l=30u ng=1 m=1
XCcomp iop_ref vdd cap_cmim w=42u l=42u m=1
XMbottom0a mid0a vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode0a isrc0 vbp mid0a well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom0b mid0b vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode0b isrc0 vbp mid0b well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom1a mid1a vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode1a isrc1 vbp mid1a well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom1b mid1b vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode1b isrc1 vbp mid1b well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom2a mid2a vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode2a isrc2 vbp mid2a well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom2b mid2b vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode2b isrc2 vbp mid2b well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom3a mid3a vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode3a isrc3 vbp mid3a well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMbottom3b mid3b vgp vdd vdd sg13_lv_pmos w=40u l=1.75u ng=4 m=1
XMcascode3b isrc3 vbp mid3b well sg13_lv_pmos w=6u l=0.3u ng=2 m=1
.ends psrc_split

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
vload vload 0 dc {vdd} ac 1
renable supply en 1k

* the macro as spice/wavmir.spice wires it, with the split source mirror
xcore vdd 0 en pd pd_b ion_ref_feed ion_vb wavmir_core
vion_ref ion_ref_feed ion_ref 0
xnbank vdd 0 pd ion_ref ion_vb vgn_raw vgn vbn_raw vbn
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 iop_ref iop_vb wavmir_nbank
xpsrc vdd 0 pd_b iop_ref iop_vb vgp_raw vgp_bottoms vbp_raw vbp_cascodes
+ isrc0 isrc1 isrc2 isrc3 well psrc_split
xfgn vgn_raw vgn 0 0 wavmir_filter_n
xfbn vbn_raw vbn 0 0 wavmir_filter_n
xfgp vgp_raw vgp vdd 0 wavmir_filter_p
xfbp vbp_raw vbp vdd 0 wavmir_filter_p
xload vload isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 loaded_outputs

* cascodes' bulk: vdd, or held still when vwell carries the supply's ac in antiphase
vwell well vdd dc 0 ac 0

* gate lines: each gate node is its line plus k times the line's ac distance from vdd, so k = 1
* makes the gates follow vdd exactly while the operating point stays put (1 F and 1 ohm pass 1 kHz)
egp_distance gp_distance 0 vdd vgp 1
cgp_block gp_distance gp_ac 1
rgp_block gp_ac 0 1
egp_track vgp_bottoms vgp gp_ac 0 0
ebp_distance bp_distance 0 vdd vbp 1
cbp_block bp_distance bp_ac 1
rbp_block bp_ac 0 1
ebp_track vbp_cascodes vbp bp_ac 0 0

* capacitances set to minus the model's own, or added
coverlap0 isrc0 vbp_cascodes 0
coverlap1 isrc1 vbp_cascodes 0
coverlap2 isrc2 vbp_cascodes 0
coverlap3 isrc3 vbp_cascodes 0
cjunction0 isrc0 well 0
cjunction1 isrc1 well 0
cjunction2 isrc2 well 0
cjunction3 isrc3 well 0
cwiring0 isrc0 vdd 0
cwiring1 isrc1 vdd 0
cwiring2 isrc2 vdd 0
cwiring3 isrc3 vdd 0

.options method=gear reltol=1e-4
.control
save i(vion_ref) i(v.xload.vsrc0) i(v.xload.vsrc1) i(v.xload.vsrc2) i(v.xload.vsrc3)
+ i(v.xload.vsnk0) i(v.xload.vsnk1) i(v.xload.vsnk2) i(v.xload.vsnk3)
+ i(v.xload.vsnk4) i(v.xload.vsnk5) i(v.xload.vsnk6) i(v.xload.vsnk7)
op

* gate-drain overlap and drain junction of the two cascodes of isrc0, equal on every source
let overlap = @n.xpsrc.xmcascode0a.nsg13_lv_pmos[cgdol] + @n.xpsrc.xmcascode0b.nsg13_lv_pmos[cgdol]
let junction = @n.xpsrc.xmcascode0a.nsg13_lv_pmos[cjd] + @n.xpsrc.xmcascode0b.nsg13_lv_pmos[cjd]
let overlap_ff = overlap * 1e15
let junction_ff = junction * 1e15
let core_ua = i(vion_ref) * 1e6
print overlap_ff junction_ff core_ua
let less_overlap = -overlap
let less_junction = -junction
set less_overlap = $&less_overlap
set less_junction = $&less_junction
write paths.raw
set appendwrite

* as built
ac dec 20 1k 1g
write paths.raw

* overlap removed
foreach output 0 1 2 3
  alter coverlap$output = $less_overlap
end
ac dec 20 1k 1g
write paths.raw

* overlap and junction removed
foreach output 0 1 2 3
  alter cjunction$output = $less_junction
end
ac dec 20 1k 1g
write paths.raw

* junction removed
foreach output 0 1 2 3
  alter coverlap$output = 0
end
ac dec 20 1k 1g
write paths.raw
foreach output 0 1 2 3
  alter cjunction$output = 0
end

* bulk held still
alter @vwell[acmag] = 1
alter @vwell[acphase] = 180
ac dec 20 1k 1g
write paths.raw
alter @vwell[acmag] = 0

* vgp follows vdd
alter @egp_track[gain] = 1
ac dec 20 1k 1g
write paths.raw
alter @egp_track[gain] = 0

* vbp follows vdd
alter @ebp_track[gain] = 1
ac dec 20 1k 1g
write paths.raw
alter @ebp_track[gain] = 0

* load supply still
alter @vload[acmag] = 0
ac dec 20 1k 1g
write paths.raw
alter @vload[acmag] = 1

* 1 fF from each output to vdd
foreach output 0 1 2 3
  alter cwiring$output = 1f
end
ac dec 20 1k 1g
write paths.raw
.endc
.end
