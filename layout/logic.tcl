# logic cells drawn from their schematic

source layout/draw.tcl

# routing pitches (um)
set track_pitch 0.56
set spine_pitch 0.8
set track_space 0.3
set island_gap 0.8
set channel_margin 0.5

# generators of each device model
array set generator {
    sky130_fd_pr__nfet_01v8 nfet_01v8  sky130_fd_pr__pfet_01v8 pfet_01v8
}

# ports and elements of every subcircuit in the schematic
proc read_schematic {path} {
    set stack {}
    foreach line [spice_lines $path] {
        set first [string tolower [lindex $line 0]]
        switch -glob -- $first {
            {} - {\**} {}
            .subckt {
                set cell [lindex $line 1]
                lappend stack $cell
                set ::ports($cell) [lrange $line 2 end]
                set ::elements($cell) {}
            }
            .ends {set stack [lrange $stack 0 end-1]}
            x* {
                lassign [nodes_and_params [lrange $line 1 end]] nodes params
                dict set ::elements([lindex $stack end]) [lindex $line 0] \
                    [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
            }
            default {fail "$::top: unexpected line in the schematic: $line"}
        }
    }
}

proc element {cell name key} {
    if {![dict exists $::elements($cell) $name]} {fail "$::top: $cell has no $name"}
    return [dict get $::elements($cell) $name $key]
}

# diffusion nets along a chain of devices, from the end of the first one
# that it does not share with the next
proc walk {cell chain} {
    foreach start {2 0} {
        set diffusions [list [lindex [element $cell [lindex $chain 0] nodes] $start]]
        foreach device $chain {
            lassign [element $cell $device nodes] drain gate source
            set next [across [lindex $diffusions end] $drain $source]
            if {$next eq ""} break
            lappend diffusions $next
        }
        if {[llength $diffusions] == [llength $chain] + 1} {return $diffusions}
    }
    fail "$::top: chain [join $chain] shares no diffusion between neighbours"
}

# device cells from the generators, one for each size
set cell_count 0
proc device_cell {generator w l nf} {
    set key [list $generator $w $l $nf]
    if {![info exists ::device_cells($key)]} {
        set ::device_cells($key) [mos_cell $::top $generator $w $l $nf]
    }
    return $::device_cells($key)
}

# islands: cell, terminals and extra paint, relative to the cell origin
proc mos_island {cell chain} {
    set params [element $cell [lindex $chain 0] params]
    set w [dict get $params w]
    set l [dict get $params l]
    set generator $::generator([element $cell [lindex $chain 0] model])
    # Keep gates under 0.26 um to one device an island: the generator puts
    # every other poly contact at the bottom there, where the tracks run.
    if {[llength $chain] > 1 && $l < 0.26} {fail "$::top: chain [join $chain] with l = $l"}
    foreach device $chain {
        if {[element $cell $device params] ne $params} {fail "$::top: chain [join $chain] of unequal sizes"}
    }
    lassign [device_cell $generator $w $l [llength $chain]] name diffusion
    set gates [lmap device $chain {lindex [element $cell $device nodes] 1}]
    return [list $name {*}[mos_terms $generator $l $diffusion [walk $cell $chain] $gates]]
}

# an instance of a cell drawn above: its ports at its bottom edge, on the instance's nets
proc instance_island {cell instance} {
    set model [element $cell $instance model]
    set nets [element $cell $instance nodes]
    set terms {}
    foreach {port x y} $::port_ends($model) {
        set net [lindex $nets [lsearch -exact $::ports($model) $port]]
        lappend terms [list $net $x $y down m3 0.4]
    }
    return [list $model $terms {} $instance]
}

proc island {cell group} {
    set model [element $cell [lindex $group 0] model]
    if {[info exists ::generator($model)]} {
        return [mos_island $cell $group]
    } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        lassign [element $cell $group nodes] top bottom
        set params [element $cell $group params]
        return [cap_island $::top $top $bottom [dict get $params w] [dict get $params l] right]
    } elseif {[info exists ::port_ends($model)]} {
        return [instance_island $cell $group]
    }
    fail "$::top: $group: no layout for $model"
}

# track extents of the nets in a channel, and the first free track of each
# from the left (tracks are shared by nets whose extents do not meet)
proc pack {terms spine_x} {
    set spans {}
    foreach term $terms {
        lassign $term name x
        set low [expr {$x - 0.3}]
        set high [expr {$x + 0.3}]
        if {[dict exists $spans $name]} {
            lassign [dict get $spans $name] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        } elseif {[dict exists $spine_x $name]} {
            set sx [dict get $spine_x $name]
            set low [expr {min($low, $sx - 0.2)}]
            set high [expr {max($high, $sx + 0.2)}]
        }
        dict set spans $name [list $low $high]
    }
    set ends {}
    set tracks {}
    foreach item [lsort -real -index 1 [lmap {name span} $spans {list $name {*}$span}]] {
        lassign $item name low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $::track_space > $low} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        dict set tracks $name [list $track $low $high]
    }
    return [list [llength $ends] $tracks]
}

# Draw one cell. Rows go bottom to top, each with a tap strip, a channel of
# metal2 tracks under it and one over it. Nets that leave their channel, and
# below the top cell every port, run vertically on metal3: over the rows in a
# cell drawn once, with the ports down to the bottom edge, where the level
# above meets them; left of the rows in the top cell, whose instances bring
# their ports down on metal3 through the same channels.
proc build {cell rows} {
    global spine_low spine_high labelled
    set ports $::ports($cell)
    set top_cell [expr {$cell eq $::top}]

    # ports made in the top cell only
    set pin_ports [expr {$top_cell ? $ports : {}}]

    # islands
    set row_islands {}
    set placed_devices {}
    foreach row $rows {
        set islands {}
        foreach group [lrange $row 1 end] {
            lappend islands [island $cell $group]
            lappend placed_devices {*}$group
        }
        lappend row_islands [list [lindex $row 0] $islands]
    }
    foreach device [dict keys $::elements($cell)] {
        set count [llength [lsearch -all -exact $placed_devices $device]]
        if {$count != 1} {fail "$::top: $cell: $device placed $count times"}
    }

    # nets with one terminal, which need no track
    set term_count {}
    foreach row $row_islands {
        foreach island [lindex $row 1] {
            foreach term [lindex $island 1] {dict incr term_count [lindex $term 0]}
        }
    }

    # islands side by side from the left; terminal heights above the row's base
    set rows_x 0.0
    set rows_right 0.0
    set placed_rows {}
    set channels {}
    foreach row $row_islands {
        lassign $row tap islands
        set x $rows_x
        set placed {}
        set down {}
        set up {}
        foreach island $islands {
            lassign $island name terms shapes instance
            lassign [island_box $name $shapes] bx1 by1 bx2 by2
            set ox [expr {$x - $bx1}]
            lappend placed [list $name $ox $by1 $by2 $shapes $instance]
            foreach term $terms {
                lassign $term name tx ty direction layer width
                if {[dict get $term_count $name] < 2 && $name ni $ports} continue
                set here [list $name [expr {$ox + $tx}] [expr {$ty - $by1}] $layer $width]
                if {$direction eq "down"} {lappend down $here} else {lappend up $here}
            }
            set x [expr {$x + $bx2 - $bx1 + $::island_gap}]
        }
        set rows_right [expr {max($rows_right, $x)}]
        lappend placed_rows [list $tap $placed]
        lappend channels [list -1 $down] [list 1 $up]
    }

    # vertical nets: those in more than one channel, the supplies, and below
    # the top cell every port
    set seen {}
    set xs {}
    set reach {}
    set index 0
    foreach channel $channels {
        foreach term [lindex $channel 1] {dict lappend xs [lindex $term 0] [lindex $term 1]}
        foreach name [lsort -unique [lmap term [lindex $channel 1] {lindex $term 0}]] {
            dict incr seen $name
            dict lappend reach $name $index
        }
        incr index
    }
    set spine_nets {VSS VDD}
    dict for {name count} $seen {
        if {$name ni $spine_nets && ($count > 1 || (!$top_cell && $name in $ports))} {lappend spine_nets $name}
    }

    # Run a net over the rows where no channel on its way holds a metal3 stub
    # (an instance's port or a capacitor's plate), else on a spine left of the rows.
    set stubbed [lmap channel $channels {expr {"m3" in [lmap term [lindex $channel 1] {lindex $term 3}]}}]
    set spines {}
    set wanted {}
    foreach name $spine_nets {
        set indices [dict get $reach $name]
        if {1 in [lrange $stubbed [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]} {
            lappend spines $name
        } else {
            set list [dict get $xs $name]
            set middle [expr {([tcl::mathfunc::min {*}$list] + [tcl::mathfunc::max {*}$list]) / 2.0}]
            lappend wanted [list $name [expr {round($middle * 200) / 200.0}]]
        }
    }
    set spine_x {}
    set x [expr {$rows_x - 1.5}]
    foreach name $spines {
        dict set spine_x $name $x
        set x [expr {$x - $::spine_pitch}]
    }

    # Put each riser near the middle of its terminals, in order, one pitch
    # apart and inside the rows where they fit.
    set wanted [lsort -real -index 1 $wanted]
    set places {}
    set last -1e9
    foreach item $wanted {
        set last [expr {max([lindex $item 1], $last + $::spine_pitch, $rows_x + 0.3)}]
        lappend places $last
    }
    set next [expr {$rows_right - $::island_gap - 0.3 + $::spine_pitch}]
    for {set k [expr {[llength $places] - 1}]} {$k >= 0} {incr k -1} {
        set next [expr {min([lindex $places $k], $next - $::spine_pitch)}]
        lset places $k $next
    }
    foreach item $wanted place $places {
        dict set spine_x [lindex $item 0] $place
    }
    set spine_low {}
    set spine_high {}
    foreach name [dict keys $spine_x] {
        dict set spine_low $name 1e9
        dict set spine_high $name -1e9
    }

    # tracks of each channel
    set packed [lmap channel $channels {pack [lindex $channel 1] $spine_x}]

    # place rows bottom to top
    load $cell -silent
    set y 0.0
    set taps {}
    set wells {}
    set last_tap ""
    set routes {}
    foreach row $placed_rows below [lmap {a b} $packed {set a}] above [lmap {a b} $packed {set b}] \
            down [lmap {a b} $channels {lindex $a 1}] up [lmap {a b} $channels {lindex $b 1}] {
        lassign $row tap placed

        # tap strip
        if {$tap ne "-"} {
            lappend taps [list $tap $y]
            set y [expr {$y + 0.5 + $::channel_margin}]
        }

        # islands, bottom-aligned
        set base [expr {$y + 2 * $::channel_margin + [lindex $below 0] * $::track_pitch}]
        set top $base
        set last_name ""
        foreach island $placed {
            lassign $island name ox by1 by2 shapes instance
            set oy [expr {$base - $by1}]
            place_island $name $shapes $ox $oy

            # Name an instance as in the schematic, so that its inner nets keep their names.
            if {$instance ne ""} {identify $instance}

            # Join the n-wells of neighbouring instances of one cell.
            if {$name eq $last_name && [info exists ::wells($name)]} {
                foreach well $::wells($name) {
                    lassign $well x1 y1 x2 y2
                    rect nwell [expr {$last_ox + $x2 - 0.1}] [expr {$oy + $y1}] [expr {$ox + $x1 + 0.1}] [expr {$oy + $y2}]
                }
            }
            set last_name $name
            set last_ox $ox
            set top [expr {max($top, $oy + $by2)}]
        }
        lappend routes [list [expr {$base - $::channel_margin - 0.15}] -1 [lindex $below 1] $base $down]
        lappend routes [list [expr {$top + $::channel_margin + 0.15}] 1 [lindex $above 1] $base $up]

        # n-well over each run of PMOS rows
        if {$tap eq "n" && $last_tap eq "n"} {
            lset wells end 1 $top
        } elseif {$tap eq "n"} {
            lappend wells [list [lindex $taps end 1] $top]
        }
        set last_tap $tap
        set y [expr {$top + 2 * $::channel_margin + [lindex $above 0] * $::track_pitch}]
    }
    puts "$cell: placed [llength $rows] rows, [llength $wanted] risers, [llength $spines] spines"

    # channels: metal2 tracks, stubs from the terminals with vias
    set labelled {}
    foreach route $routes {
        lassign $route first direction tracks base terms
        dict for {name track} $tracks {
            lassign $track index x1 x2
            set ty [expr {$first + $direction * $index * $::track_pitch}]
            foreach term $terms {
                lassign $term term_name tx height layer width
                if {$term_name ne $name} continue
                stub $tx [expr {$base + $height}] $ty $direction $layer $width
            }
            track $name $x1 $x2 $ty $spine_x $pin_ports
        }
    }

    # tap strips, on local interconnect to the supplies
    foreach tap $taps {
        tap_strip {*}$tap $rows_x $rows_right $spine_x
    }
    set ::wells($cell) {}
    foreach rows $wells {
        lappend ::wells($cell) [well $rows_x $rows_right {*}$rows]
    }

    # vertical nets, with labels; below the top cell the ports reach down to
    # the cell's bottom edge
    select top cell
    set bottom [expr {min([um [lindex [box values] 1]], [tcl::mathfunc::min {*}[dict values $spine_low]] - 0.3)}]
    set ::port_ends($cell) {}
    foreach name $spine_nets {
        set sx [dict get $spine_x $name]
        set y1 [expr {[dict get $spine_low $name] - 0.3}]
        set y2 [expr {[dict get $spine_high $name] + 0.3}]
        if {!$top_cell && $name in $ports} {
            set y1 $bottom
            lappend ::port_ends($cell) $name $sx $bottom
        }
        spine $name $sx $y1 $y2 $pin_ports
    }

    # every port and probe labelled
    check_labels $cell $ports [expr {$top_cell ? $::probes : {}}]
    report_size $cell
}

# Draw the top cell and the cells below it from the schematic, by rows
# (bottom to top: tap kind, then islands). An island is one device, a chain of
# devices that share diffusions, an instance of a cell drawn above, or a
# capacitor. Probes are inner nets that decks read, labelled in the top cell.
proc draw_logic {top schematic layouts probes} {
    set ::top $top
    set ::probes $probes

    # Remove the last build first, so that a failed run leaves no stale GDS behind.
    file delete build/gds/$top.gds

    internal_grid
    read_schematic $schematic

    # cells, leaves first
    dict for {cell rows} $layouts {
        build $cell $rows
    }

    load $top -silent
    write_gds $top
}
