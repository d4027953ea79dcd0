# clkgen layout

# rows of each cell, bottom to top: tap kind, then islands
# An island is one device, a chain of devices that share diffusions, an
# instance of a cell drawn above, or a capacitor.
set layouts {
    clkgen_dff {
        {p XCIN XT1N XM1N XM2N XF1N XT2N XT3N XS1N XS2N XF2N XT4N}
        {n XCIP XT1P XM1P XM2P XF1P XT2P XT3P XS1P XS2P XF2P XT4P}
    }
    clkgen_ph {
        {p XNN1 XNN2 XNN3 XD1N XD2N XD3N XD4N XEAN XETN XEDN XEBN XLAN XLTN XLDN XLBN XCAN XCDN}
        {n XNP1 XNP2 XNP3 XD1P XD2P XD3P XD4P XEAP XETP XEDP XEBP XLAP XLTP XLDP XLBP XCAP XCDP}
    }
    clkgen {
        {- XB1 XB2 XB3 XB4}
        {- XS1 XS2 XB0 XBR}
        {p XPIN XKN1 XKN2 XKN3 XSYN XRN1 XRN2 XRIN XRBN XRCN XRDN XCSN1 XCSN2 XCCN1 XCCN2
           XOI1N XORN XOBN XSN1 XSN2 XSN3 XSI1N XSI2N}
        {n XPIP XKP1 XKP2 XKP3 XSYP XRP1 XRP2 XRIP XRBP XRCP XRDP XCSP1 XCSP2 XCCP1 XCCP2
           XOI1P XORP XOBP XSP1 XSP2 XSP3 XSI1P XSI2P {XR0 XR1 XR2 XR3 XR4}}
        {- X1 X2 XCP}
    }
}

# nets that decks probe inside the cell
set probes {POR}

# routing pitches (um)
set track_pitch 0.56
set spine_pitch 0.8
set track_space 0.3
set island_gap 0.8
set channel_margin 0.5

# generators and gate-contact heights of each device model
array set generator {
    sky130_fd_pr__nfet_01v8 nfet_01v8  sky130_fd_pr__pfet_01v8 pfet_01v8
}
array set gate_contact {nfet_01v8 0.275 pfet_01v8 0.32}

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/clkgen.gds

# unit conversion to Magic's internal grid
snap internal
box values 0 0 1um 1um
set grid [lindex [box values] 2]
proc g {x} {return [expr {round($x * $::grid)}]}
proc um {x} {return [expr {double($x) / $::grid}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc bbox_of {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap v $values {um $v}]
}

proc fail {message} {
    puts stderr "clkgen: $message"
    exit 1
}

# ports and elements of every subcircuit in the schematic
proc read_schematic {path} {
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
    set stack {}
    foreach line $lines {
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
                set nodes {}
                set params {}
                foreach token [lrange $line 1 end] {
                    if {[string first = $token] < 0} {
                        lappend nodes $token
                    } else {
                        lassign [split $token =] key value
                        dict set params $key $value
                    }
                }
                dict set ::elements([lindex $stack end]) [lindex $line 0] \
                    [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
            }
            default {fail "unexpected line in the schematic: $line"}
        }
    }
}
read_schematic cells/clkgen.spice

proc element {cell name key} {
    if {![dict exists $::elements($cell) $name]} {fail "$cell has no $name"}
    return [dict get $::elements($cell) $name $key]
}

# diffusion nets along a chain of devices, from the end of the first one
# that it does not share with the next
proc walk {cell chain} {
    foreach start {2 0} {
        set diffusions [list [lindex [element $cell [lindex $chain 0] nodes] $start]]
        foreach device $chain {
            lassign [element $cell $device nodes] drain gate source
            set here [lindex $diffusions end]
            if {$here eq $source} {
                lappend diffusions $drain
            } elseif {$here eq $drain} {
                lappend diffusions $source
            } else {
                break
            }
        }
        if {[llength $diffusions] == [llength $chain] + 1} {return $diffusions}
    }
    fail "chain [join $chain] shares no diffusion between neighbours"
}

# device cells from the generators, one for each size
set cell_count 0
proc device_cell {generator w l nf} {
    set key [list $generator $w $l $nf]
    if {![info exists ::device_cells($key)]} {
        incr ::cell_count
        set name "clkgen_dev$::cell_count"
        load $name -silent
        box values 0 0 0 0
        set parameters [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
        set generate sky130::sky130_fd_pr__$generator
        ${generate}_draw [dict merge [${generate}_defaults] $parameters]
        set diff_layer [expr {[string index $generator 0] eq "n" ? "ndiff" : "pdiff"}]
        set ::device_cells($key) [list $name [bbox_of $diff_layer]]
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
    if {[llength $chain] > 1 && $l < 0.26} {fail "chain [join $chain] with l = $l"}
    foreach device $chain {
        if {[element $cell $device params] ne $params} {fail "chain [join $chain] of unequal sizes"}
    }
    set nf [llength $chain]
    lassign [device_cell $generator $w $l $nf] name diffusion
    lassign $diffusion dx1 dy1 dx2 dy2
    set pitch [expr {$l + 0.29}]
    set terms {}
    set shapes {}
    set k 0
    foreach net [walk $cell $chain] {
        lappend terms [list $net [expr {$dx1 + 0.145 + $k * $pitch}] $dy1 down m1 0.23]
        incr k
    }

    # Join the gate pads of the devices that share a gate.
    set pad_y [expr {$dy2 + $::gate_contact($generator)}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set run_start 0
    for {set f 0} {$f < $nf} {incr f} {
        set gate [lindex [element $cell [lindex $chain $f] nodes] 1]
        set next [expr {$f + 1 < $nf ? [lindex [element $cell [lindex $chain $f+1] nodes] 1] : ""}]
        if {$next eq $gate} continue
        set x1 [expr {$dx1 + 0.145 + ($run_start + 0.5) * $pitch}]
        set x2 [expr {$dx1 + 0.145 + ($f + 0.5) * $pitch}]
        lappend shapes [list m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] \
                            [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]]
        lappend terms [list $gate $x1 $pad_y up m1 0.26]
        set run_start [expr {$f + 1}]
    }
    return [list $name $terms $shapes]
}

proc cap_island {cell device} {
    lassign [element $cell $device nodes] top bottom
    set params [element $cell $device params]
    incr ::cell_count
    set name "clkgen_dev$::cell_count"
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w [dict get $params w] l [dict get $params l]]]
    lassign [bbox_of m3] mx1 my1 mx2 my2
    lassign [bbox_of mimcc] cx1 cy1 cx2 cy2
    set xt [expr {($cx1 + $cx2) / 2.0}]
    set via_y [expr {$my1 - 1.8}]
    # Bring the top plate down on metal4 past the bottom plate, then to metal3.
    set shapes [list \
        [list m4 [expr {$xt - 0.3}] [expr {$cy1 + 0.5}] [expr {$xt + 0.3}] [expr {$via_y - 0.2}]] \
        [list m3 [expr {$xt - 0.2}] [expr {$via_y - 0.2}] [expr {$xt + 0.2}] [expr {$via_y + 0.2}]] \
        [list via3 [expr {$xt - 0.16}] [expr {$via_y - 0.16}] [expr {$xt + 0.16}] [expr {$via_y + 0.16}]]]
    set terms [list [list $top $xt [expr {$via_y - 0.2}] down m3 0.4] \
                    [list $bottom [expr {$mx2 - 0.5}] $my1 down m3 0.4]]
    return [list $name $terms $shapes]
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
        return [cap_island $cell $group]
    } elseif {[info exists ::port_ends($model)]} {
        return [instance_island $cell $group]
    }
    fail "$group: no layout for $model"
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

# label a net on the metal under the box; in the top cell, as a port where it is one
proc mark {cell name layer} {
    label $name c $layer
    set index [lsearch -exact $::ports($cell) $name]
    if {$cell eq "clkgen" && $index >= 0} {
        select clear
        select area label
        port make [expr {$index + 1}]
        select clear
    }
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
    set ports $::ports($cell)
    set top_cell [expr {$cell eq "clkgen"}]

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
        if {$count != 1} {fail "$cell: $device placed $count times"}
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
            load $name -silent
            select top cell
            lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
            foreach shape $shapes {
                lassign $shape layer x1 y1 x2 y2
                lassign [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                             [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]] bx1 by1 bx2 by2
            }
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
            box values 0 0 0 0
            getcell $name child 0 0 parent [g $ox] [g $oy]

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
            foreach shape $shapes {
                lassign $shape layer x1 y1 x2 y2
                rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
            }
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
                lassign $term tname tx height layer width
                if {$tname ne $name} continue
                set tyy [expr {$base + $height}]
                set half [expr {$width / 2.0}]
                set end [expr {$ty + $direction * 0.2}]
                rect $layer [expr {$tx - $half}] [expr {min($tyy, $end)}] [expr {$tx + $half}] [expr {max($tyy, $end)}]
                if {$layer eq "m1"} {
                    rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.16}] [expr {$tx + 0.13}] [expr {$ty + 0.16}]
                    rect via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
                } else {
                    rect via2 [expr {$tx - 0.14}] [expr {$ty - 0.14}] [expr {$tx + 0.14}] [expr {$ty + 0.14}]
                }
            }
            if {[dict exists $spine_x $name]} {
                via_stack [dict get $spine_x $name] $ty m2
                dict set spine_low $name [expr {min([dict get $spine_low $name], $ty)}]
                dict set spine_high $name [expr {max([dict get $spine_high $name], $ty)}]
            } elseif {$name ni $labelled} {
                lappend labelled $name
                box values [g $x1] [g [expr {$ty - 0.15}]] [g $x2] [g [expr {$ty + 0.15}]]
                mark $cell $name m2
            }
            rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        }
    }

    # tap strips, on local interconnect to the supplies
    foreach tap $taps {
        lassign $tap kind ty
        set supply [expr {$kind eq "p" ? "VSS" : "VDD"}]
        set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
        rect $diffusion $rows_x $ty $rows_right [expr {$ty + 0.5}]
        rect $contact [expr {$rows_x + 0.2}] [expr {$ty + 0.165}] [expr {$rows_right - 0.2}] [expr {$ty + 0.335}]
        set sx [dict get $spine_x $supply]
        rect li [expr {min($sx - 0.2, $rows_x + 0.1)}] [expr {$ty + 0.1}] [expr {$rows_right - 0.1}] [expr {$ty + 0.4}]
        via_stack $sx [expr {$ty + 0.25}] li
        dict set spine_low $supply [expr {min([dict get $spine_low $supply], $ty + 0.25)}]
        dict set spine_high $supply [expr {max([dict get $spine_high $supply], $ty + 0.25)}]
    }
    set ::wells($cell) {}
    foreach well $wells {
        lassign $well low high
        set well [list [expr {$rows_x - 0.6}] [expr {$low - 0.4}] [expr {$rows_right + 0.2}] [expr {$high + 0.4}]]
        rect nwell {*}$well
        lappend ::wells($cell) $well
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
        rect m3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
        box values [g [expr {$sx - 0.2}]] [g $y1] [g [expr {$sx + 0.2}]] [g $y2]
        mark $cell $name m3
        lappend labelled $name
    }

    # every port and probe labelled
    foreach name $ports {
        if {$name ni $labelled} {fail "$cell: port $name has no metal"}
    }
    if {$top_cell} {
        foreach name $::probes {
            if {$name ni $labelled} {fail "$cell: $name has no label"}
        }
    }
    select top cell
    lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
    puts "$cell: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
}

# cells, leaves first
dict for {cell rows} $layouts {
    build $cell $rows
}

# write the GDS
load clkgen -silent
file mkdir build/gds
gds write build/gds/clkgen.gds
quit -noprompt
