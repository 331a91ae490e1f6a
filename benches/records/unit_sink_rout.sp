* wavmir unit cascode sink: DC output resistance at 0.7 V against the cascode's length, 10 uA a unit

* the bank's unit (bottom 25/5 ng=2, cascode 20 um wide in 5 fingers) on ideal bias: a diode-connected
* bottom for the gate line and a VB diode of the cascode's length at 1/8 of its width, each at 10 uA
.param cascode_l=4u

vsupply vdd 0 {vdd}
ibottom vdd gate 10u
xdiode gate gate 0 0 sg13_lv_nmos w=25u l=5u ng=2
ivb vdd vb 10u
xvb vb vb 0 0 sg13_lv_nmos w=2.5u l={cascode_l} ng=1

vdrain drain 0 dc 0.7 ac 1
xcascode drain vb mid 0 sg13_lv_nmos w=20u l={cascode_l} ng=5
xbottom mid gate 0 0 sg13_lv_nmos w=25u l=5u ng=2

.control
foreach length 1u 2u 4u 6u 8u 10u 12u
  alterparam cascode_l = $length
  reset
  op
  let cascode_gain = @n.xcascode.nsg13_lv_nmos[gm] / @n.xcascode.nsg13_lv_nmos[gds]
  let bottom_margin_mv = (@n.xbottom.nsg13_lv_nmos[vds] - @n.xbottom.nsg13_lv_nmos[vdss]) * 1e3
  let bottom_ro_mohm = 1 / @n.xbottom.nsg13_lv_nmos[gds] / 1e6
  let unit_ua = -i(vdrain) * 1e6
  echo cascode_l = $length
  print unit_ua cascode_gain bottom_margin_mv bottom_ro_mohm
  ac lin 1 1 1
  let rout_mohm = 1 / real(-i(vdrain)) / 1e6
  print rout_mohm
end
.endc
.end
