proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# cuts from metal $from up to metal $to over one area, with enclosing pads
proc vias {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 6} {
            # the via6 area holds its own enclosure, so it must be 1.9 um a side at least
            rect m6 $x1 $y1 $x2 $y2
            rect m7 $x1 $y1 $x2 $y2
            rect via6 $x1 $y1 $x2 $y2
        } elseif {$level == 5} {
            rect m6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
            rect m5 $x1 $y1 $x2 $y2
            rect via5 $x1 $y1 $x2 $y2
        } else {
            rect m$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
            rect m$upper [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# substrate tie, 0.8 um wide, merging on metal1 with any tie it abuts
proc tie {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

set port_index 0
proc pin {net layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make [incr port_index]
    select clear
}

# inner nets that the macro's testbenches probe, named as signoff names them in the extracted bank
proc name_net {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# a kit device centred on x y, turned clockwise by orient 90
proc device {name x y orient gencell args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$args
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# a drawn block as a subcell, its own origin on x y, turned as magic's getcell names it (0, 90 clockwise,
# 180, 270, v for upside down)
proc subcell {instance cell x y orient} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

# w per finger, as the generator takes it. a single finger keeps conn_gates 0, because the generator
# would otherwise run its gate metal out to the source and drain centres.
proc nmos {name x y orient w l nf} {
    device $name $x $y $orient sg13_lv_nmos w $w l $l nf $nf conn_gates [expr {$nf > 1}] viagate 0
}

# source and drain columns along the fingers, drain first
proc contacts {l nf} {
    set positions {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend positions [expr {($index - $nf / 2.0) * ($l + 0.38)}]
    }
    return $positions
}

# pmos of the kit, w per finger like nmos. further generator options (topc 0 and the like) follow nf.
proc pmos {name x y orient w l nf args} {
    device $name $x $y $orient sg13_lv_pmos w $w l $l nf $nf conn_gates [expr {$nf > 1}] viagate 0 {*}$args
}

# n-well tie, 0.8 um wide like tie, inside a well that the caller paints
proc ntie {x1 y1 x2 y2} {
    rect ntap $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# x of each role in a row at pitch, the middle one on x = 0
proc row_x {roles pitch} {
    set middle [expr {([llength $roles] - 1) / 2.0}]
    set positions {}
    for {set index 0} {$index < [llength $roles]} {incr index} {
        dict set positions [lindex $roles $index] [expr {($index - $middle) * $pitch}]
    }
    return $positions
}

# metal3 tracks stacked upwards from y with 0.5 um between them, as net -> {centre width}
proc channel {tracks y} {
    set channel {}
    foreach {net width} $tracks {
        dict set channel $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + 0.5}]
    }
    return $channel
}

# each track drawn between its outermost connections, given as net -> xs
proc draw_channel {channel ends} {
    dict for {net xs} $ends {
        lassign [dict get $channel $net] y width
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    }
}

# the top cell's .mag files and gds, written into the working folder
proc write_cell {cell} {
    catch {cellname delete (UNNAMED)}
    select top cell
    writeall force
    gds write $cell.gds
}

# runs a script's build procedure and quits, or exits 1 with the reason
proc draw {cell} {
    if {[catch build message]} {
        puts stderr "$cell.tcl: $message"
        exit 1
    }
    quit -noprompt
}
