# make layout runs this in build/layout/wavmir_nbank, where it writes the .mag files and wavmir_nbank.gds

source [file join [file dirname [info script]] draw.tcl]

# the generator's metal2 on a 0.5 um device is under the minimum area
proc strip_pads {x y} {
    foreach offset {-1.19 1.19} {
        rect m2 [expr {$x + $offset - 0.2}] [expr {$y - 0.24}] [expr {$x + $offset + 0.2}] [expr {$y + 0.24}]
    }
}

# metal5 from x1 to x2 at y, dropped to metal4 at both ends
proc lane {x1 x2 y} {
    foreach x [list $x1 $x2] {
        vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 4 5
    }
    rect m5 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

# a lane from x to a metal4 pin on the east edge
proc east_pin {net x y edge} {
    lane $x [expr {$edge - 0.75}] $y
    pin $net m4 [expr {$edge - 1.0}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
}

# metal4 from a lane's end at x y down through the bottom row and along the south edge to a pin at pin_x
proc south_pin {net x y pin_x bottom} {
    rect m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 $pin_x $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    pin $net m4 [expr {$pin_x - 0.3}] $bottom [expr {$pin_x + 0.3}] [expr {$bottom + 1.0}]
}

proc build {} {
    drc off
    load wavmir_nbank
    box 0 0 0 0

    # floor plan in um, the bottom row on y = 0 and the reference bottom at x = 0
    set pitch 12.0
    set slot 5.4
    set first_slot -66.6
    set row {7a 6a 5a 4a 3a 2a 1a 0a spare shift ref feed vbfeed 0b 1b 2b 3b 4b 5b 6b 7b}
    set left -133.4
    set right 133.4
    set bottom -11.25
    set top 69.0
    set cascode_y 43.65
    set band_top [expr {$cascode_y + 11.1}]
    set strip_end 85.0
    set rlink_y 59.5
    set pull_y 64.0
    set pd_y 66.5

    # inner pins end on the outline, which the ring's pSD sets 0.03 um beyond the ring
    set edge [expr {$right + 0.03}]

    # y of each net's lane. at the east edge the gate lines, the current lines and vdd with pd keep 2 um
    # apart, and a current line keeps 2 um from any other lane that it runs along.
    set lane_y {vbn -7.3 vbn_raw 6.65 vgn_raw 7.75 ion_vb 14.5 iop_ref 15.75 vdd 18.5 pd 19.7 ion_ref 19.35}

    # x of the core's pins under the bank's south edge
    set core_pin {ion_vb -69.4 ion_ref -45.4}

    # bottom row
    # one row of 21 cells, so its two ends are its only edges across the fingers. above and below,
    # every finger faces the same tie strip.
    set index 0
    foreach role $row {
        set x [expr {($index - 10) * $pitch}]
        dict set bottom_x $role $x
        nmos bottom_$role $x 0 0 12.5 5 2
        incr index
    }
    set dummy_x [expr {10 * $pitch + 5.53 + 0.94 + 2.84}]
    nmos dummy_left -$dummy_x 0 0 12.5 5 1
    nmos dummy_right $dummy_x 0 0 12.5 5 1

    puts "bottom units, x offset from the reference (um)"
    foreach sink {0 1 2 3 4 5 6 7} {
        set xa [dict get $bottom_x ${sink}a]
        set xb [dict get $bottom_x ${sink}b]
        puts [format "  sink %d: %+7.2f and %+7.2f, centroid %+.3f" $sink $xa $xb [expr {($xa + $xb) / 2.0}]]
    }
    foreach role {shift feed vbfeed} {
        puts [format "  %s: %+.2f" $role [dict get $bottom_x $role]]
    }

    # drain track of each bottom
    foreach sink {0 1 2 3 4 5 6 7} {
        foreach unit {a b} {
            dict set drain_net $sink$unit mid_$sink$unit
        }
    }
    dict set drain_net ref mid_ref
    dict set drain_net shift shift
    dict set drain_net feed mid_feed
    dict set drain_net vbfeed iop_vb

    # channel tracks on metal3, bottom up. the shift track is wide, since it takes the follower
    # current to the shift unit's drain.
    set tracks {{vgn_raw 0.4} {iop_vb 0.4} {shift 1.0} {mid_ref 0.4} {mid_feed 0.4}}
    foreach sink {0 1 2 3 4 5 6 7} {
        lappend tracks [list mid_${sink}a 0.4] [list mid_${sink}b 0.4]
    }
    set y 10.45
    foreach track $tracks {
        lassign $track net width
        dict set track_y $net [expr {$y + $width / 2.0}]
        dict set track_w $net $width
        set y [expr {$y + $width + 0.5}]
    }

    # drains strapped above the row, one riser to the track
    foreach role $row {
        if {$role eq "spare"} continue
        set x [dict get $bottom_x $role]
        set net [dict get $drain_net $role]
        set track [dict get $track_y $net]
        set half [expr {[dict get $track_w $net] / 2.0}]
        rect m2 [expr {$x - 5.48}] 6.15 [expr {$x - 5.28}] 7.35
        rect m2 [expr {$x + 5.28}] 6.15 [expr {$x + 5.48}] 7.35
        rect m2 [expr {$x - 5.48}] 6.75 [expr {$x + 5.48}] 7.35
        rect m2 [expr {$x + 1.8}] 6.75 [expr {$x + 2.2}] [expr {$track + $half}]
        vias [expr {$x + 1.85}] [expr {$track - $half + 0.05}] [expr {$x + 2.15}] [expr {$track + $half - 0.05}] 2 3
        dict set track_ends $net [list [expr {$x + 2.0}]]
    }

    # every bottom source, the reference's included, climbs to the topmetal1 plate through the
    # same stack of 36 contacts, 30 via1, 29 via2, 29 via3, 29 via4 and 14 topvia1 cuts. at the
    # extraction's highest values (22 ohm a contact, 20 ohm a via, 4 ohm a topvia1) that is
    #   22/36 + 20/30 + 3 * 20/29 + 4/14 = 3.6 ohm
    # in series with each unit, so only what a unit current differs from the reference's (1% at
    # most) shows, 0.036 ohm times the unit current.
    # the plate (topmetal1, 0.021 ohm/sq, 20.9 um wide) has 12.1 mohm a 12 um pitch. it is fed from
    # its left end, so each pitch carries the units to its right, and the spare cell carries nothing.
    # from the leftmost sink unit to the reference
    #   (19 + 18 + ... + 12) + 12 + 11 = 147 unit-pitches, 147 * 12.1 mohm = 1.77 ohm
    # times the unit current. the vb diode's current returns through the mid strip and the ring,
    # which meet the plate at its two ends, and adds at most 10 pitches, 0.12 ohm times it.
    # worst sink unit against the reference, with the unit current of the compliance testbench:
    #   tt        10.1 uA   17.8 + 1.2 + 0.4 = 19.4 uV
    #   slow_cold  6.2 uA   11.0 + 0.7 + 0.2 = 11.9 uV
    #   slow_hot  15.2 uA   27.0 + 1.8 + 0.6 = 29.4 uV
    #   fast_hot  15.3 uA   27.0 + 1.8 + 0.6 = 29.4 uV
    # under the 0.05 mV budget at every corner (0.07% at 2.4% per mV).
    foreach role $row {
        set x [dict get $bottom_x $role]
        vias [expr {$x - 0.1}] -6.0 [expr {$x + 0.1}] 6.0 2 5
        vias [expr {$x - 0.31}] -6.0 [expr {$x + 0.31}] 6.0 5 6
    }
    rect m6 -131.6 $bottom 131.6 9.65
    pin vss m6 -131.6 $bottom -129.6 9.65

    # gate bars, the two vgn groups tied by the bus below
    foreach {first last} {7a 0a 0b 7b shift vbfeed spare spare} {
        rect m1 [expr {[dict get $bottom_x $first] - 5.38}] -7.15 [expr {[dict get $bottom_x $last] + 5.38}] -6.39
    }
    rect m2 -118.4 -8.85 122.6 -8.25
    foreach role $row {
        if {![string is digit [string index $role 0]]} continue
        set x [dict get $bottom_x $role]
        rect m1 [expr {$x + 1.75}] -8.76 [expr {$x + 2.25}] -7.05
        vias [expr {$x + 1.85}] -8.70 [expr {$x + 2.15}] -8.40 1 2
    }
    vias 122.15 -8.7 122.45 -8.4 2 3
    rect m3 122.09 -8.85 $edge -8.25
    pin vgn m3 [expr {$edge - 1.0}] -8.85 $edge -8.25

    # dummies tied to the strip below
    set x [dict get $bottom_x spare]
    foreach offset [contacts 5 2] {
        rect m1 [expr {$x + $offset - 0.15}] -6.55 [expr {$x + $offset + 0.15}] -6.1
    }
    rect m1 [expr {$x - 0.3}] -10.25 [expr {$x + 0.3}] -7.05
    foreach x [list -$dummy_x $dummy_x] {
        rect m1 [expr {$x - 2.84}] -7.15 [expr {$x + 2.84}] -6.1
        rect m1 [expr {$x - 0.3}] -10.25 [expr {$x + 0.3}] -7.05
    }

    # ring, strips between the rows, stacks from the ring to the plate
    set inner_left [expr {$left + 0.8}]
    set inner_right [expr {$right - 0.8}]
    tie $left -10.85 $right -10.05
    tie $left [expr {$top - 0.8}] $right $top
    tie $left -10.05 $inner_left [expr {$top - 0.8}]
    tie $inner_right -10.05 $right [expr {$top - 0.8}]
    tie $inner_left 8.25 $inner_right 9.05
    tie $inner_left 30.55 $strip_end 31.35
    tie $inner_left [expr {$band_top + 1.2}] $strip_end [expr {$band_top + 2.0}]
    foreach x {-127.0 127.0} {
        vias [expr {$x - 0.15}] -10.6 [expr {$x + 0.15}] -10.3 1 5
        vias [expr {$x - 0.31}] -10.76 [expr {$x + 0.31}] -10.14 5 6
    }

    # vgn_raw tap to the gates of the four centre bottoms
    set tap_x [expr {([dict get $bottom_x ref] + [dict get $bottom_x feed]) / 2.0}]
    set track [dict get $track_y vgn_raw]
    vias [expr {$tap_x - 0.15}] -6.92 [expr {$tap_x + 0.15}] -6.62 1 4
    rect m4 [expr {$tap_x - 0.3}] -6.98 [expr {$tap_x + 0.3}] [expr {$track + 0.2}]
    vias [expr {$tap_x - 0.15}] [expr {$track - 0.15}] [expr {$tap_x + 0.15}] [expr {$track + 0.15}] 3 4
    dict set track_ends vgn_raw [list $tap_x]

    # cascode row, turned so that the drains face the output edge. the reference and the iop_ref
    # feed are four unit cascodes each, in parallel.
    set cascodes {}
    foreach sink {0 1 2 3 4 5 6 7} {
        foreach unit {a b} offset {0 1} {
            set x [expr {$first_slot + (2 * $sink + $offset) * $slot}]
            lappend cascodes [list cascode_$sink$unit $x isnk$sink mid_$sink$unit vbn]
        }
    }
    foreach part {0 1 2 3} {
        lappend cascodes [list cascode_feed$part [expr {$first_slot + (18 + $part) * $slot}] iop_ref mid_feed vbn_feed]
    }
    foreach part {0 1 2 3} {
        lappend cascodes [list cascode_ref$part [expr {$first_slot + (22 + $part) * $slot}] iref mid_ref vbn_feed]
    }

    set previous {}
    foreach cascode $cascodes {
        lassign $cascode name x drain source gate
        nmos $name $x $cascode_y 90 4 4 5

        # drains and sources strapped on metal3 over the device
        foreach offset [contacts 4 5] kind {d s d s d s} {
            set y [expr {$cascode_y - $offset}]
            if {$kind eq "d"} {
                rect via2 [expr {$x - 1.6}] [expr {$y - 0.1}] [expr {$x - 0.4}] [expr {$y + 0.1}]
            } else {
                rect via2 [expr {$x + 0.4}] [expr {$y - 0.1}] [expr {$x + 1.6}] [expr {$y + 0.1}]
            }
        }
        rect m3 [expr {$x - 1.7}] [expr {$cascode_y - 6.87}] [expr {$x - 0.3}] [expr {$cascode_y + 11.2}]
        rect m3 [expr {$x + 0.3}] [expr {$cascode_y - 11.9}] [expr {$x + 1.7}] [expr {$cascode_y + 6.87}]
        dict set drain_line $name [list [expr {$x - 1.7}] [expr {$x - 0.3}]]

        # source down to its track on metal4
        set track [dict get $track_y $source]
        vias [expr {$x + 0.8}] [expr {$cascode_y - 11.8}] [expr {$x + 1.4}] [expr {$cascode_y - 11.4}] 3 4
        rect m4 [expr {$x + 0.74}] [expr {$track - 0.2}] [expr {$x + 1.46}] [expr {$cascode_y - 11.34}]
        vias [expr {$x + 0.95}] [expr {$track - 0.15}] [expr {$x + 1.25}] [expr {$track + 0.15}] 3 4
        dict lappend track_ends $source [expr {$x + 1.1}]

        # gate bars up to the gate line, merged with a neighbour on the same line
        rect m1 [expr {$x - 2.30}] [expr {$cascode_y - 10.95}] [expr {$x - 2.14}] [expr {$band_top + 0.7}]
        rect m1 [expr {$x + 2.14}] [expr {$cascode_y - 10.95}] [expr {$x + 2.30}] [expr {$band_top + 0.7}]
        if {[llength $previous] && [lindex $previous 1] eq $gate && abs([lindex $previous 0] + $slot - $x) < 0.01} {
            rect m1 [expr {$x - $slot + 2.14}] [expr {$cascode_y - 10.95}] [expr {$x - 2.14}] [expr {$band_top + 0.7}]
        }
        set previous [list $x $gate]
        dict lappend gate_x $gate $x
    }

    # each parallel cascode's drains joined over its sources
    foreach group {feed ref} {
        set x1 [lindex [dict get $drain_line cascode_${group}0] 0]
        set x2 [lindex [dict get $drain_line cascode_${group}3] 1]
        rect m3 $x1 [expr {$cascode_y + 7.4}] $x2 [expr {$cascode_y + 8.4}]
    }

    # vb diode in the cascodes' orientation with rfeed beside it, vbn_feed at their upper ends. the
    # diode's first drain row lies on rfeed's upper head, and further fingers extend it downwards.
    set diode_w 2.5
    set diode_l 4
    set diode_nf 1
    set diode_x [expr {$first_slot + 16 * $slot}]
    set rfeed_x [expr {$first_slot + 17 * $slot}]
    set rfeed_y [expr {$band_top - 8.77}]
    set vbn_feed_y [expr {$rfeed_y + 7.74}]
    set ivb_y [expr {$rfeed_y - 7.74}]
    set diode_rows [contacts $diode_l $diode_nf]
    set diode_y [expr {$vbn_feed_y + [lindex $diode_rows 0]}]

    # gate lines above the row. vbn drops in the gap between bottoms 4a and 3a, well clear of isnk0.
    set vbn_x [expr {([dict get $bottom_x 4a] + [dict get $bottom_x 3a]) / 2.0}]
    foreach gate [dict keys $gate_x] {
        set xs [dict get $gate_x $gate]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 2.30}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 2.30}]
        if {$gate eq "vbn"} {set x1 [expr {$vbn_x - 0.3}]}
        if {$gate eq "vbn_feed"} {set x1 [expr {$rfeed_x - 0.3}]}
        rect m1 $x1 [expr {$band_top + 0.3}] $x2 [expr {$band_top + 0.7}]
    }
    set x $vbn_x
    set y [dict get $lane_y vbn]
    vias [expr {$x - 0.15}] [expr {$band_top + 0.35}] [expr {$x + 0.15}] [expr {$band_top + 0.65}] 1 4
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$band_top + 0.71}]
    east_pin vbn $x $y $edge
    set x [dict get $gate_x vbn_feed]
    name_net vbn_feed m1 [expr {[lindex $x 0] + 2.5}] [expr {$band_top + 0.3}] [expr {[lindex $x 0] + 3.0}] [expr {$band_top + 0.7}]

    # rfeed carries the vb current from ivb to vbn_feed. the diode's gate and the gate line are
    # taken straight from its two heads and carry no current, so only its own contacts add to it.
    nmos diode $diode_x $diode_y 90 $diode_w $diode_l $diode_nf
    device rfeed $rfeed_x $rfeed_y 0 rppd w 0.5 l 15 bar 0
    set half [expr {$diode_w / 2.0}]
    rect m2 [expr {$diode_x - $half + 0.03}] [expr {$vbn_feed_y - 0.15}] [expr {$rfeed_x + 0.18}] [expr {$vbn_feed_y + 0.15}]
    rect m2 [expr {$rfeed_x - 0.2}] [expr {$vbn_feed_y - 0.2}] [expr {$rfeed_x + 0.2}] [expr {$band_top + 0.7}]
    vias [expr {$rfeed_x - 0.15}] [expr {$band_top + 0.35}] [expr {$rfeed_x + 0.15}] [expr {$band_top + 0.65}] 1 2

    # diode drains strapped on metal3 over the left half, sources over the right half
    set drain_rows {}
    set source_rows {}
    for {set index 0} {$index <= $diode_nf} {incr index} {
        set y [expr {$diode_y - [lindex $diode_rows $index]}]
        if {$index % 2 == 0} {
            lappend drain_rows $y
            rect via2 [expr {$diode_x - $half + 0.4}] [expr {$y - 0.1}] [expr {$diode_x - 0.4}] [expr {$y + 0.1}]
        } else {
            lappend source_rows $y
            rect via2 [expr {$diode_x + 0.4}] [expr {$y - 0.1}] [expr {$diode_x + $half - 0.4}] [expr {$y + 0.1}]
        }
    }
    rect m3 [expr {$diode_x - $half + 0.3}] [expr {[tcl::mathfunc::min {*}$drain_rows] - 0.3}] [expr {$diode_x - 0.3}] [expr {$vbn_feed_y + 0.3}]

    # diode sources down to the mid strip
    rect m3 [expr {$diode_x + 0.3}] 30.74 [expr {$diode_x + $half - 0.3}] [expr {[tcl::mathfunc::max {*}$source_rows] + 0.3}]
    vias [expr {$diode_x + 0.4}] 30.8 [expr {$diode_x + $half - 0.4}] 31.1 1 3

    # diode gate from its right-hand poly contacts down to ivb. the top finger's contact ends
    # 0.21 um below vbn_feed whatever the length.
    set diode_gate_x [expr {$diode_x + $half + 0.14}]
    rect m1 $diode_gate_x [expr {$ivb_y - 0.21}] [expr {$diode_gate_x + 0.3}] [expr {$vbn_feed_y - 0.21}]
    vias $diode_gate_x [expr {$ivb_y - 0.15}] [expr {$diode_gate_x + 0.3}] [expr {$ivb_y + 0.15}] 1 2
    rect m2 [expr {$diode_gate_x - 0.06}] [expr {$ivb_y - 0.15}] [expr {$rfeed_x + 1.56}] [expr {$ivb_y + 0.15}]
    set ivb_x [expr {$rfeed_x + 1.3}]
    vias [expr {$ivb_x - 0.2}] [expr {$ivb_y - 0.15}] [expr {$ivb_x + 0.2}] [expr {$ivb_y + 0.15}] 2 4

    # ion_vb down to its lane, west to the gap between bottoms 3a and 2a and down to the core's pin.
    # the core's x would put the wire over a gate of 3a alone.
    set y [dict get $lane_y ion_vb]
    rect m4 [expr {$ivb_x - 0.3}] [expr {$y - 0.3}] [expr {$ivb_x + 0.3}] [expr {$rlink_y - 0.32}]
    set x [expr {([dict get $bottom_x 3a] + [dict get $bottom_x 2a]) / 2.0}]
    lane $x $ivb_x $y
    south_pin ion_vb $x $y [dict get $core_pin ion_vb] $bottom

    # rfeed guard ring down to the mid strip
    rect m1 [expr {$rfeed_x - 0.2}] 31.0 [expr {$rfeed_x + 0.2}] [expr {$rfeed_y - 8.41}]

    # follower beside the reference cascodes, turned like them. its drain rows are on the left
    # half, its source rows (the point p of vgn_raw) on the right.
    set follower_x [expr {$first_slot + 25 * $slot + 9.34}]
    set follower_y $cascode_y
    nmos follower $follower_x $follower_y 90 10 5 3
    foreach offset [contacts 5 3] kind {d s d s} {
        set y [expr {$follower_y - $offset}]
        if {$kind eq "d"} {
            rect via2 [expr {$follower_x - 4.5}] [expr {$y - 0.1}] [expr {$follower_x - 0.5}] [expr {$y + 0.1}]
        } else {
            rect via2 [expr {$follower_x + 0.5}] [expr {$y - 0.1}] [expr {$follower_x + 4.5}] [expr {$y + 0.1}]
        }
    }
    set vdd_y [expr {$pull_y + 1.2}]
    rect m3 [expr {$follower_x - 4.7}] [expr {$follower_y - 2.89}] [expr {$follower_x - 0.3}] [expr {$vdd_y + 0.3}]
    rect m3 [expr {$follower_x + 0.3}] [expr {$follower_y - 9.9}] [expr {$follower_x + 4.7}] [expr {$follower_y + 2.89}]

    # vdd over the pull switch and down between the follower and ccomp
    set x [expr {$follower_x - 2.5}]
    vias [expr {$x - 0.15}] [expr {$vdd_y - 0.15}] [expr {$x + 0.15}] [expr {$vdd_y + 0.15}] 3 4
    set vdd_x [expr {$follower_x + 5.56}]
    set y [dict get $lane_y vdd]
    rect m4 [expr {$x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]
    rect m4 [expr {$vdd_x - 0.3}] [expr {$y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]
    east_pin vdd $vdd_x $y $edge

    # iref to the follower gate and to the ccomp top plate
    lassign [dict get $drain_line cascode_ref3] - x
    rect m3 $x [expr {$cascode_y + 7.4}] [expr {$follower_x - 5.79}] [expr {$cascode_y + 8.4}]
    rect m1 [expr {$follower_x - 6.3}] [expr {$cascode_y + 7.5}] [expr {$follower_x - 5.14}] [expr {$cascode_y + 8.3}]
    vias [expr {$follower_x - 6.15}] [expr {$cascode_y + 7.75}] [expr {$follower_x - 5.85}] [expr {$cascode_y + 8.05}] 1 3
    set ccomp_x [expr {$follower_x + 5.37 + 3.0 + 18.6}]
    set ccomp_y [expr {$top - 1.8 - 18.6}]
    vias [expr {$follower_x - 7.6}] [expr {$cascode_y + 7.59}] [expr {$follower_x - 6.98}] [expr {$cascode_y + 8.21}] 3 6
    rect m6 [expr {$follower_x - 8.1}] [expr {$cascode_y + 6.9}] [expr {$ccomp_x - 16.8}] [expr {$cascode_y + 8.9}]

    # the follower's current (15 uA at slow_hot and fast_hot) leaves p on the wide shift wire alone.
    # every vgn_raw tap (the four centre gates, the port to the filter, ccomp and the pull switch)
    # leaves one stub off p, so those branches carry leakage only. the centre gates' 4 * 150 pA
    # (86 pA per 72 um2 at fast_hot, 125 um2 each) through 5 cuts and 260 squares of metal3 and
    # metal4, about 130 ohm, is 80 nV, and the sixteen sink gates' 2.4 nA reach the port through
    # about 14 ohm, so the reference gate and the filter input differ by under 0.1 uV.
    set p_x [expr {$follower_x + 1.1}]
    set p_y [expr {$follower_y - 9.4}]
    vias [expr {$p_x - 0.6}] [expr {$p_y - 0.4}] [expr {$p_x + 0.6}] [expr {$p_y + 0.4}] 3 4
    set track [dict get $track_y shift]
    rect m4 [expr {$p_x - 0.66}] [expr {$track - 0.5}] [expr {$p_x + 0.66}] [expr {$p_y + 0.46}]
    vias [expr {$p_x - 0.5}] [expr {$track - 0.4}] [expr {$p_x + 0.5}] [expr {$track + 0.4}] 3 4
    dict lappend track_ends shift [expr {$p_x + 0.36}]
    set riser_x [expr {$follower_x + 2.9}]
    rect m4 [expr {$p_x + 0.66}] [expr {$p_y - 0.46}] [expr {$riser_x + 0.3}] [expr {$p_y + 0.14}]
    set track [dict get $track_y vgn_raw]
    set y [dict get $lane_y vgn_raw]
    rect m4 [expr {$riser_x - 0.3}] [expr {$y - 0.3}] [expr {$riser_x + 0.3}] [expr {$pull_y + 0.21}]
    vias [expr {$riser_x - 0.15}] [expr {$track - 0.15}] [expr {$riser_x + 0.15}] [expr {$track + 0.15}] 3 4
    dict lappend track_ends vgn_raw $riser_x
    rect m4 [expr {$riser_x - 0.3}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    pin vgn_raw m4 [expr {$edge - 1.0}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    vias [expr {$riser_x - 0.15}] [expr {$p_y - 0.31}] [expr {$riser_x + 0.15}] [expr {$p_y - 0.01}] 4 5
    rect m5 [expr {$riser_x - 0.21}] [expr {$p_y - 0.4}] [expr {$ccomp_x - 17.6}] [expr {$p_y + 0.1}]

    # ccomp beside the follower, top plate on iref
    device ccomp $ccomp_x $ccomp_y 0 cap_cmim w 36 l 36 wmax 75 lmax 75

    # each sink's two drains joined at its pin
    foreach sink {0 1 2 3 4 5 6 7} {
        set x1 [lindex [dict get $drain_line cascode_${sink}a] 0]
        set x2 [lindex [dict get $drain_line cascode_${sink}b] 1]
        rect m3 $x1 [expr {$cascode_y + 11.0}] [expr {$x1 + 1.4}] $top
        rect m3 [expr {$x2 - 1.4}] [expr {$cascode_y + 11.0}] $x2 $top
        pin isnk$sink m3 $x1 [expr {$top - 1.0}] $x2 $top
    }

    # iop_ref from the last feed drain out to the east edge. ion_ref from the first reference drain west
    # to the gap between bottoms 1a and 0a and down to the core's pin. the drops miss the source risers.
    set y [expr {$cascode_y - 6.57}]
    foreach {name port} {cascode_feed3 iop_ref cascode_ref0 ion_ref} {
        set x [expr {[lindex [dict get $drain_line $name] 0] + 0.7}]
        vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 3 4
        rect m4 [expr {$x - 0.3}] [expr {[dict get $lane_y $port] - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.21}]
        dict set drop_x $port $x
    }
    east_pin iop_ref [dict get $drop_x iop_ref] [dict get $lane_y iop_ref] $edge
    set iref_x [dict get $drop_x ion_ref]
    set x [expr {([dict get $bottom_x 1a] + [dict get $bottom_x 0a]) / 2.0}]
    set y [dict get $lane_y ion_ref]
    lane $x $iref_x $y
    south_pin ion_ref $x $y [dict get $core_pin ion_ref] $bottom

    # link resistor, its guard ring to the strip below
    set rlink_x [expr {$ivb_x - 4.3}]
    device rlink $rlink_x $rlink_y 0 rppd w 0.5 l 0.5 bar 0
    rect m1 [expr {$rlink_x - 0.2}] [expr {$band_top + 1.8}] [expr {$rlink_x + 0.2}] [expr {$rlink_y - 1.2}]
    rect m2 [expr {$rlink_x - 0.18}] [expr {$rlink_y - 0.68}] [expr {$ivb_x + 0.26}] [expr {$rlink_y - 0.38}]
    vias [expr {$ivb_x - 0.2}] [expr {$rlink_y - 0.68}] [expr {$ivb_x + 0.2}] [expr {$rlink_y - 0.38}] 2 4

    # pull switches on vbn_raw, iref and vgn_raw, sources up to the ring, gates on the pd line
    set pulls [list pull_vb [expr {$rlink_x - 4.0}] pull_ref [expr {$iref_x + 3.3}] pull_gate [expr {$riser_x + 2.1}]]
    foreach {name x} $pulls {
        nmos $name $x $pull_y 0 0.5 2 1
        strip_pads $x $pull_y
        rect m1 [expr {$x + 1.19}] [expr {$pull_y - 0.18}] [expr {$x + 1.51}] [expr {$top - 0.6}]
        rect m1 [expr {$x - 0.21}] [expr {$pull_y + 0.39}] [expr {$x + 0.21}] [expr {$pd_y + 0.2}]
        vias [expr {$x - 0.15}] [expr {$pd_y - 0.15}] [expr {$x + 0.15}] [expr {$pd_y + 0.15}] 1 2
        dict set pull_x $name $x
    }

    # pd on past the pull switches and down beside vdd
    set pd_x [expr {$follower_x + 7.06}]
    set y [dict get $lane_y pd]
    rect m2 [expr {[dict get $pull_x pull_vb] - 0.21}] [expr {$pd_y - 0.2}] [expr {$pd_x + 0.21}] [expr {$pd_y + 0.2}]
    vias [expr {$pd_x - 0.15}] [expr {$pd_y - 0.15}] [expr {$pd_x + 0.15}] [expr {$pd_y + 0.15}] 2 4
    rect m4 [expr {$pd_x - 0.3}] [expr {$y - 0.3}] [expr {$pd_x + 0.3}] [expr {$pd_y + 0.21}]
    east_pin pd $pd_x $y $edge

    # pull drains: vbn_raw from the link resistor's upper head, iref and vgn_raw from their risers
    set x [expr {[dict get $pull_x pull_vb] - 1.19}]
    rect m2 [expr {$x - 0.2}] 61.5 [expr {$x + 0.2}] $pull_y
    rect m2 [expr {$x - 0.2}] 61.5 [expr {$rlink_x + 0.2}] 61.9
    rect m2 [expr {$rlink_x - 0.2}] [expr {$rlink_y + 0.3}] [expr {$rlink_x + 0.2}] 61.9
    vias [expr {$rlink_x - 0.15}] 61.55 [expr {$rlink_x + 0.15}] 61.85 2 4
    set y [dict get $lane_y vbn_raw]
    rect m4 [expr {$rlink_x - 0.3}] [expr {$y - 0.3}] [expr {$rlink_x + 0.3}] 61.91
    east_pin vbn_raw $rlink_x $y $edge
    lassign [dict get $drain_line cascode_ref0] x1 x2
    rect m3 $x1 [expr {$cascode_y + 11.0}] $x2 [expr {$pull_y + 0.21}]
    set x [expr {[dict get $pull_x pull_ref] - 1.19}]
    rect m2 $iref_x [expr {$pull_y - 0.24}] [expr {$x + 0.2}] [expr {$pull_y + 0.24}]
    vias [expr {$iref_x - 0.15}] [expr {$pull_y - 0.15}] [expr {$iref_x + 0.15}] [expr {$pull_y + 0.15}] 2 3
    set x [expr {[dict get $pull_x pull_gate] - 1.19}]
    rect m2 [expr {$riser_x - 0.21}] [expr {$pull_y - 0.24}] [expr {$x + 0.2}] [expr {$pull_y + 0.24}]
    vias [expr {$riser_x - 0.15}] [expr {$pull_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$pull_y + 0.15}] 2 4

    # channel tracks, each from its leftmost to its rightmost connection
    foreach net [dict keys $track_ends] {
        set xs [dict get $track_ends $net]
        set y [dict get $track_y $net]
        set half [expr {[dict get $track_w $net] / 2.0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {$net eq "iop_vb" ? $right : [tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    set y [dict get $track_y iop_vb]
    pin iop_vb m3 [expr {$edge - 1.0}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    foreach net {mid_ref mid_feed} {
        set x [lindex [dict get $track_ends $net] 0]
        set y [dict get $track_y $net]
        name_net xsinks_$net m3 [expr {$x + 2.0}] [expr {$y - 0.2}] [expr {$x + 2.5}] [expr {$y + 0.2}]
    }

    write_cell wavmir_nbank
}

draw wavmir_nbank
