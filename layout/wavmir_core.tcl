# make layout runs this in build/layout/wavmir_core, where it writes the .mag files and wavmir_core.gds

source [file join [file dirname [info script]] draw.tcl]

# column x of a device's finger contacts, first column 0
proc column {x l nf index} {
    expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}
}

# every second column from first, as the generator numbers them
proc columns {x l nf first} {
    set xs {}
    for {set index $first} {$index <= $nf} {incr index 2} {
        lappend xs [column $x $l $nf $index]
    }
    return $xs
}

# a metal2 run from y_from to a metal3 track, with the cut on the track. the tracks are the channel's
# unless the names of another pair of global dicts are given
proc tap {net x y_from {tracks track_y} {ends track_ends}} {
    upvar #0 $tracks track $ends end_list
    set y [dict get $track $net]
    set end [expr {$y > $y_from ? $y + 0.21 : $y - 0.21}]
    rect m2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $end
    vias [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] 2 3
    dict lappend end_list $net $x
}

# the same onto a metal3 bus of the start-up strip
proc bus_tap {net x y_from} {
    tap $net $x $y_from bus bus_ends
}

# a metal1 pad and cut onto metal2 at x y
proc up {x y} {
    vias [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] 1 2
}

# a pad on the upper gate bar of a 12 um nmos on y = 0, tapped to a track
proc gate_tap {net x} {
    rect m1 [expr {$x - 0.3}] 6.14 [expr {$x + 0.3}] 6.6
    up $x 6.37
    tap $net $x 6.37
}

# a source column from metal2 to the topmetal1 plate
proc vdd_stack {x y half} {
    vias [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}] 2 5
    vias [expr {$x - 0.31}] [expr {$y - $half}] [expr {$x + 0.31}] [expr {$y + $half}] 5 6
}

# a well or substrate tie from metal1 to the topmetal1 plate
proc tie_stack {x y} {
    vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 1 5
    vias [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 5 6
}

proc build {} {
    global track_y track_ends bus bus_ends
    drc off
    load wavmir_core
    box 0 0 0 0

    # floor plan in um, the nmos pair on y = 0 and the 1x device at x = 0
    set left -168.6
    set right 73.2
    set bottom -13.4
    set top 34.8
    set pmos_y 25.0

    # channel between the nmos pair and the pmos row, bottom up
    set track_y {}
    set track_ends {}
    set channel [channel {pd_b 0.4 nk 0.4 ngate 0.4 pgate 0.4 vbn 0.4 vbp 0.4 pnb 0.4 pvb 0.4 pref 0.4 p1 0.4 pk 0.4} 7.2]
    dict for {net track} $channel {
        dict set track_y $net [lindex $track 0]
    }

    # nmos pair, K K 1 K K, single-finger dummies at both ends
    set pitch 10.0
    set pair {mnk1 mnk2 mn1 mnk3 mnk4}
    set pair_x [row_x $pair $pitch]
    dict for {name x} $pair_x {
        nmos $name $x 0 0 12 4 2
    }
    set dummy_x [expr {2 * $pitch + 4.53 + 0.94 + 2.34}]
    nmos dummy_nl -$dummy_x 0 0 12 4 1
    nmos dummy_nr $dummy_x 0 0 12 4 1

    puts "nmos pair, centroid offset from the 1x device (um)"
    set k_sum 0.0
    foreach name {mnk1 mnk2 mnk3 mnk4} {
        set k_sum [expr {$k_sum + [dict get $pair_x $name]}]
        puts [format "  %s: %+.3f" $name [dict get $pair_x $name]]
    }
    puts [format "  mn1: %+.3f" [dict get $pair_x mn1]]
    puts [format "  k side together: %+.3f" [expr {$k_sum / 4.0}]]

    # gate bar over the pair, the 1x drains tied to it at both outer columns
    rect m1 -24.38 6.14 24.38 6.6
    foreach x {-4.38 4.38} {
        rect m1 [expr {$x - 0.15}] 5.9 [expr {$x + 0.15}] 6.3
    }
    gate_tap ngate 5.0

    # k side drains up to nk, sources down to nres
    set nres_y -7.0
    foreach name {mnk1 mnk2 mnk3 mnk4} {
        set x [dict get $pair_x $name]
        foreach x_drain [list [expr {$x - 4.38}] [expr {$x + 4.38}]] {
            tap nk $x_drain 5.97
        }
        vias [expr {$x - 0.1}] -5.8 [expr {$x + 0.1}] 5.8 2 3
        rect m3 [expr {$x - 1.0}] [expr {$nres_y + 0.4}] [expr {$x + 1.0}] 5.9
    }

    # r1 and the sense point
    # the 1x source and r1's low end meet at the resistor's low head, and one metal2 run from there to
    # the ring carries their current and no other, so whatever it drops is common to both sides. what
    # lies between the 1x source and the head is the 1x device's own source path: 35 contacts on its
    # middle column (22 ohm each at most, 0.63 ohm), the column's metal1 and metal2 with a 2 um metal3
    # strap over it (about 0.2 ohm, current fed in along its length), 29 via1 cuts (0.69 ohm) and 4 um
    # of metal2 1.6 um wide (0.26 ohm), 1.8 ohm in all. a source offset on the 1x device moves the core
    # current 1.7 to 3.3% per mV.
    #   corner      core current   1x source offset   core current moved
    #   tt          10.0 uA        18.0 uV            0.04% at 2.3 %/mV
    #   slow_cold    6.2 uA        11.2 uV            0.04% at 3.3 %/mV
    #   slow_hot    15.1 uA        27.2 uV            0.05% at 1.7 %/mV
    #   fast_hot    15.2 uA        27.4 uV            0.05% at 1.7 %/mV
    # under the 0.05 mV budget at every corner.
    # the k side's wiring sits in series with r1 and offsets nothing, but it lowers the core current.
    # each k unit's middle column carries a metal3 strap with a via2 on every site, nres runs on metal3
    # and metal4 in parallel, and six via2 land it on r1's high head. the budget for the sense offset and
    # this wiring together is 0.1% of the core current, which make rcx checks; a first route with one
    # via2 a unit and a two-cut landing took 0.21 to 0.30%.
    set r1_x 24.1
    set r1_y -9.0
    device r1 $r1_x $r1_y 90 rppd w 2 l 47.65 bar 0
    set r1_low [expr {$r1_x - 24.105}]
    set r1_high [expr {$r1_x + 24.105}]
    vias -0.1 -5.8 0.1 5.8 2 3
    rect m3 -1.0 -5.9 1.0 5.9
    rect m2 -0.8 [expr {$r1_y - 0.9}] 0.8 -5.85
    rect m2 [expr {$r1_low - 0.3}] [expr {$bottom + 0.3}] [expr {$r1_low + 0.3}] [expr {$r1_y - 0.9}]
    vias [expr {$r1_low - 0.2}] [expr {$bottom + 0.25}] [expr {$r1_low + 0.2}] [expr {$bottom + 0.55}] 1 2

    # nres from the k sources to r1's high end, metal3 and metal4 in parallel
    set nres_x1 -21.0
    set nres_x2 [expr {$r1_high + 0.7}]
    rect m3 $nres_x1 [expr {$nres_y - 1.2}] $nres_x2 [expr {$nres_y + 0.5}]
    rect m4 $nres_x1 [expr {$nres_y - 1.2}] $nres_x2 [expr {$nres_y + 0.5}]
    vias [expr {$nres_x1 + 0.2}] [expr {$nres_y - 1.0}] [expr {$nres_x2 - 0.2}] [expr {$nres_y + 0.3}] 3 4
    rect m2 [expr {$r1_high - 0.6}] [expr {$r1_y - 0.93}] [expr {$r1_high + 0.6}] [expr {$nres_y + 0.45}]
    vias [expr {$r1_high - 0.5}] [expr {$nres_y - 1.0}] [expr {$r1_high + 0.5}] [expr {$nres_y + 0.3}] 2 3
    name_net nres m3 $nres_x1 [expr {$nres_y - 1.2}] [expr {$nres_x1 + 0.8}] [expr {$nres_y + 0.5}]

    # r1's guard ring to the ring below
    rect m1 9.7 $bottom 10.3 [expr {$r1_y - 1.5}]

    # dummies of the pair to vss
    foreach x [list -$dummy_x $dummy_x] {
        rect m1 [expr {$x - 2.34}] -6.3 [expr {$x + 2.34}] -5.6
    }
    rect m1 [expr {$dummy_x - 0.3}] -7.5 [expr {$dummy_x + 0.3}] -6.0
    rect m1 [expr {-$dummy_x - 0.3}] -7.3 [expr {-$dummy_x + 0.3}] -6.0

    # tie below the pair's left half and the devices beside it
    tie -60.0 -7.9 -1.8 -7.1
    rect m1 -60.0 $bottom -59.4 -7.1

    # k-side cascode: outer columns on nk, middle on pgate, gate on vbn
    set mnkc_x -35.7
    nmos mnkc $mnkc_x 0 0 12 4 2
    foreach x [columns $mnkc_x 4 2 0] {
        tap nk $x 5.97
    }
    tap pgate $mnkc_x 5.97
    gate_tap vbn [expr {$mnkc_x + 2.19}]

    # vb diode for mnkc
    set mnnb_x -43.6
    nmos mnnb $mnnb_x 0 0 2.5 4 1
    set x [expr {$mnnb_x - 2.19}]
    rect m1 [expr {$x - 0.15}] 1.0 [expr {$mnnb_x - 1.0}] 1.55
    tap vbn $x 1.22
    set x [expr {$mnnb_x + 2.19}]
    rect m2 [expr {$x - 0.1}] -7.5 [expr {$x + 0.1}] -1.22
    up $x -7.5

    # vbp sink and its switch
    set mnpb_x -51.5
    nmos mnpb $mnpb_x 0 0 12 4 2
    tap vbp $mnpb_x 5.97
    gate_tap ngate [expr {$mnpb_x + 2.19}]
    set mnpboff_x -57.45
    nmos mnpboff $mnpboff_x 0 0 10 0.13 1
    set off_drain [expr {$mnpboff_x + 0.255}]
    set off_source [expr {$mnpboff_x - 0.255}]
    foreach x [columns $mnpb_x 4 2 0] {
        rect m2 [expr {$x - 0.1}] -7.0 [expr {$x + 0.1}] -5.9
    }
    rect m2 [expr {$off_drain - 0.1}] -7.0 [expr {$mnpb_x + 4.48}] -6.6
    rect m2 [expr {$off_drain - 0.1}] -7.0 [expr {$off_drain + 0.1}] -4.9
    rect m2 [expr {$off_source - 0.1}] -7.5 [expr {$off_source + 0.1}] -4.9
    up $off_source -7.5
    name_net npb_off m2 [expr {$mnpb_x - 1.0}] -7.0 [expr {$mnpb_x + 1.0}] -6.6
    rect m1 [expr {$mnpboff_x - 0.18}] 5.14 [expr {$mnpboff_x + 0.18}] 5.75
    up $mnpboff_x 5.5
    tap pd_b $mnpboff_x 5.5

    # pmos mirror
    # ten units of four fingers, each device two of them at equal distances either side of x = 0, so all
    # five share one centroid. the outer and middle columns are sources, the other two drains.
    set mirror_pitch 11.0
    set units {pnb pvb pk pref p1 p1 pref pk pvb pnb}
    set mirror_dummy_x [expr {4.5 * $mirror_pitch + 4.91 + 1.18 + 1.34}]
    puts "pmos mirror units, x offset from the centre (um)"
    set index 0
    foreach net $units {
        set x [expr {($index - 4.5) * $mirror_pitch}]
        pmos mirror_$index $x $pmos_y 0 8 2 4
        dict lappend unit_x $net $x
        incr index
    }
    foreach net {pk p1 pref pvb pnb} {
        lassign [dict get $unit_x $net] xa xb
        puts [format "  %-4s %+7.2f and %+7.2f, centroid %+.3f" $net $xa $xb [expr {($xa + $xb) / 2.0}]]
    }
    pmos mirror_dummy_left -$mirror_dummy_x $pmos_y 0 8 2 1
    pmos mirror_dummy_right $mirror_dummy_x $pmos_y 0 8 2 1

    # every unit's three source columns climb to the vdd plate through identical stacks of 23 contacts,
    # 19 via1, 18 cuts of each via2 to via4 and 9 topvia1:
    #   22/23 + 20/19 + 3 * 20/18 + 4/9 = 5.8 ohm a column, 1.9 ohm a unit
    # at 5 uA a unit the stacks drop 9.7 uV alike. the plate (topmetal1, 16 um wide) is fed at its right
    # end; with the five devices' 50 uA spread along it each pair of units sits at equal distances from
    # the centre, so its linear drop cancels and the rest is under 2 uV, 0.004% at gm/id 17.
    set stack_columns {}
    dict for {net xs} $unit_x {
        foreach x $xs {
            foreach offset {-4.76 0 4.76} {
                lappend stack_columns [expr {$x + $offset}]
            }
        }
    }
    foreach x [list -$mirror_dummy_x $mirror_dummy_x] {
        lappend stack_columns [expr {$x - 1.19}] [expr {$x + 1.19}]
        rect m1 [expr {$x - 1.34}] [expr {$pmos_y - 4.3}] [expr {$x + 1.34}] [expr {$pmos_y - 3.7}]
    }
    foreach x $stack_columns {
        vdd_stack $x $pmos_y 3.7
    }

    # mirror gate bar, pgate, tapped between the p1 units
    rect m1 -54.26 [expr {$pmos_y - 4.6}] 54.26 [expr {$pmos_y - 4.14}]
    up 0.0 [expr {$pmos_y - 4.37}]
    tap pgate 0.0 [expr {$pmos_y - 4.37}]

    # mirror drains, strapped under each unit and dropped to their tracks
    set strap_y [expr {$pmos_y - 5.2}]
    dict for {net xs} $unit_x {
        foreach x $xs {
            foreach offset {-2.38 2.38} {
                rect m2 [expr {$x + $offset - 0.1}] [expr {$strap_y - 0.2}] [expr {$x + $offset + 0.1}] [expr {$pmos_y - 3.9}]
            }
            rect m2 [expr {$x - 2.48}] [expr {$strap_y - 0.2}] [expr {$x + 2.48}] [expr {$strap_y + 0.2}]
            tap $net $x [expr {$strap_y - 0.2}]
        }
    }

    # cascodes and the vb diode, left of the mirror
    # sources on the even columns down to the mirror's tracks, drains on the odd ones
    set cascodes {
        mpnbc -153.6 16 pnb vbn down
        mpvbc -129.6 16 pvb ion_vb up
        mprefc -105.6 16 pref ion_ref up
        mpkc -78.2 16 pk pgate down
        mp1c -62.5 4 p1 ngate down
    }
    set drain_bar_y 33.4
    foreach {name x nf source drain way} $cascodes {
        pmos $name $x $pmos_y 0 12 1 $nf
        foreach x_source [columns $x 1 $nf 0] {
            tap $source $x_source [expr {$pmos_y - 5.97}]
        }
        foreach x_drain [columns $x 1 $nf 1] {
            if {$way eq "down"} {
                tap $drain $x_drain [expr {$pmos_y - 5.97}]
            } else {
                rect m2 [expr {$x_drain - 0.1}] [expr {$pmos_y + 5.97}] [expr {$x_drain + 0.1}] [expr {$drain_bar_y + 0.21}]
                vias [expr {$x_drain - 0.1}] [expr {$drain_bar_y - 0.15}] [expr {$x_drain + 0.1}] [expr {$drain_bar_y + 0.15}] 2 3
            }
        }
        if {$way eq "up"} {
            set x1 [column $x 1 $nf 1]
            set x2 [column $x 1 $nf [expr {$nf - 1}]]
            rect m3 [expr {$x1 - 0.3}] [expr {$drain_bar_y - 0.21}] [expr {$x2 + 0.3}] [expr {$drain_bar_y + 0.21}]
            pin $drain m3 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
            rect m3 [expr {$x - 0.3}] $drain_bar_y [expr {$x + 0.3}] $top
        }
    }

    # cascode gate bars: vbp_high on the three feeds, vbp_k on mpkc, vbp on mp1c
    set bar_y1 [expr {$pmos_y - 6.5}]
    set bar_y2 [expr {$pmos_y - 6.14}]
    rect m1 -164.64 $bar_y1 -93.3 $bar_y2
    rect m1 -92.8 $bar_y1 -67.16 $bar_y2
    rect m1 -65.26 $bar_y1 -59.74 $bar_y2
    set x -61.81
    up $x [expr {$bar_y1 + 0.2}]
    tap vbp $x [expr {$bar_y1 + 0.2}]
    name_net vbp_high m1 -164.64 $bar_y1 -163.64 $bar_y2
    name_net vbp_k m1 -92.8 $bar_y1 -91.8 $bar_y2

    # vb diode mppb: drain to mpkc's gate bar, gate to vbp, source to the well tie
    set mppb_x -91.9
    pmos mppb $mppb_x $pmos_y 0 4.5 1 1
    set x [expr {$mppb_x - 0.69}]
    rect m2 [expr {$x - 0.1}] [expr {$bar_y1 + 0.05}] [expr {$x + 0.1}] [expr {$pmos_y - 2.1}]
    up $x [expr {$bar_y1 + 0.2}]
    rect m1 [expr {$mppb_x - 0.2}] [expr {$pmos_y - 3.0}] [expr {$mppb_x + 0.2}] [expr {$pmos_y - 2.39}]
    up $mppb_x [expr {$pmos_y - 2.75}]
    tap vbp $mppb_x [expr {$pmos_y - 2.75}]
    set x [expr {$mppb_x + 0.69}]
    rect m2 [expr {$x - 0.1}] [expr {$pmos_y + 2.1}] [expr {$x + 0.1}] 32.45
    up $x 32.3

    # r2 and r3 below the cascodes
    set r2_x -98.0
    set r3_x -92.2
    device r2 $r2_x 0 90 rppd w 0.5 l 8 bar 0
    device r3 $r3_x 3.0 90 rppd w 0.5 l 2 bar 0
    set x -93.6
    up $x [expr {$bar_y1 + 0.2}]
    rect m1 -93.76 $bar_y1 -93.3 $bar_y2
    rect m2 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] [expr {$bar_y1 + 0.2}]
    set x -90.92
    up $x [expr {$bar_y1 + 0.2}]
    rect m2 [expr {$x - 0.1}] 2.9 [expr {$x + 0.1}] [expr {$bar_y1 + 0.2}]
    tap vbp [expr {$r2_x - 4.24}] 0.0
    rect m1 -94.2 0.8 -93.0 2.2
    rect m1 [expr {$r2_x - 0.3}] $bottom [expr {$r2_x + 0.3}] -0.8

    # main n-well, ties at its top and bottom edges
    set well_left -166.3
    set well_right 59.6
    rect nwell $well_left 16.7 $well_right 33.2
    ntie [expr {$well_left + 0.5}] 17.2 [expr {$well_right - 0.5}] 18.0
    ntie [expr {$well_left + 0.5}] 31.9 [expr {$well_right - 0.5}] 32.7
    foreach x {-55.0 -33.0 -11.0 11.0 33.0 55.0} {
        foreach y {17.6 32.3} {
            tie_stack $x $y
        }
    }
    rect m6 -59.0 16.7 59.0 33.2
    rect m6 59.0 5.4 $right 33.2
    pin vdd m6 [expr {$right - 4.0}] 29.0 $right 33.0

    # start-up, enable buffer and pull switches, in a strip of their own right of the pair
    # nmos on y = -2, pmos on y = 4 in a well of their own. local nets on metal3 buses between them.
    set bus_y {start 1.8 pd 0.9 pd_b 0.0 en -4.4}
    set strip_tie_y -6.0

    nmos mnss 36.0 -2.0 0 6 4 1
    nmos mnsh 40.5 -2.0 0 0.3 1 1
    nmos mnsw 44.5 -2.0 0 0.3 2 1
    nmos mndng 48.5 -2.0 0 0.3 1 1
    nmos mndnb 51.5 -2.0 0 0.3 1 1
    nmos mninv1 54.5 -2.0 90 1 0.13 1
    nmos mninv2 57.0 -2.0 90 1 0.13 1
    pmos mpsu 46.0 4.0 0 0.15 20 1 polycov 80
    pmos mpinv1 60.5 4.0 90 2 0.13 1
    pmos mpinv2 64.0 4.0 90 2 0.13 1
    pmos mpupg 67.0 4.0 0 1 0.5 1
    pmos mpupb 68.8 4.0 0 1 0.5 1

    # metal1 of the narrow devices' contacts, padded outwards to the minimum area
    foreach {x half} {36.0 2.19 40.5 0.69 44.5 1.19 48.5 0.69 51.5 0.69} {
        rect m1 [expr {$x - $half - 0.3}] -2.105 [expr {$x - $half + 0.15}] -1.895
        rect m1 [expr {$x + $half - 0.15}] -2.105 [expr {$x + $half + 0.3}] -1.895
    }
    rect m1 35.48 3.895 35.93 4.105
    rect m1 56.07 3.895 56.52 4.105
    foreach {x y offset} {54.5 -2.0 0.72 57.0 -2.0 0.72 60.5 4.0 1.22 64.0 4.0 1.22} {
        rect m1 [expr {$x - $offset - 0.28}] [expr {$y - 0.13}] [expr {$x - $offset + 0.08}] [expr {$y + 0.13}]
    }
    foreach x {67.0 68.8} {
        rect m1 [expr {$x - 0.23}] 4.64 [expr {$x + 0.23}] 4.95
    }
    rect m1 -57.58 -5.6 -57.32 -5.14

    # strip buses
    foreach {net y} $bus_y {
        dict set bus $net $y
    }
    set bus_ends {}

    # start: mpsu drain, mnss drain, mnsh drain, mnsw gate
    bus_tap start 35.78 3.86
    bus_tap start 33.81 0.97
    bus_tap start 39.81 -2.145
    rect m1 44.2 -1.71 44.8 -1.2
    up 44.5 -1.4
    bus_tap start 44.5 -1.4

    # ngate: mnss gate, mnsw source, mndng drain
    rect m1 37.2 1.14 37.8 1.7
    up 37.5 1.45
    tap ngate 37.5 1.45
    tap ngate 45.69 -2.145
    tap ngate 47.81 -2.145

    # pgate and the other lines the strip pulls
    tap pgate 43.31 -2.145
    tap vbn 50.81 -2.145

    # pd: mnsh, mndng and mndnb gates, mpsu gate, inverter outputs, mpinv2 and mninv2 gates
    foreach x {40.5 48.5 51.5} {
        rect m1 [expr {$x - 0.3}] -1.71 [expr {$x + 0.3}] -1.2
        up $x -1.4
        bus_tap pd $x -1.4
    }
    rect m1 49.7 3.2 50.3 3.78
    up 50.0 3.45
    bus_tap pd 50.0 3.45

    # vss of the strip's nmos
    tie 33.3 [expr {$strip_tie_y - 0.4}] 58.3 [expr {$strip_tie_y + 0.4}]
    rect m1 57.7 $bottom 58.3 $strip_tie_y
    foreach x {38.19 41.19 49.19 52.19} {
        rect m2 [expr {$x - 0.1}] $strip_tie_y [expr {$x + 0.1}] -2.0
        up $x $strip_tie_y
    }

    # inverters, turned so that drain, source and gate leave on separate tracks
    # rotated devices: drain row on top, source row below, gate contact at x + 0.72 (x + 1.22 for pmos)
    foreach {name x y in out gate_offset supply} {
        mninv1 54.5 -2.0 en pd 0.72 vss
        mninv2 57.0 -2.0 pd pd_b 0.72 vss
        mpinv1 60.5 4.0 en pd 1.22 vdd
        mpinv2 64.0 4.0 pd pd_b 1.22 vdd
    } {
        set gate_x [expr {$x + $gate_offset + 0.26}]
        rect m1 [expr {$x + $gate_offset - 0.08}] [expr {$y - 0.21}] [expr {$gate_x + 0.16}] [expr {$y + 0.21}]
        up $gate_x $y
        bus_tap $in $gate_x $y
        if {$supply eq "vss"} {
            bus_tap $out [expr {$x - 0.2}] [expr {$y + 0.355}]
            rect m2 [expr {$x - 0.3}] $strip_tie_y [expr {$x - 0.1}] [expr {$y - 0.155}]
            up [expr {$x - 0.2}] $strip_tie_y
        } else {
            bus_tap $out [expr {$x - 0.2}] [expr {$y - 0.355}]
            rect m2 [expr {$x - 0.3}] [expr {$y + 0.155}] [expr {$x - 0.1}] 6.2
            up [expr {$x - 0.2}] 6.2
        }
    }

    # pull-ups: gate pd_b from the lower contact, drain up to its line, source up to the tie
    foreach {name x net} {mpupg 67.0 pgate mpupb 68.8 vbp} {
        rect m1 [expr {$x - 0.23}] 2.8 [expr {$x + 0.23}] 3.36
        up $x 2.95
        bus_tap pd_b $x 2.95
        tap $net [expr {$x - 0.44}] 4.47
        set x [expr {$x + 0.44}]
        rect m2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 6.2
        up $x 6.2
    }

    # strip well and its tie, fed from the plate
    rect nwell 34.6 2.0 69.8 7.0
    ntie 35.1 5.8 69.3 6.6
    rect m2 56.12 3.5 56.32 6.2
    up 56.22 6.2
    tie_stack 61.3 6.2

    # pd_b from the strip bus to the channel, pd and pd_b to the edge facing the bank, en to the far edge
    rect m2 58.4 0.0 58.6 [expr {[dict get $track_y pd_b] + 0.21}]
    vias 58.4 -0.15 58.6 0.15 2 3
    vias 58.4 [expr {[dict get $track_y pd_b] - 0.15}] 58.6 [expr {[dict get $track_y pd_b] + 0.15}] 2 3
    dict lappend bus_ends pd_b 58.5
    dict lappend track_ends pd_b 58.5 71.4
    set y [dict get $track_y pd_b]
    vias 71.25 [expr {$y - 0.15}] 71.55 [expr {$y + 0.15}] 3 4
    rect m4 71.1 [expr {$y - 0.2}] 71.7 $top
    pin pd_b m4 71.1 [expr {$top - 1.0}] 71.7 $top
    dict lappend bus_ends pd 70.4
    vias 70.25 0.75 70.55 1.05 3 4
    rect m4 70.1 0.7 70.7 $top
    pin pd m4 70.1 [expr {$top - 1.0}] 70.7 $top
    dict lappend bus_ends en 62.6
    vias 62.45 -4.55 62.75 -4.25 3 4
    rect m4 62.3 $bottom 62.9 -4.2
    pin en m4 62.3 $bottom 62.9 [expr {$bottom + 1.0}]

    dict for {net xs} $bus_ends {
        set y [dict get $bus $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }

    # channel tracks, each named at its left end
    draw_channel $channel $track_ends
    foreach net {nk ngate pgate vbn vbp pnb pvb pref p1 pk} {
        set x [tcl::mathfunc::min {*}[dict get $track_ends $net]]
        set y [dict get $track_y $net]
        name_net $net m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # substrate ring
    tie $left $bottom $right [expr {$bottom + 0.8}]
    tie $left [expr {$top - 0.8}] $right $top
    tie $left [expr {$bottom + 0.8}] [expr {$left + 0.8}] [expr {$top - 0.8}]
    tie [expr {$right - 0.8}] [expr {$bottom + 0.8}] $right [expr {$top - 0.8}]
    pin vss m1 $left $bottom [expr {$left + 2.0}] [expr {$bottom + 0.8}]

    write_cell wavmir_core
}

draw wavmir_core
