# make layout runs this in build/layout/wavmir, where it writes wavmir.mag, wavmir.gds and wavmir.lef

source [file join [file dirname [info script]] draw.tcl]

# the blocks are read from their own GDS and written back unchanged. their .mag files are no use here,
# because a device cell that two blocks share can be saved at another scale than the one that drew it.
gds readonly true
foreach cell {wavmir_core wavmir_nbank wavmir_psrc wavmir_filter_n wavmir_filter_p} {
    gds read [file join .. $cell.gds]
}

# floor plan in um, origin at the lower left. the bank and the source mirror share the north edge, the core
# lies under the bank with a routing channel between them, and the filters sit under the source mirror,
# with a vertical channel between the two columns.
set height 136.0
set width 480.42

# instance -> cell, origin and turn, with the macro netlist's instance names
set placements {
    xnbank {wavmir_nbank 133.43 66.97 0}
    xcore  {wavmir_core 193.63 13.43 0}
    xpsrc  {wavmir_psrc 335.29 104.37 0}
    xfbn   {wavmir_filter_n 297.06 26.2 270}
    xfgn   {wavmir_filter_n 297.06 68.2 270}
    xfgp   {wavmir_filter_p 357.86 48.5 180}
    xfbp   {wavmir_filter_p 442.26 48.5 v}
}

# block pins in each block's own coordinates, as its script draws them: layer and rectangle
set pins {
    wavmir_core {
        ion_vb {m3 -129.9 33.61 -129.3 34.83}
        ion_ref {m3 -105.9 33.61 -105.3 34.83}
        pd {m4 70.1 33.83 70.7 34.83}
        pd_b {m4 71.1 33.83 71.7 34.83}
        en {m4 62.3 -13.43 62.9 -12.43}
        vdd {m6 69.2 29.0 73.2 33.0}
        vss {m1 -168.63 -13.43 -167.63 -12.63}
    }
    wavmir_nbank {
        vss {m6 -131.6 -11.25 -129.6 9.65}
        vgn {m3 132.43 -8.85 133.43 -8.25}
        vbn {m4 132.43 -7.6 133.43 -7.0}
        vbn_raw {m4 132.43 6.35 133.43 6.95}
        vgn_raw {m4 132.43 7.45 133.43 8.05}
        iop_vb {m3 132.43 11.25 133.43 11.85}
        iop_ref {m4 132.43 15.45 133.43 16.05}
        vdd {m4 132.43 18.2 133.43 18.8}
        pd {m4 132.43 19.4 133.43 20.0}
        ion_vb {m4 -69.7 -11.25 -69.1 -10.25}
        ion_ref {m4 -45.7 -11.25 -45.1 -10.25}
        isnk0 {m3 -68.3 68.0 -61.5 69.0}
        isnk1 {m3 -57.5 68.0 -50.7 69.0}
        isnk2 {m3 -46.7 68.0 -39.9 69.0}
        isnk3 {m3 -35.9 68.0 -29.1 69.0}
        isnk4 {m3 -25.1 68.0 -18.3 69.0}
        isnk5 {m3 -14.3 68.0 -7.5 69.0}
        isnk6 {m3 -3.5 68.0 3.3 69.0}
        isnk7 {m3 7.3 68.0 14.1 69.0}
    }
    wavmir_psrc {
        vdd {m6 59.0 -13.6 63.0 -9.5}
        vss {m1 -60.4 -13.6 -58.4 -12.8}
        vgp_raw {m4 16.57 -13.6 17.17 -12.6}
        vgp {m3 21.43 -13.6 22.03 -12.6}
        vbp_raw {m4 100.37 -13.6 100.97 -12.6}
        vbp {m4 105.23 -13.6 105.83 -12.6}
        iop_vb {m3 -60.4 19.5 -59.4 20.1}
        iop_ref {m4 -60.4 10.4 -59.4 11.0}
        pd_b {m4 -60.4 -11.3 -59.4 -10.7}
        isrc0 {m3 -48.3 30.6 -47.7 31.6}
        isrc1 {m3 -38.3 30.6 -37.7 31.6}
        isrc2 {m3 -28.3 30.6 -27.7 31.6}
        isrc3 {m3 -18.3 30.6 -17.7 31.6}
    }
    wavmir_filter_n {
        a {m2 -1.82 -21.2 -1.42 -20.2}
        b {m6 0.62 20.2 2.62 21.2}
        rail {m5 -21.2 -1.0 -20.2 1.0}
        vss {m1 -2.63 -21.2 -2.23 -20.2}
    }
    wavmir_filter_p {
        a {m2 -2.63 -39.2 -2.23 -38.2}
        b {m6 1.43 -39.2 3.43 -38.2}
        rail {m5 -39.2 -1.0 -38.2 1.0}
        vss {m1 -3.44 -39.2 -3.04 -38.2}
    }
}

# a point of a placed block in macro coordinates
proc at {instance x y} {
    global placements
    lassign [dict get $placements $instance] cell x0 y0 orient
    switch $orient {
        0 {list [expr {$x0 + $x}] [expr {$y0 + $y}]}
        90 {list [expr {$x0 + $y}] [expr {$y0 - $x}]}
        180 {list [expr {$x0 - $x}] [expr {$y0 - $y}]}
        270 {list [expr {$x0 - $y}] [expr {$y0 + $x}]}
        v {list [expr {$x0 + $x}] [expr {$y0 - $y}]}
    }
}

# a block pin's layer and rectangle in macro coordinates, lower left first
proc pin_box {instance net} {
    global placements pins
    set cell [lindex [dict get $placements $instance] 0]
    lassign [dict get $pins $cell $net] layer x1 y1 x2 y2
    lassign [at $instance $x1 $y1] xa ya
    lassign [at $instance $x2 $y2] xb yb
    list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc pin_centre {instance net} {
    lassign [pin_box $instance $net] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc level {layer} {
    string range $layer 1 end
}

# cuts between two metals at x y, each level on the least square that its rules allow
proc stack {x y from to} {
    set low [expr {min([level $from], [level $to])}]
    set high [expr {max([level $from], [level $to])}]
    for {set level $low} {$level < $high} {incr level} {
        set half [dict get {1 0.15 2 0.15 3 0.15 4 0.15 5 0.37 6 0.95} $level]
        vias [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $level [expr {$level + 1}]
    }
}

# an inner route through the points, horizontal runs on metal3 and vertical runs on metal4, with a cut at each
# bend and down or up to the pin layers at its two ends. its length and pieces are kept for the printout.
set route_length {}
set route_pieces {}
proc route {net from to points {width 0.5}} {
    global route_length route_pieces
    set half [expr {$width / 2.0}]
    set layers {}
    set count [expr {[llength $points] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        set layer [expr {$y1 == $y2 ? "m3" : "m4"}]
        set box [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                     [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        rect $layer {*}$box
        if {$index == 0} {
            label $net c $layer
        }
        lappend layers $layer
        dict lappend route_pieces $net $box
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        if {[dict exists $route_length $net]} {
            set length [expr {$length + [dict get $route_length $net]}]
        }
        dict set route_length $net $length
        if {$index > 0 && [lindex $layers end-1] ne $layer} {
            stack $x1 $y1 m3 m4
        }
    }
    stack {*}[lrange $points 0 1] $from [lindex $layers 0]
    stack {*}[lrange $points end-1 end] $to [lindex $layers end]
}

proc build {} {
    global placements height width route_length route_pieces
    load wavmir
    box 0 0 0 0

    dict for {instance placement} $placements {
        subcell $instance {*}$placement
    }

    # vdd: a topmetal2 band over the source mirror's own plate from the pin at the east edge, dropped onto the
    # plate over the mirror's vdd pin, where its budget puts the feed. a branch down the channel between the
    # columns feeds the core's plate at its right end and the bank, and a branch between the pmos filters
    # feeds their rails. topmetal2 is 0.011 ohm/sq and a topvia2 cut 1.9 ohm in the extraction tables, so
    #   pin to the mirror's plate, 81 um of 4 um band and 4 cuts, about 0.7 ohm, 0.1 mV at 150 uA
    #   pin to the core's plate, 214 um of band, 56 um of 2.1 um branch and 4 cuts, about 1.3 ohm, 0.1 mV
    # and since every block passes currents, not voltages, these drops move no output.
    rect m7 266.9 96.0 $width 100.0
    pin vdd m7 [expr {$width - 3.0}] 96.0 $width 100.0
    rect m7 394.0 95.6 398.3 100.0
    vias 394.0 95.6 398.3 100.0 6 7
    rect m7 266.9 42.5 269.0 100.0
    rect m7 262.8 42.5 269.0 46.6
    vias 262.9 42.5 266.8 46.55 6 7
    rect m7 398.0 45.5 402.0 100.0
    rect m5 396.5 47.6 403.6 49.4
    vias 396.8 47.7 398.2 49.3 5 6
    rect m6 396.35 47.25 401.5 49.75
    vias 399.5 47.5 401.5 49.5 6 7

    # vss: the pin at the lower left, a topmetal1 strap up the pocket beside the core onto the bank's own
    # vss pin at its plate's left end, and a topmetal2 strap along the south edge to the filters and the
    # source mirror. the core is tapped at its ring's lower left corner alone, so no other block's return
    # crosses its sense point. the bank's 0.25 mA (sinks, reference and feeds at fast_hot) sees
    #   6 squares of 10 um topmetal1 at 0.021 ohm/sq and 4 topvia2 cuts, about 0.6 ohm, 0.15 mV
    # between its plate and the pin, common to every unit of the bank. the core's return adds its own
    # metal1 stub, 23 squares and about 3 ohm, 0.2 mV at its 70 uA, common to the whole core.
    rect m6 1.83 0 11.83 55.72
    rect m6 1.83 55.72 3.83 76.62
    vias 2.0 0.3 11.5 3.7 6 7
    rect m7 0 0 $width 4.0
    pin vss m7 0 0 4.0 4.0
    rect m1 7.0 0.03 25.5 0.83
    rect m1 7.0 0.03 11.5 6.5
    vias 7.6 4.5 11.0 6.0 1 5
    vias 7.6 4.5 11.0 6.0 5 6

    # the filters' rails and guard rings and the source mirror's ring reach the south strap through one
    # metal5 spine between the nmos filters and the first pmos filter
    set spine 320.0
    rect m5 [expr {$spine - 0.4}] 1.0 [expr {$spine + 0.4}] 91.1
    stack $spine 2.0 m5 m7
    stack $spine 91.14 m1 m5
    foreach instance {xfbn xfgn} {
        lassign [pin_box $instance vss] layer x1 y1 x2 y2
        rect m1 $x1 $y1 [expr {$spine + 0.3}] $y2
        stack $spine [expr {($y1 + $y2) / 2.0}] m1 m5
    }
    lassign [pin_box xfbn rail] layer x1 y1 x2 y2
    rect m5 $x1 1.0 $x2 $y2
    stack [expr {($x1 + $x2) / 2.0}] 2.0 m5 m7
    lassign [pin_box xfgn rail] layer x1 y1 x2 y2
    rect m5 $x1 $y1 [expr {$spine + 0.4}] [expr {$y1 + 1.0}]
    foreach instance {xfgp xfbp} {
        lassign [pin_box $instance vss] layer x1 y1 x2 y2
        rect m1 $x1 $y1 $x2 91.54
    }

    # enable, straight off the core's pin on the south edge
    pin en {*}[pin_box xcore en]

    # outputs on the north edge in port order, each the block's own pin carried to the edge
    for {set index 0} {$index < 8} {incr index} {
        lassign [pin_box xnbank isnk$index] layer x1 y1 x2 y2
        pin isnk$index $layer $x1 $y1 $x2 $height
    }
    for {set index 0} {$index < 4} {incr index} {
        lassign [pin_box xpsrc isrc$index] layer x1 y1 x2 y2
        pin isrc$index $layer $x1 $y1 $x2 $height
    }

    # core to bank, straight across the channel between them
    foreach net {ion_vb ion_ref} {
        lassign [pin_centre xcore $net] x y1
        lassign [pin_centre xnbank $net] - y2
        route $net m3 m4 [list $x $y1 $x $y2]
    }

    # the vertical channel between the columns, west to east: the vdd strap over pd and pd_b, then the nmos
    # gate lines two um from pd_b, then the current lines to the source mirror
    set bank_edge 266.36
    lassign [pin_centre xcore pd] x y
    lassign [pin_centre xnbank pd] - y_bank
    route pd m4 m4 [list $x $y $x 50.6 267.5 50.6 267.5 $y_bank $bank_edge $y_bank]

    lassign [pin_centre xnbank vbn] - y
    lassign [pin_centre xfbn b] - y_filter
    route vbn m4 m6 [list $bank_edge $y 270.3 $y 270.3 $y_filter 275.7 $y_filter]
    lassign [pin_centre xnbank vgn] - y
    lassign [pin_centre xfgn b] - y_filter
    route vgn m3 m6 [list $bank_edge $y 271.1 $y 271.1 $y_filter 275.7 $y_filter]

    # the raw lines reach the filters' far sides over and between them
    lassign [pin_centre xnbank vbn_raw] - y
    lassign [pin_centre xfbn a] - y_filter
    route vbn_raw m4 m2 [list $bank_edge $y 271.9 $y 271.9 45.9 319.0 45.9 319.0 $y_filter 317.8 $y_filter]
    lassign [pin_centre xnbank vgn_raw] - y
    lassign [pin_centre xfgn a] - y_filter
    route vgn_raw m4 m2 [list $bank_edge $y 272.7 $y 272.7 88.6 319.0 88.6 319.0 $y_filter 317.8 $y_filter]

    # pd_b and the current lines to the source mirror's west edge
    lassign [pin_centre xcore pd_b] x y
    lassign [pin_centre xpsrc pd_b] x_mirror y_mirror
    route pd_b m4 m4 [list $x $y $x 49.6 268.3 49.6 268.3 $y_mirror $x_mirror $y_mirror]
    lassign [pin_centre xnbank iop_vb] - y
    lassign [pin_centre xpsrc iop_vb] x_mirror y_mirror
    route iop_vb m3 m3 [list $bank_edge $y 273.5 $y 273.5 $y_mirror $x_mirror $y_mirror]
    lassign [pin_centre xnbank iop_ref] - y
    lassign [pin_centre xpsrc iop_ref] x_mirror y_mirror
    route iop_ref m4 m4 [list $bank_edge $y 274.3 $y 274.3 $y_mirror $x_mirror $y_mirror]

    # pmos gate lines down to their filters, the raw line crossing over the filtered one where the filter
    # turns its pins round
    foreach {raw filtered filter} {vgp_raw vgp xfgp vbp_raw vbp xfbp} {
        lassign [pin_box xpsrc $raw] layer x1 y1 x2 y2
        lassign [pin_centre xpsrc $raw] x y
        lassign [pin_centre $filter a] x_filter y_filter
        route $raw $layer m2 [list $x $y $x 89.0 $x_filter 89.0 $x_filter $y_filter]
        lassign [pin_box xpsrc $filtered] layer x1 y1 x2 y2
        lassign [pin_centre xpsrc $filtered] x y
        lassign [pin_centre $filter b] x_filter -
        route $filtered $layer m6 [list $x $y $x 88.0 $x_filter 88.0]
    }

    # the bank's vdd up to the strap
    lassign [pin_centre xnbank vdd] - y
    route vdd m4 m3 [list $bank_edge $y 270.3 $y]
    stack 270.3 $y m3 m7
    rect m7 266.9 [expr {$y - 1.0}] 271.25 [expr {$y + 1.0}]

    # each inner route's length, and any piece of one that crosses an output's track to the edge
    dict for {net length} $route_length {
        puts [format "route %-8s %6.1f um" $net $length]
    }
    set crossings 0
    foreach {instance prefix count} {xnbank isnk 8 xpsrc isrc 4} {
        for {set index 0} {$index < $count} {incr index} {
            lassign [pin_box $instance $prefix$index] layer x1 y1 x2 y2
            dict for {net pieces} $route_pieces {
                foreach piece $pieces {
                    lassign $piece xa ya xb yb
                    if {$xa < $x2 && $xb > $x1 && $ya < $height && $yb > $y1} {
                        puts "route $net crosses the track of $prefix$index"
                        incr crossings
                    }
                }
            }
        }
    }
    puts "output tracks crossed by inner routes: $crossings"

    write_cell wavmir
    lef write wavmir -hide
}

draw wavmir
