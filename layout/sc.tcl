# switched-capacitor layout procedures

# drawing helpers (um)
proc grid {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set lower {mcon li via1 m1 via2 m2 via3 m3}
array set upper {mcon m1 via1 m2 via2 m3 via3 m4}

# Paint the metals before the cut, so that the contact stays whole.
proc via {type x y} {
    set h [expr {$::cut($type) / 2.0}]
    set g [expr {$h + 0.06}]
    if {$type ne "mcon"} {
        rect $::lower($type) [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    }
    rect $::upper($type) [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

proc mark {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# transmission-gate halves of cells/tg.spice, from the kit's generators
proc tg_cells {prefix} {
    load ${prefix}_nfet -silent
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4 l 0.15 nf 1 topc 1 botc 0}]
    load ${prefix}_pfet -silent
    sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8 l 0.35 nf 1 topc 0 botc 1}]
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
            # Cover the via with metal1 past both ends: the strip is narrower than the via.
            rect m1 [expr {$xstrip - 0.13}] [expr {$ydev - 0.19}] [expr {$xstrip + 0.13}] [expr {$ydev + 0.19}]
            rect via1 [expr {$xstrip - 0.13}] [expr {$ydev - 0.13}] [expr {$xstrip + 0.13}] [expr {$ydev + 0.13}]
            rect m2 [expr {min($xstrip, $xl) - 0.13}] [expr {$ydev - 0.16}] [expr {max($xstrip, $xl) + 0.13}] [expr {$ydev + 0.16}]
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
