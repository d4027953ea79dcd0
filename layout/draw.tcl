# layout drawing procedures

# units: Magic's internal grid and um
proc internal_grid {} {
    snap internal
    box values 0 0 1um 1um
    set ::grid [lindex [box values] 2]
}

proc g {x} {return [expr {round($x * $::grid)}]}
proc um {x} {return [expr {double($x) / $::grid}]}

proc fail {message} {
    puts stderr $message
    exit 1
}

# read a SPICE file as logical lines, continuations joined
proc spice_lines {path} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# nodes and parameters (key=value) of an element line's tokens
proc nodes_and_params {tokens} {
    set nodes {}
    set params {}
    foreach token $tokens {
        if {[string first = $token] < 0} {
            lappend nodes $token
        } else {
            lassign [split $token =] key value
            dict set params $key $value
        }
    }
    return [list $nodes $params]
}

# paint and placement
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y]
}

proc bbox_of {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap v $values {um $v}]
}

# Paint the metals before the cut, so that the contact stays whole.
proc via {type x y} {
    set h [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type] / 2.0}]
    set g [expr {$h + 0.06}]
    if {$type ne "mcon"} {
        rect [dict get {via1 m1 via2 m2 via3 m3} $type] [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    }
    rect [dict get {mcon m1 via1 m2 via2 m3 via3 m4} $type] [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stack from a spine's metal3 down to a layer at one point
proc via_stack {x y to} {
    if {$to in {li m1}} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    if {$to eq "li"} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a source or drain strip across to a line at xl, on metal2
# Cover the via with metal1 past both ends: the strip is narrower than the via.
proc strip_to_line {xstrip y xl} {
    rect m1 [expr {$xstrip - 0.13}] [expr {$y - 0.19}] [expr {$xstrip + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$xstrip - 0.13}] [expr {$y - 0.13}] [expr {$xstrip + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {min($xstrip, $xl) - 0.13}] [expr {$y - 0.16}] [expr {max($xstrip, $xl) + 0.13}] [expr {$y + 0.16}]
}

# Label a net on the metal in a box, as a port where it is one of ports, and
# note it in ::labelled.
proc pin {name layer x1 y1 x2 y2 ports} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index >= 0} {
        select clear
        select area label
        port make [expr {$index + 1}]
        select clear
    }
    lappend ::labelled $name
}

proc check_labels {cell ports probes} {
    foreach name $ports {
        if {$name ni $::labelled} {fail "$cell: port $name has no metal"}
    }
    foreach name $probes {
        if {$name ni $::labelled} {fail "$cell: $name has no label"}
    }
}

# device cells from the kit's generators
proc draw_device {device parameters} {
    set generate sky130::sky130_fd_pr__$device
    ${generate}_draw [dict merge [${generate}_defaults] $parameters]
}

# one finger in its guard ring, the gate contact away from the ring's rail edge
proc ringed_fet {name device w l} {
    load $name -silent
    set contacts [expr {[string index $device 0] eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    draw_device $device [dict merge [dict create w $w l $l nf 1] $contacts]
}

# island cells: geometry, terminals and extra paint, relative to the cell origin
proc new_cell {prefix} {
    incr ::cell_count
    set name "${prefix}_dev$::cell_count"
    load $name -silent
    box values 0 0 0 0
    return $name
}

# fingers in a row without a guard ring, gate contacts on top; returns the cell
# and its diffusion's extent
proc mos_cell {prefix device w l nf} {
    set name [new_cell $prefix]
    draw_device $device [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    set diff_layer [expr {[string index $device 0] eq "n" ? "ndiff" : "pdiff"}]
    return [list $name [bbox_of $diff_layer]]
}

# the diffusion across a finger from the one given, or none where it touches neither
proc across {here drain source} {
    if {$here eq $source} {return $drain}
    if {$here eq $drain} {return $source}
    return ""
}

# Give every diffusion strip a terminal down, and every run of fingers on one
# gate a terminal up, its gate pads joined in metal1.
proc mos_terms {device l diffusion diffusions gates} {
    lassign $diffusion dx1 dy1 dx2 dy2
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set terms {}
    set shapes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx1 + 0.145 + $k * $pitch}]
        lappend terms [list [lindex $diffusions $k] $x $dy1 down m1 0.23]
    }
    set pad_y [expr {$dy2 + ([string index $device 0] eq "n" ? 0.275 : 0.32)}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set run_start 0
    for {set f 0} {$f < $nf} {incr f} {
        set gate [lindex $gates $f]
        if {[lindex $gates $f+1] eq $gate} continue
        set x1 [expr {$dx1 + 0.145 + ($run_start + 0.5) * $pitch}]
        set x2 [expr {$dx1 + 0.145 + ($f + 0.5) * $pitch}]
        lappend shapes [list m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] \
                            [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]]
        lappend terms [list $gate $x1 $pad_y up m1 0.26]
        set run_start [expr {$f + 1}]
    }
    return [list $terms $shapes]
}

# A MIM capacitor with both plates' terminals down on metal3, the bottom plate's
# on the side given. Bring the top plate down on metal4 past the bottom plate,
# then to metal3.
proc cap_island {prefix top bottom w l side} {
    set cell [new_cell $prefix]
    draw_device cap_mim_m3_1 [dict create w $w l $l]
    lassign [bbox_of m3] mx1 my1 mx2 my2
    lassign [bbox_of mimcc] cx1 cy1 cx2 cy2
    set xt [expr {($cx1 + $cx2) / 2.0}]
    set xb [expr {$side eq "left" ? $mx1 + 0.5 : $mx2 - 0.5}]
    set via_y [expr {$my1 - 1.8}]
    set shapes [list \
        [list m4 [expr {$xt - 0.3}] [expr {$cy1 + 0.5}] [expr {$xt + 0.3}] [expr {$via_y - 0.2}]] \
        [list m3 [expr {$xt - 0.2}] [expr {$via_y - 0.2}] [expr {$xt + 0.2}] [expr {$via_y + 0.2}]] \
        [list via3 [expr {$xt - 0.16}] [expr {$via_y - 0.16}] [expr {$xt + 0.16}] [expr {$via_y + 0.16}]]]
    set terms [list [list $top $xt [expr {$via_y - 0.2}] down m3 0.4] [list $bottom $xb $my1 down m3 0.4]]
    return [list $cell $terms $shapes]
}

# extent of an island: its cell and its extra paint
proc island_box {cell shapes} {
    load $cell -silent
    select top cell
    lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lassign [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                     [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]] bx1 by1 bx2 by2
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc place_island {cell shapes ox oy} {
    place $cell $ox $oy
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
}

# Place a row from height y: a tap strip of the kind given (none for -), the
# islands from x, gap apart and bottom-aligned over a channel of the nets
# below, and a channel over them. Returns the next row's height, the row's
# right end, the tap strip's height, the row's top and its two channels.
proc place_row {cell y tap islands below x gap} {
    set tap_y $y
    if {$tap ne "-"} {set y [expr {$y + 0.5 + $::channel_margin}]}
    set base [expr {$y + 2 * $::channel_margin + [llength $below] * $::track_pitch}]
    set top $base
    set down {}
    set up {}
    foreach island $islands {
        lassign $island name terms shapes
        lassign [island_box $name $shapes] bx1 by1 bx2 by2
        load $cell -silent
        set ox [expr {$x - $bx1}]
        set oy [expr {$base - $by1}]
        place_island $name $shapes $ox $oy
        foreach term $terms {
            lassign $term net tx ty direction layer width
            set placed [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $layer $width]
            if {$direction eq "down"} {lappend down $placed} else {lappend up $placed}
        }
        set top [expr {max($top, $oy + $by2)}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }

    # tracks under the row, nearest first, and over it
    set under [list [expr {$base - $::channel_margin - 0.15}] -1 $below $down]
    set above [nets_of $up]
    set over [list [expr {$top + $::channel_margin + 0.15}] 1 $above $up]
    set y [expr {$top + 2 * $::channel_margin + [llength $above] * $::track_pitch}]
    return [list $y $x $tap_y $top $under $over]
}

# nets that leave their channel, the supplies first
proc spine_nets {channels exclude} {
    set seen {}
    foreach channel $channels {
        foreach name [lindex $channel 2] {dict incr seen $name}
    }
    set nets {VSS VDD}
    foreach name [dict keys $seen] {
        if {[dict get $seen $name] > 1 && $name ni $nets && $name ni $exclude} {lappend nets $name}
    }
    return $nets
}

# nets that leave a row's islands downwards, in order of first appearance
proc down_nets {islands} {
    set nets {}
    foreach island $islands {
        foreach term [lindex $island 1] {
            if {[lindex $term 3] eq "down" && [lindex $term 0] ni $nets} {lappend nets [lindex $term 0]}
        }
    }
    return $nets
}

# nets of some terminals, in order of first appearance
proc nets_of {terms} {
    set nets {}
    foreach term $terms {
        if {[lindex $term 0] ni $nets} {lappend nets [lindex $term 0]}
    }
    return $nets
}

# rows: tap strips, track channels and spines
# Spines reach from ::spine_low to ::spine_high of each net.
proc spine_reach {name y} {
    dict set ::spine_low $name [expr {min([dict get $::spine_low $name], $y)}]
    dict set ::spine_high $name [expr {max([dict get $::spine_high $name], $y)}]
}

# a terminal's stub to its track at ty, with the via onto the track's metal2
proc stub {tx term_y ty direction layer width} {
    set half [expr {$width / 2.0}]
    set end [expr {$ty + $direction * 0.2}]
    rect $layer [expr {$tx - $half}] [expr {min($term_y, $end)}] [expr {$tx + $half}] [expr {max($term_y, $end)}]
    if {$layer eq "m1"} {
        rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.16}]
        rect via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
    } else {
        rect via2 [expr {$tx - 0.14}] [expr {$ty - 0.14}] [expr {$tx + 0.14}] [expr {$ty + 0.14}]
    }
}

# A metal2 track from x1 to x2, joined to the net's spine where it has one,
# else labelled where the net has no label yet.
proc track {name x1 x2 ty spine_x ports} {
    if {[dict exists $spine_x $name]} {
        set sx [dict get $spine_x $name]
        set x1 [expr {min($x1, $sx - 0.2)}]
        set x2 [expr {max($x2, $sx + 0.2)}]
        via_stack $sx $ty m2
        spine_reach $name $ty
    } elseif {$name ni $::labelled} {
        pin $name m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}] $ports
    }
    rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
}

# a channel of one track a net, nearest first, each over its terminals
proc track_channel {first direction names terms spine_x ports} {
    set index 0
    foreach name $names {
        set ty [expr {$first + $direction * $index * $::track_pitch}]
        incr index
        set xs {}
        foreach term $terms {
            lassign $term term_name tx term_y layer width
            if {$term_name ne $name} continue
            lappend xs $tx
            stub $tx $term_y $ty $direction $layer $width
        }
        track $name [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $spine_x $ports
    }
}

# a tap strip along the rows, on local interconnect to its supply's spine
proc tap_strip {kind ty x1 x2 spine_x} {
    set supply [expr {$kind eq "p" ? "VSS" : "VDD"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $ty $x2 [expr {$ty + 0.5}]
    rect $contact [expr {$x1 + 0.2}] [expr {$ty + 0.165}] [expr {$x2 - 0.2}] [expr {$ty + 0.335}]
    set sx [dict get $spine_x $supply]
    rect li [expr {min($sx - 0.2, $x1 + 0.1)}] [expr {$ty + 0.1}] [expr {$x2 - 0.1}] [expr {$ty + 0.4}]
    via_stack $sx [expr {$ty + 0.25}] li
    spine_reach $supply [expr {$ty + 0.25}]
}

# Wire the rows from x1 to x2: every channel's tracks, the tap strips, one
# n-well over the PMOS rows and the spines, each labelled.
proc wire_rows {channels taps well_rows x1 x2 spine_x ports} {
    set ::labelled {}
    foreach channel $channels {
        track_channel {*}$channel $spine_x $ports
    }
    foreach tap $taps {
        tap_strip {*}$tap $x1 $x2 $spine_x
    }
    well $x1 $x2 [lindex $well_rows 0 0] [lindex $well_rows end 1]
    foreach name [dict keys $spine_x] {
        spine $name [dict get $spine_x $name] [expr {[dict get $::spine_low $name] - 0.3}] \
            [expr {[dict get $::spine_high $name] + 0.3}] $ports
    }
}

# n-well over PMOS rows from low to high; returns its box
proc well {x1 x2 low high} {
    set box [list [expr {$x1 - 0.6}] [expr {$low - 0.4}] [expr {$x2 + 0.2}] [expr {$high + 0.4}]]
    rect nwell {*}$box
    return $box
}

proc spine {name sx y1 y2 ports} {
    rect m3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    pin $name m3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2 $ports
}

# write-out
proc report_size {cell} {
    select top cell
    lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
    puts "$cell: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}

proc write_gds {cell} {
    file mkdir build/gds
    gds write build/gds/$cell.gds
}
