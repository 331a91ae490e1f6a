# make layout runs this in build/layout/wavmir_psrc, where it writes the .mag files and wavmir_psrc.gds

source [file join [file dirname [info script]] draw.tcl]

proc build {} {
    drc off
    load wavmir_psrc
    box 0 0 0 0

    # floor plan in um, the bottom row on y = 0 and the reference bottom at x = 0
    set pitch 10.0
    set row {3a 2a 1a 0a spare ref shift 0b 1b 2b 3b}
    set left -60.4
    set right 145.1
    set bottom -13.6
    set top 31.6
    set well_left -59.0
    set well_right 59.0
    set south_y -11.0

    # south pins, each pair over the a and b pins of one pmos filter below the cell
    set filter_pins {vgp_raw 16.87 vgp 21.73 vbp_raw 100.67 vbp 105.53}

    # bottom row
    # one row of 11 cells in one well. each edge dummy stands where a further cell's last finger
    # would, so the outer fingers see the poly that the inner ones do.
    set bottom_x [row_x $row $pitch]
    dict for {role x} $bottom_x {
        pmos bottom_$role $x 0 0 10 1.75 4
    }
    set dummy_x [expr {5 * $pitch + 4.41 + 1.18 + 1.215}]
    pmos dummy_left -$dummy_x 0 0 10 1.75 1
    pmos dummy_right $dummy_x 0 0 10 1.75 1

    puts "bottom units, x offset from the reference (um)"
    foreach source {0 1 2 3} {
        set xa [dict get $bottom_x ${source}a]
        set xb [dict get $bottom_x ${source}b]
        puts [format "  source %d: %+7.2f and %+7.2f, centroid %+.3f" $source $xa $xb [expr {($xa + $xb) / 2.0}]]
    }
    puts [format "  shift: %+.2f" [dict get $bottom_x shift]]

    # every bottom source, the reference's included, climbs to the topmetal1 plate through three
    # identical stacks, one on each source column, of 29 contacts, 24 cuts of each via1 to via4 and
    # 11 topvia1. at the extraction's highest values (22 ohm a contact, 20 ohm a via, 4 ohm a topvia1)
    #   22/29 + 4 * 20/24 + 4/11 = 4.46 ohm a column, 1.49 ohm a unit
    # so only what a unit current differs from the reference's (1% at most) shows, 0.015 ohm times
    # the unit current.
    # the plate (topmetal1, 0.021 ohm/sq, 17.7 um wide) has 11.9 mohm a 10 um pitch. it is fed at its
    # right end, where the vdd pin leaves the south edge, and the nmos strip, the pull-ups, the
    # cascode band and ccomp take their vdd beyond the pin, so each pitch carries the units to its
    # left and no other current. the spare cell carries nothing and the shift diode 1.03 to 1.05
    # units. unit 3b, next to the pin, sees less drop than the reference by
    #   5 + 6.05 + 7.05 + 8.05 + 9.05 = 35.2 unit-pitches, 35.2 * 11.9 mohm = 0.42 ohm
    # times the unit current, and unit 3a more by 15 unit-pitches.
    # worst source unit against the reference, with the unit current of the ripple testbench:
    #   tt        10.0 uA    4.2 + 0.2 = 4.4 uV   0.007% at 15.4 /V
    #   slow_cold  6.15 uA   2.6 + 0.1 = 2.7 uV   0.006% at 21.5 /V
    #   slow_hot  15.1 uA    6.3 + 0.2 = 6.5 uV   0.008% at 11.7 /V
    #   fast_hot  15.2 uA    6.4 + 0.2 = 6.6 uV
    # under the 0.05 mV budget at every corner. fed elsewhere, the sums change.
    set stack_columns {}
    foreach role $row {
        set x [dict get $bottom_x $role]
        foreach offset {-4.26 0 4.26} {
            lappend stack_columns [expr {$x + $offset}]
        }
    }
    foreach x [list -$dummy_x $dummy_x] {
        lappend stack_columns [expr {$x - 1.065}] [expr {$x + 1.065}]
    }
    foreach x $stack_columns {
        vias [expr {$x - 0.1}] -4.9 [expr {$x + 0.1}] 4.9 2 5
        vias [expr {$x - 0.31}] -4.9 [expr {$x + 0.31}] 4.9 5 6
    }
    rect m6 $well_left -9.5 [expr {$well_right + 2.4}] 8.2
    pin vdd m6 $well_right $bottom [expr {$well_right + 4.0}] -9.5

    # dummies shorted to vdd at their lower gate contact
    foreach x [list -$dummy_x $dummy_x] {
        rect m1 [expr {$x - 1.215}] -5.9 [expr {$x + 1.215}] -4.9
    }

    # spare cell, every column on its gate bar
    set x [dict get $bottom_x spare]
    foreach offset {-4.26 -2.13 0 2.13 4.26} {
        rect m1 [expr {$x + $offset - 0.15}] -5.3 [expr {$x + $offset + 0.15}] -4.9
    }
    rect m1 [expr {$x - 4.26}] -5.9 [expr {$x + 4.26}] -5.14

    # lower gate bars of the source units and the vgp bus below them
    foreach {first last} {3a 0a 0b 3b} {
        rect m1 [expr {[dict get $bottom_x $first] - 4.26}] -5.9 [expr {[dict get $bottom_x $last] + 4.26}] -5.14
    }
    rect m2 [expr {[dict get $bottom_x 3a] + 0.9}] -7.3 [expr {[dict get $bottom_x 3b] + 1.6}] -6.7
    foreach role $row {
        if {![string is digit [string index $role 0]]} continue
        set x [dict get $bottom_x $role]
        rect m1 [expr {$x + 1.0}] -7.36 [expr {$x + 1.5}] -5.5
        vias [expr {$x + 1.1}] -7.15 [expr {$x + 1.4}] -6.85 1 2
    }
    set x [dict get $filter_pins vgp]
    vias [expr {$x - 0.15}] -7.15 [expr {$x + 0.15}] -6.85 2 3
    rect m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] -6.79
    pin vgp m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]

    # n-well of the row, ties above and below every finger
    rect nwell $well_left -9.6 $well_right 8.4
    ntie [expr {$well_left + 0.5}] -9.1 [expr {$well_right - 0.5}] -8.3
    ntie [expr {$well_left + 0.5}] 7.0 [expr {$well_right - 0.5}] 7.8
    foreach x [list [expr {$well_left + 0.9}] [expr {$well_right - 0.9}]] {
        foreach y {-8.7 7.4} {
            vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 1 5
            vias [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 5 6
        }
    }

    # drain track of each bottom
    foreach source {0 1 2 3} {
        foreach unit {a b} {
            dict set drain_net $source$unit mid$source$unit
        }
    }
    dict set drain_net ref ref_mid
    dict set drain_net shift vgp_raw

    # channel tracks on metal3, bottom up. the vgp_raw track is wide, since it takes the shift
    # current from the shift diode to the nmos shift device.
    set tracks {vgp_raw 1.0 vgp_tap 0.4 ref_mid 0.4}
    foreach source {0 1 2 3} {
        lappend tracks mid${source}a 0.4 mid${source}b 0.4
    }
    lappend tracks vbp 0.6
    set channel [channel $tracks 9.0]
    dict for {net track} $channel {
        dict set track_y $net [lindex $track 0]
    }

    # drains strapped above the row, one riser to the track
    dict for {role net} $drain_net {
        set x [dict get $bottom_x $role]
        lassign [dict get $channel $net] track width
        set half [expr {$width / 2.0}]
        set riser [expr {$half > 0.2 ? 0.4 : 0.2}]
        foreach offset {-2.13 2.13} {
            rect m2 [expr {$x + $offset - 0.1}] 4.9 [expr {$x + $offset + 0.1}] 6.5
        }
        rect m2 [expr {$x - 2.23}] 5.9 [expr {$x + 2.23}] 6.5
        rect m2 [expr {$x + 1.0 - $riser}] 5.9 [expr {$x + 1.0 + $riser}] [expr {$track + $half}]
        vias [expr {$x + 1.05 - $riser}] [expr {$track - $half + 0.05}] [expr {$x + 0.95 + $riser}] [expr {$track + $half - 0.05}] 2 3
        dict set track_ends $net [list [expr {$x + 1.0}]]
    }

    # cascode band
    # the cascodes have no upper gate contacts, so that each drain leaves upwards past no vbp metal
    # and the output sees vbp only through the device's own overlap.
    set cascode_y 25.0
    set gate_y [expr {$cascode_y - 2.3}]
    set join_y [expr {$cascode_y - 3.1}]
    set drain_y [expr {$cascode_y + 2.05}]
    set cascodes {}
    foreach source {0 1 2 3} {
        set x [expr {-48.0 + 10.0 * $source}]
        lappend cascodes [list cascode_${source}a [expr {$x - 1.5}] isrc$source mid${source}a vbp]
        lappend cascodes [list cascode_${source}b [expr {$x + 1.5}] isrc$source mid${source}b vbp]
    }
    foreach part {0 1 2 3} {
        lappend cascodes [list cascode_ref$part [expr {-4.5 + 3.0 * $part}] iop_ref ref_mid vbp_ref]
    }
    foreach cascode $cascodes {
        lassign $cascode name x drain source gate
        pmos $name $x $cascode_y 0 3 0.3 2 topc 0
        dict lappend gate_x $gate $x
        dict lappend drain_x $drain $x

        # gate down to its line
        rect m1 [expr {$x - 0.3}] [expr {$gate_y - 0.2}] [expr {$x + 0.3}] [expr {$cascode_y - 1.6}]

        # both sources joined below the gate line, then down to the track on metal4
        foreach offset {-0.68 0.68} {
            rect m2 [expr {$x + $offset - 0.1}] [expr {$join_y - 0.2}] [expr {$x + $offset + 0.1}] [expr {$cascode_y - 1.3}]
        }
        rect m2 [expr {$x - 0.78}] [expr {$join_y - 0.2}] [expr {$x + 0.78}] [expr {$join_y + 0.2}]
        set track [dict get $track_y $source]
        vias [expr {$x + 0.55}] [expr {$join_y - 0.15}] [expr {$x + 0.85}] [expr {$join_y + 0.15}] 2 4
        rect m4 [expr {$x + 0.49}] [expr {$track - 0.2}] [expr {$x + 0.91}] [expr {$join_y + 0.21}]
        vias [expr {$x + 0.55}] [expr {$track - 0.15}] [expr {$x + 0.85}] [expr {$track + 0.15}] 3 4
        dict lappend track_ends $source [expr {$x + 0.7}]

        # drain up to the output bar on metal3
        rect m2 [expr {$x - 0.1}] [expr {$cascode_y + 1.5}] [expr {$x + 0.1}] [expr {$drain_y + 0.15}]
        vias [expr {$x - 0.1}] [expr {$drain_y - 0.15}] [expr {$x + 0.1}] [expr {$drain_y + 0.15}] 2 3
    }

    # gate lines below the cascodes
    set vbp_x -10.5
    foreach gate {vbp vbp_ref} {
        set xs [dict get $gate_x $gate]
        set x2 [expr {$gate eq "vbp" ? $vbp_x + 0.3 : [tcl::mathfunc::max {*}$xs] + 0.8}]
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$gate_y - 0.2}] $x2 [expr {$gate_y + 0.2}]
    }

    # vbp leaves east of the band on the top channel track, which passes north of every pd_b wire
    # and clear of the outputs, and comes down to the south edge under ccomp
    set track [dict get $track_y vbp]
    vias [expr {$vbp_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$vbp_x + 0.15}] [expr {$gate_y + 0.15}] 1 3
    rect m3 [expr {$vbp_x - 0.21}] $track [expr {$vbp_x + 0.21}] [expr {$gate_y + 0.21}]
    set x [dict get $filter_pins vbp]
    vias [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}] 3 4
    rect m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$track + 0.21}]
    dict set track_ends vbp [list $vbp_x $x]
    pin vbp m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]

    # each source's two drains joined at its pin
    foreach source {0 1 2 3} {
        lassign [dict get $drain_x isrc$source] xa xb
        rect m3 [expr {$xa - 0.3}] [expr {$drain_y - 0.21}] [expr {$xb + 0.3}] [expr {$drain_y + 0.21}]
        set x [expr {($xa + $xb) / 2.0}]
        rect m3 [expr {$x - 0.3}] $drain_y [expr {$x + 0.3}] $top
        pin isrc$source m3 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
    }

    # band well and its tie
    set band_left [expr {[tcl::mathfunc::min {*}[dict get $gate_x vbp]] - 4.0}]
    set band_right 9.5
    rect nwell $band_left 20.1 $band_right [expr {$cascode_y + 1.905}]
    ntie [expr {$band_left + 0.5}] 20.6 [expr {$band_right - 0.5}] 21.4

    # iop_ref line from the reference drains to the follower, the pull-up and ccomp. ccomp ties it to
    # vdd at the ripple frequency, so it keeps to the right of the outputs.
    set ccomp_x 122.5
    set ccomp_y 9.0
    set tap_x 100.0
    rect m3 -4.8 [expr {$drain_y - 0.21}] [expr {$tap_x + 0.36}] [expr {$drain_y + 0.21}]

    # vb diode, rref and rlink
    # the diode's gate contact is on top, since its drain and source both leave downwards.
    set vb_x 8.0
    pmos vb $vb_x $cascode_y 0 0.8 0.3 1 topc 1 botc 0
    set rref_x 21.0
    set rlink_x 31.5
    set resistor_y 22.0
    device rref $rref_x $resistor_y 90 rppd w 0.5 l 12 bar 0
    device rlink $rlink_x $resistor_y 90 rppd w 0.5 l 0.5 bar 0
    set rref_low [expr {$rref_x - 6.24}]
    set rref_high [expr {$rref_x + 6.24}]
    set rlink_low [expr {$rlink_x - 0.49}]
    set rlink_high [expr {$rlink_x + 0.49}]

    # vb diode source to the band's tie
    set x [expr {$vb_x - 0.34}]
    rect m2 [expr {$x - 0.1}] 20.9 [expr {$x + 0.1}] [expr {$cascode_y - 0.3}]
    vias [expr {$x - 0.15}] 20.85 [expr {$x + 0.15}] 21.15 1 2

    # vbp_ref
    set x [expr {$vb_x + 0.34}]
    rect m2 [expr {$x - 0.1}] [expr {$resistor_y - 0.18}] [expr {$x + 0.1}] [expr {$cascode_y - 0.3}]
    rect m1 5.3 [expr {$gate_y - 0.2}] [expr {$x + 0.26}] [expr {$gate_y + 0.2}]
    vias [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}] 1 2
    rect m2 [expr {$x - 0.1}] [expr {$resistor_y - 0.18}] [expr {$rref_low + 0.18}] [expr {$resistor_y + 0.18}]
    name_net vbp_ref m1 5.3 [expr {$gate_y - 0.2}] 5.8 [expr {$gate_y + 0.2}]

    # iop_vb
    set y [expr {$cascode_y + 1.0}]
    rect m1 [expr {$vb_x - 0.16}] [expr {$cascode_y + 0.45}] [expr {$vb_x + 0.16}] [expr {$y + 0.21}]
    vias [expr {$vb_x - 0.15}] [expr {$y - 0.15}] [expr {$vb_x + 0.15}] [expr {$y + 0.15}] 1 4
    rect m2 [expr {$vb_x - 0.21}] [expr {$y - 0.2}] [expr {$rref_high + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$rref_high - 0.2}] [expr {$resistor_y - 0.18}] [expr {$rref_high + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$rref_high - 0.2}] [expr {$resistor_y - 0.18}] [expr {$rlink_low + 0.18}] [expr {$resistor_y + 0.18}]

    # iop_vb west over the reference cascodes, across the vbp gate line and level with the vbp track
    # to the west edge
    set x [expr {$vbp_x - 2.0}]
    set track [dict get $track_y vbp]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$vb_x + 0.21}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    vias [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}] 3 4
    rect m3 $left [expr {$track - 0.3}] [expr {$x + 0.21}] [expr {$track + 0.3}]
    pin iop_vb m3 $left [expr {$track - 0.3}] [expr {$left + 1.0}] [expr {$track + 0.3}]

    # vbp_raw along the resistors' row and down to the south edge beside ccomp
    set vbp_raw_y 23.5
    set x [dict get $filter_pins vbp_raw]
    rect m2 [expr {$rlink_high - 0.2}] [expr {$resistor_y - 0.18}] [expr {$rlink_high + 0.2}] [expr {$vbp_raw_y + 0.21}]
    vias [expr {$rlink_high - 0.15}] [expr {$vbp_raw_y - 0.15}] [expr {$rlink_high + 0.15}] [expr {$vbp_raw_y + 0.15}] 2 3
    rect m3 [expr {$rlink_high - 0.21}] [expr {$vbp_raw_y - 0.21}] [expr {$x + 0.3}] [expr {$vbp_raw_y + 0.21}]
    vias [expr {$x - 0.15}] [expr {$vbp_raw_y - 0.15}] [expr {$x + 0.15}] [expr {$vbp_raw_y + 0.15}] 3 4
    rect m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$vbp_raw_y + 0.21}]
    pin vbp_raw m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]

    # guard rings to the ring
    foreach x [list $rref_x $rlink_x] {
        rect m1 [expr {$x - 0.2}] [expr {$resistor_y + 0.75}] [expr {$x + 0.2}] [expr {$top - 0.4}]
    }

    # nmos strip
    set nshift_x 63.5
    set follower_x 69.5
    set nsink_x 81.0
    set nbias_x 91.2
    set noff_x 96.0
    set kick_x 80.5
    set kick_y -8.4
    nmos nshift $nshift_x 0 0 7.5 1 2
    nmos follower $follower_x 0 0 10 1 4
    nmos nsink $nsink_x 0 0 10 4 3
    nmos nbias $nbias_x 0 0 10 4 1
    nmos nsink_off $noff_x 0 0 10 0.13 1
    nmos kick $kick_x $kick_y 0 0.3 30 1

    # shift_low strap
    set strap_y -6.2
    set shift_low_columns [list [expr {$nshift_x - 1.38}] [expr {$nshift_x + 1.38}]]
    foreach offset {-2.76 0 2.76} {
        lappend shift_low_columns [expr {$follower_x + $offset}]
    }
    lappend shift_low_columns [expr {$nsink_x - 6.57}] [expr {$nsink_x + 2.19}]
    foreach x $shift_low_columns {
        rect m2 [expr {$x - 0.1}] [expr {$strap_y - 0.2}] [expr {$x + 0.1}] -3.6
    }
    set x [expr {$kick_x - 15.19}]
    rect m2 [expr {$x - 0.1}] [expr {$kick_y - 0.1}] [expr {$x + 0.1}] $strap_y
    rect m2 [expr {$nshift_x - 1.48}] [expr {$strap_y - 0.2}] [expr {$nsink_x + 2.29}] [expr {$strap_y + 0.2}]
    name_net shift_low m2 [expr {$nshift_x - 1.48}] [expr {$strap_y - 0.2}] [expr {$nshift_x - 0.98}] [expr {$strap_y + 0.2}]

    # follower drains to the vdd patch
    foreach offset {-1.38 1.38} {
        set x [expr {$follower_x + $offset}]
        vias [expr {$x - 0.1}] -4.9 [expr {$x + 0.1}] 4.9 2 5
        vias [expr {$x - 0.31}] -4.9 [expr {$x + 0.31}] 4.9 5 6
    }

    # follower gate to iop_ref
    set x [expr {$follower_x - 2.1}]
    rect m1 [expr {$x - 0.25}] 5.14 [expr {$x + 0.25}] 5.62
    vias [expr {$x - 0.15}] 5.25 [expr {$x + 0.15}] 5.5 1 2
    rect m2 [expr {$x - 0.2}] 5.2 [expr {$x + 0.2}] [expr {$drain_y + 0.21}]
    vias [expr {$x - 0.15}] [expr {$drain_y - 0.15}] [expr {$x + 0.15}] [expr {$drain_y + 0.15}] 2 3

    # iop_ref to the west edge on metal4 over the vgp_tap track, far below the outputs and 2 um
    # above pd_b
    set y [lindex [dict get $channel vgp_tap] 0]
    vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 2 4
    rect m4 $left [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    pin iop_ref m4 $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]

    # the shift current (6.5 to 15.5 uA) leaves the shift diode on the wide vgp_raw track and enters
    # the nmos shift's drain at p, the top of its middle column, where its gate is tied. every other
    # vgp_raw tap (the reference and shift diode gates, the pin to the filter and the pull-up) leaves
    # the gate bar, which meets the drain at p alone, so those branches carry leakage only. the pin
    # leaves the tap riser just above the diode gates' contact, so the reference gate and the filter
    # input differ only by the diode gates' 0.2 nA (fast_hot) in one via1 cut and the eight source
    # gates' 0.9 nA in the pin's via2 and via3 cuts, under 0.05 uV.
    set p_y 3.5
    rect m1 [expr {$nshift_x - 0.15}] 3.6 [expr {$nshift_x + 0.15}] 3.95
    set track [dict get $track_y vgp_raw]
    rect m2 [expr {$nshift_x - 0.5}] $p_y [expr {$nshift_x + 0.5}] [expr {$track + 0.5}]
    vias [expr {$nshift_x - 0.45}] [expr {$track - 0.45}] [expr {$nshift_x + 0.45}] [expr {$track + 0.45}] 2 3
    dict lappend track_ends vgp_raw $nshift_x
    set riser_x [expr {$nshift_x + 2.1}]
    rect m1 [expr {$nshift_x + 1.0}] 3.89 [expr {$riser_x + 0.27}] 4.25
    vias [expr {$riser_x - 0.15}] 3.95 [expr {$riser_x + 0.15}] 4.2 1 2
    rect m2 [expr {$riser_x - 0.2}] 3.89 [expr {$riser_x + 0.2}] 17.01
    set track [dict get $track_y vgp_tap]
    vias [expr {$riser_x - 0.15}] [expr {$track - 0.15}] [expr {$riser_x + 0.15}] [expr {$track + 0.15}] 2 3
    dict lappend track_ends vgp_tap $riser_x

    # vgp_raw tap to the upper gate contacts of the reference and the shift diode
    set x [dict get $bottom_x ref]
    rect m1 [expr {$x - 4.26}] 5.14 [expr {[dict get $bottom_x shift] + 4.26}] 5.6
    set x [expr {$x + 5.0}]
    vias [expr {$x - 0.15}] 5.25 [expr {$x + 0.15}] 5.5 1 2
    rect m2 [expr {$x - 0.2}] 5.2 [expr {$x + 0.2}] [expr {$track + 0.2}]
    vias [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}] 2 3
    dict lappend track_ends vgp_tap $x

    # vgp_raw pin, down between the reference and the shift diode and east under the row
    set y 6.5
    vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 2 4
    rect m4 [expr {$x - 0.3}] [expr {$south_y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.21}]
    set pin_x [dict get $filter_pins vgp_raw]
    rect m4 [expr {$x - 0.3}] [expr {$south_y - 0.3}] [expr {$pin_x + 0.3}] [expr {$south_y + 0.3}]
    rect m4 [expr {$pin_x - 0.3}] $bottom [expr {$pin_x + 0.3}] $south_y
    pin vgp_raw m4 [expr {$pin_x - 0.3}] $bottom [expr {$pin_x + 0.3}] [expr {$bottom + 1.0}]

    # sink_off and shift_bias
    set y 6.0
    foreach x [list [expr {$nsink_x - 2.19}] [expr {$nsink_x + 6.57}] [expr {$noff_x - 0.255}]] {
        rect m2 [expr {$x - 0.1}] 4.9 [expr {$x + 0.1}] [expr {$y + 0.15}]
        vias [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] 2 3
    }
    rect m3 [expr {$nsink_x - 2.29}] [expr {$y - 0.21}] [expr {$noff_x - 0.155}] [expr {$y + 0.21}]
    name_net sink_off m3 [expr {$nsink_x - 2.29}] [expr {$y - 0.21}] [expr {$nsink_x - 1.79}] [expr {$y + 0.21}]
    rect m1 [expr {$nsink_x + 6.4}] 5.14 [expr {$nbias_x + 0.3}] 5.5
    set x [expr {$nbias_x - 2.19}]
    rect m1 [expr {$x - 0.15}] 4.9 [expr {$x + 0.15}] 5.5
    name_net shift_bias m1 [expr {$nsink_x + 6.4}] 5.14 [expr {$nsink_x + 6.9}] 5.5

    # bias and switch sources to the tie
    foreach x [list [expr {$nbias_x + 2.19}] [expr {$noff_x + 0.255}]] {
        rect m2 [expr {$x - 0.1}] 4.9 [expr {$x + 0.1}] 7.15
        vias [expr {$x - 0.15}] 6.85 [expr {$x + 0.15}] 7.15 1 2
    }

    # pd_b
    set pd_y -7.0
    set pd_x 98.0
    rect m1 [expr {$noff_x - 0.15}] [expr {$pd_y - 0.2}] [expr {$noff_x + 0.15}] -5.2
    vias [expr {$noff_x - 0.15}] [expr {$pd_y - 0.15}] [expr {$noff_x + 0.15}] [expr {$pd_y + 0.15}] 1 2
    rect m1 89.8 [expr {$kick_y + 0.29}] 90.3 [expr {$pd_y + 0.2}]
    vias 89.9 [expr {$pd_y - 0.15}] 90.2 [expr {$pd_y + 0.15}] 1 2
    rect m2 89.7 [expr {$pd_y - 0.2}] [expr {$pd_x + 0.35}] [expr {$pd_y + 0.2}]
    vias [expr {$pd_x - 0.15}] [expr {$pd_y - 0.15}] [expr {$pd_x + 0.15}] [expr {$pd_y + 0.15}] 2 4
    rect m4 [expr {$pd_x - 0.3}] [expr {$south_y - 0.3}] [expr {$pd_x + 0.3}] 14.41

    # pd_b runs to the west edge under the kicker, up past the right dummy, over the row's top tie
    # and down past the left dummy, which keeps it off the vgp bus and the vbp and current lines
    set y 8.05
    foreach x [list $dummy_x -$dummy_x] {
        rect m4 [expr {$x - 0.3}] [expr {$south_y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 3 4
    }
    rect m4 $dummy_x [expr {$south_y - 0.3}] [expr {$pd_x + 0.3}] [expr {$south_y + 0.3}]
    rect m3 -$dummy_x [expr {$y - 0.2}] $dummy_x [expr {$y + 0.2}]
    rect m4 $left [expr {$south_y - 0.3}] -$dummy_x [expr {$south_y + 0.3}]
    pin pd_b m4 $left [expr {$south_y - 0.3}] [expr {$left + 1.0}] [expr {$south_y + 0.3}]

    # pad the kicker's contacts and the switch's upper gate contact, which are short of metal1 area
    set x [expr {$kick_x - 15.19}]
    rect m1 [expr {$x - 0.56}] [expr {$kick_y - 0.1}] [expr {$x + 0.15}] [expr {$kick_y + 0.1}]
    set x [expr {$kick_x + 15.19}]
    rect m1 [expr {$x - 0.15}] [expr {$kick_y - 0.1}] [expr {$x + 0.56}] [expr {$kick_y + 0.1}]
    rect m1 [expr {$noff_x - 0.15}] 5.14 [expr {$noff_x + 0.15}] 5.45

    # kicker source to the ring
    set x [expr {$kick_x + 15.19}]
    rect m2 [expr {$x - 0.1}] [expr {$bottom + 0.2}] [expr {$x + 0.1}] [expr {$kick_y + 0.1}]
    vias [expr {$x - 0.15}] [expr {$bottom + 0.25}] [expr {$x + 0.15}] [expr {$bottom + 0.55}] 1 2

    # pull-ups and shift bias
    set pull_y 15.5
    set pulls {pull_gate 74.0 pull_shift 77.5 pull_ref 81.0 pull_vb 84.5}
    foreach {name x} $pulls {
        pmos $name $x $pull_y 0 1 1 1 topc 0
        rect m1 [expr {$x - 0.3}] 14.0 [expr {$x + 0.3}] [expr {$pull_y - 0.6}]
        dict set pull_x $name [expr {$x + 0.69}]
        set x [expr {$x - 0.69}]
        rect m2 [expr {$x - 0.1}] [expr {$pull_y + 0.5}] [expr {$x + 0.1}] 18.75
        vias [expr {$x - 0.15}] 18.45 [expr {$x + 0.15}] 18.75 1 2
    }
    set bias_x [expr {$nbias_x - 2.19 - 0.49}]
    pmos shift_bias $bias_x $pull_y 0 0.8 0.6 1 topc 1 botc 0
    set x [expr {$bias_x - 0.49}]
    rect m2 [expr {$x - 0.1}] [expr {$pull_y + 0.2}] [expr {$x + 0.1}] 18.75
    vias [expr {$x - 0.15}] 18.45 [expr {$x + 0.15}] 18.75 1 2
    rect m1 [expr {$bias_x - 0.28}] [expr {$pull_y + 0.445}] [expr {$bias_x + 0.28}] 16.55
    set x [expr {$bias_x + 0.05}]
    vias [expr {$x - 0.1}] 16.2 [expr {$x + 0.1}] 16.5 1 2
    rect m2 [expr {$x - 0.1}] 16.2 [expr {$x + 0.1}] $vbp_raw_y
    vias [expr {$x - 0.1}] [expr {$vbp_raw_y - 0.15}] [expr {$x + 0.1}] [expr {$vbp_raw_y + 0.15}] 2 3
    set x [expr {$bias_x + 0.49}]
    rect m2 [expr {$x - 0.1}] 4.9 [expr {$x + 0.1}] [expr {$pull_y - 0.2}]
    vias [expr {$x - 0.1}] 5.2 [expr {$x + 0.1}] 5.45 1 2
    rect nwell 72.3 14.5 90.0 19.5
    ntie 72.8 18.2 89.5 19.0
    vias 73.16 18.45 73.46 18.75 1 5
    vias 73.0 18.29 73.62 18.91 5 6

    # pull-up gates and drains
    rect m1 73.5 14.0 86.3 14.4
    vias 85.85 14.05 86.15 14.35 1 4
    rect m4 85.79 13.99 [expr {$pd_x + 0.3}] 14.41
    set x [dict get $pull_x pull_gate]
    rect m2 [expr {$x - 0.1}] 15.9 [expr {$x + 0.1}] 16.95
    vias [expr {$x - 0.1}] 16.65 [expr {$x + 0.1}] 16.95 2 3
    vias [expr {$riser_x - 0.15}] 16.65 [expr {$riser_x + 0.15}] 16.95 2 3
    rect m3 [expr {$riser_x - 0.21}] 16.59 [expr {$x + 0.16}] 17.01
    set x [dict get $pull_x pull_shift]
    set shift_low_x $follower_x
    rect m2 [expr {$x - 0.1}] 15.9 [expr {$x + 0.1}] 17.75
    vias [expr {$x - 0.1}] 17.45 [expr {$x + 0.1}] 17.75 2 3
    rect m2 [expr {$shift_low_x - 0.1}] 4.9 [expr {$shift_low_x + 0.1}] 17.75
    vias [expr {$shift_low_x - 0.1}] 17.45 [expr {$shift_low_x + 0.1}] 17.75 2 3
    rect m3 [expr {$shift_low_x - 0.16}] 17.39 [expr {$x + 0.16}] 17.81
    foreach {name y} [list pull_ref $drain_y pull_vb $vbp_raw_y] {
        set x [dict get $pull_x $name]
        rect m2 [expr {$x - 0.1}] 15.9 [expr {$x + 0.1}] [expr {$y + 0.15}]
        vias [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] 2 3
    }

    # vdd beyond the pin
    rect m6 [expr {$well_right + 2.4}] -9.5 74.2 22.0
    set x [expr {$band_right - 0.9}]
    vias [expr {$x - 0.15}] 20.85 [expr {$x + 0.15}] 21.15 1 5
    rect m5 [expr {$x - 0.21}] 20.7 62.62 21.3
    vias 62.0 20.69 62.62 21.31 5 6
    vias 72.69 -7.31 73.31 -6.69 5 6
    rect m5 72.69 -7.3 [expr {$ccomp_x - 21.0}] -6.7

    # ccomp, top plate on iop_ref
    device ccomp $ccomp_x $ccomp_y 0 cap_cmim w 42 l 42 wmax 75 lmax 75
    set y $drain_y
    vias [expr {$tap_x - 0.3}] [expr {$y - 0.3}] [expr {$tap_x + 0.3}] [expr {$y + 0.3}] 3 5
    vias [expr {$tap_x - 0.31}] [expr {$y - 0.31}] [expr {$tap_x + 0.31}] [expr {$y + 0.31}] 5 6
    rect m6 [expr {$tap_x - 0.76}] [expr {$y - 1.0}] 110.0 [expr {$y + 1.0}]

    # ties of the strip
    tie [expr {$well_right + 0.6}] [expr {$bottom + 0.8}] [expr {$well_right + 1.4}] 7.4
    tie [expr {$well_right + 1.4}] 6.6 98.8 7.4
    tie 98.8 [expr {$bottom + 0.8}] 99.6 7.4

    # substrate ring
    tie $left $bottom $right [expr {$bottom + 0.8}]
    tie $left [expr {$top - 0.8}] $right $top
    tie $left [expr {$bottom + 0.8}] [expr {$left + 0.8}] [expr {$top - 0.8}]
    tie [expr {$right - 0.8}] [expr {$bottom + 0.8}] $right [expr {$top - 0.8}]
    pin vss m1 $left $bottom [expr {$left + 2.0}] [expr {$bottom + 0.8}]

    # channel tracks
    draw_channel $channel $track_ends
    foreach net {ref_mid mid0a mid0b mid1a mid1b mid2a mid2b mid3a mid3b} {
        set x [tcl::mathfunc::min {*}[dict get $track_ends $net]]
        set y [dict get $track_y $net]
        name_net $net m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    write_cell wavmir_psrc
}

draw wavmir_psrc
