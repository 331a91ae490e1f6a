# make layout runs this in build/layout/wavmir_filters, where it writes the .mag files,
# wavmir_filter_n.gds and wavmir_filter_p.gds

source [file join [file dirname [info script]] draw.tcl]

# the rppd is split into straight pieces, because a bent resistor that no PCell drew reads at
# least 2 w more a bend. each join adds two heads, about 140 ohm at 0.5 um, so the pieces are
# shortened by 0.27 um a join to keep the resistance of the schematic's single rppd.
proc filter {cell pieces length side} {
    global port_index
    set port_index 0
    load $cell
    box 0 0 0 0

    # floor plan in um, the capacitor centred on the origin
    set pitch 1.62
    set plate [expr {$side / 2.0 + 0.6}]
    set edge [expr {$plate + 2.6}]
    set head [expr {$length / 2.0}]
    set ring [expr {$head + 0.99}]
    set stack [expr {$plate + 1.6}]

    # the pieces run under the capacitor, whose bottom plate on the rail shields them. each
    # guard ring overlaps its neighbour's on their shared side.
    set xs {}
    for {set index 0} {$index < $pieces} {incr index} {
        set x [expr {($index - ($pieces - 1) / 2.0) * $pitch}]
        lappend xs $x
        device r[expr {$index + 1}] $x 0 0 rppd w 0.5 l $length bar 0
    }

    # joins on metal2, alternately at the upper and the lower heads
    for {set index 0} {$index < $pieces - 1} {incr index} {
        set sign [expr {$index % 2 == 0 ? 1 : -1}]
        set x1 [expr {[lindex $xs $index] - 0.18}]
        set x2 [expr {[lindex $xs [expr {$index + 1}]] + 0.18}]
        rect m2 $x1 [expr {$sign * ($head + 0.055)}] $x2 [expr {$sign * ($head + 0.425)}]
    }

    device c1 0 0 0 cap_cmim w $side l $side wmax 75 lmax 75

    # a from the lower head of the first piece
    set x [lindex $xs 0]
    rect m2 [expr {$x - 0.2}] -$edge [expr {$x + 0.2}] [expr {-$head - 0.055}]
    pin a m2 [expr {$x - 0.2}] -$edge [expr {$x + 0.2}] [expr {1.0 - $edge}]

    # b from the last piece's free head, up to topmetal1 outside the plate and back onto the top plate
    set x [lindex $xs end]
    set sign [expr {$pieces % 2 == 1 ? 1 : -1}]
    set y [expr {$sign * $stack}]
    rect m2 [expr {$x - 0.2}] [expr {$sign * ($head + 0.055)}] [expr {$x + 0.2}] $y
    vias [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 2 5
    vias [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 5 6
    rect m6 [expr {$x - 1.0}] [expr {$sign * $edge}] [expr {$x + 1.0}] [expr {$sign * ($side / 2.0 - 1.2)}]
    pin b m6 [expr {$x - 1.0}] [expr {$sign * $edge}] [expr {$x + 1.0}] [expr {$sign * ($edge - 1.0)}]

    # rail on the bottom plate
    rect m5 -$edge -1.0 -$plate 1.0
    pin rail m5 -$edge -1.0 [expr {1.0 - $edge}] 1.0

    # vss on the guard rings
    set x [expr {[lindex $xs 0] - 0.81}]
    rect m1 [expr {$x - 0.2}] -$edge [expr {$x + 0.2}] -$ring
    pin vss m1 [expr {$x - 0.2}] -$edge [expr {$x + 0.2}] [expr {1.0 - $edge}]

    write_cell $cell
}

proc build {} {
    drc off
    filter wavmir_filter_n 3 31.82 36
    filter wavmir_filter_p 4 61.05 72
}

draw wavmir_filters
