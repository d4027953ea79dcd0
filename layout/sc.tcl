# switched-capacitor layout procedures

source layout/draw.tcl

# transmission-gate halves of cells/tg.spice, from the kit's generators
proc tg_cells {prefix} {
    ringed_fet ${prefix}_nfet nfet_01v8_lvt 4 0.15
    ringed_fet ${prefix}_pfet pfet_01v8_lvt 8 0.35
}

# One transmission gate: NMOS at yn, PMOS at yp, gates to the control bus
# between them (bus_y gives a line's lower edge), source and drain on metal3
# lines 1 um either side, up to yt. Returns the two lines' x, the first on
# the left for s = 1 and on the right for s = -1.
proc tg_switch {prefix x s en enb yn yp yt} {
    place ${prefix}_nfet $x $yn
    place ${prefix}_pfet $x $yp

    # source and drain to metal3 lines beside the devices
    set lines {}
    foreach {side dyn dyp} {-1 -1.0 -1.5 1 0.8 1.5} {
        set xl [expr {$x + $side * $s * 1.0}]
        foreach {xstrip ydev} [list [expr {$x + $side * $s * 0.22}] [expr {$yn + $dyn}] [expr {$x + $side * $s * 0.32}] [expr {$yp + $dyp}]] {
            strip_to_line $xstrip $ydev $xl
            via via2 $xl $ydev
        }
        rect m3 [expr {$xl - 0.2}] [expr {$yn + $dyn - 0.2}] [expr {$xl + 0.2}] [expr {$yt + 0.2}]
        lappend lines $xl
    }

    # gates to the control bus
    set yb [expr {[bus_y $en] + 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$yn + 2.005}] [expr {$x + 0.145}] [expr {$yb + 0.3}]
    via via1 $x $yb
    set yb [expr {[bus_y $enb] + 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$yb - 0.3}] [expr {$x + 0.145}] [expr {$yp - 4.025}]
    via via1 $x $yb

    # body ties on the guard rings
    rect mcon [expr {$x - 0.5}] [expr {$yn - 2.715}] [expr {$x + 0.5}] [expr {$yn - 2.545}]
    rect mcon [expr {$x - 0.5}] [expr {$yp + 4.57}] [expr {$x + 0.5}] [expr {$yp + 4.74}]
    return $lines
}

# Print each capacitor's centroid offset from the array centre, and fail where
# it is more than one grid step away.
proc centroids {cell centroid caps xc yc step_x step_y} {
    foreach cap $caps {
        set sx 0.0
        set sy 0.0
        set members [dict get $centroid $cap]
        foreach u $members {
            set sx [expr {$sx + [lindex $u 0]}]
            set sy [expr {$sy + [lindex $u 1]}]
        }
        set dx [expr {$sx / [llength $members] - $xc}]
        set dy [expr {$sy / [llength $members] - $yc}]
        puts [format "centroid %s: %d units, offset dx = %.3f um, dy = %.3f um (grid %.1f x %.1f um)" $cap [llength $members] $dx $dy $step_x $step_y]
        if {abs($dx) > $step_x || abs($dy) > $step_y} {
            fail "$cell: centroid of $cap is more than one grid step from the array centre"
        }
    }
}
