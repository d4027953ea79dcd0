# folded-cascode OTA layout

# connections: drain gate source, or the two terminals of a resistor or capacitor (top plate first)
array set net {
    XMN0   {IB IB VSS}       XMNB1  {vbp IB VSS}      XMNB2  {vbpc IB VSS}
    XMNTR  {vbcm IB VSS}     XMNT   {tail IB VSS}
    XMNSP  {sp cmc VSS}      XMNSN  {sn cmc VSS}      XMNSR  {sr vbcm VSS}
    XMNB3  {vbnc vbnc rn}    XMNCR  {vbcm vbnc sr}
    XMNCP  {OUTP vbnc sp}    XMNCN  {OUTN vbnc sn}
    XM1    {fn INP tail}     XM2    {fp INN tail}
    XMPB1  {pb1 vbp VDD}     XMPB3  {pb3 vbp VDD}     XMPB4  {pb4 vbp VDD}
    XMPSP  {fp vbp VDD}      XMPSN  {fn vbp VDD}
    XMPBC1 {vbp vbpc pb1}    XMPB2  {vbpc vbpc rp}    XMPBC3 {vbnc vbpc pb3}
    XMPBC4 {vbcm vbpc pb4}   XMPCP  {OUTP vbpc fp}    XMPCN  {OUTN vbpc fn}
    XMINVN {runb RUN VSS}    XMINVP {runb RUN VDD}
    XRP    {VDD rp}          XRN    {rn VSS}
    XCCP   {cms OUTP}        XCCN   {cms OUTN}        XCRP   {crpt crpb}   XCRN {crnt crnb}
    XS1AN  {crpb PH1 OUTP}   XS1BN  {crpt PH1 cms}    XS1CN  {crnb PH1 OUTN}  XS1DN {crnt PH1 cms}
    XS2AN  {crpb PH2 VOCM}   XS2BN  {crpt PH2 vbcm}   XS2CN  {crnb PH2 VOCM}  XS2DN {crnt PH2 vbcm}
    XSRAN  {cms RUN cmc}     XSRBN  {vbcm runb cmc}   XSRCN  {vbcm runb cms}
    XSRDN  {OUTP runb VOCM}  XSREN  {OUTN runb VOCM}
    XS1AP  {crpb PH1B OUTP}  XS1BP  {crpt PH1B cms}   XS1CP  {crnb PH1B OUTN} XS1DP {crnt PH1B cms}
    XS2AP  {crpb PH2B VOCM}  XS2BP  {crpt PH2B vbcm}  XS2CP  {crnb PH2B VOCM} XS2DP {crnt PH2B vbcm}
    XSRAP  {cms runb cmc}    XSRBP  {vbcm RUN cmc}    XSRCP  {vbcm RUN cms}
    XSRDP  {OUTP RUN VOCM}   XSREP  {OUTN RUN VOCM}
    DUMMY  {VSS VSS VSS}
}
set ports {INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS}
set probes {tail fp fn sp sn cms cmc vbcm}

# spine order of the differential nets
set differential {{crpb OUTP OUTN crnb} {fp fn} {sp sn} {crpt crnt}}

# nets on metal3 straps over the input pair instead of spines, with their offsets
# from the middle of the pair's source terminals
set straps {tail 0 INP -0.8 INN 0.8}
set strap_nets [dict keys $straps]

# track order in the folding nodes' channels
set track_order {fn tail VDD fp}

# routing pitches (um)
set track_pitch 0.56
set spine_pitch 0.8
set island_gap 0.8
set cap_gap 2.0
set channel_margin 0.5

# generators and widths of each kind of device
array set generator {
    n nfet_01v8  nlvt nfet_01v8_lvt  p pfet_01v8  plvt pfet_01v8_lvt
    res res_high_po_0p35  cap cap_mim_m3_1
}
array set gate_contact {n 0.275 nlvt 0.275 p 0.32 plvt 0.32}

proc param {device key} {
    return [dict get $::size($device) $key]
}

# interleave two devices of equal unit count in pairs, ABBA, with an odd unit at each end
proc interleave {a b count} {
    set fingers {}
    if {$count % 2} {lappend fingers $a}
    for {set j 0} {$j < 2 * ($count / 2)} {incr j} {
        set who [expr {($j % 4 == 0 || $j % 4 == 3) ? $a : $b}]
        lappend fingers $who $who
    }
    if {$count % 2} {lappend fingers $b}
    return $fingers
}

# ABBA quads of the input pair, repeated along a row
proc quads {a b} {
    set quad [concat [lrepeat $::pair_fingers $a] [lrepeat [expr {2 * $::pair_fingers}] $b] [lrepeat $::pair_fingers $a]]
    return [concat {*}[lrepeat $::pair_quads $quad]]
}

# repeat each device in a list by its unit count
proc units {args} {
    set fingers {}
    foreach device $args {
        lappend fingers {*}[lrepeat [param $device m] $device]
    }
    return $fingers
}

# sizes of the switches and of the pair's dummies, from the cell's own table
proc derive_sizes {} {
    global net size pair_fingers pair_quads pair_rows pair_split
    foreach device [array names net] {
        switch -glob $device {
            XSR[DE]N {set size($device) $size(reset_n)}
            XSR[DE]P {set size($device) $size(reset_p)}
            XS*N     {set size($device) $size(switch_n)}
            XS*P     {set size($device) $size(switch_p)}
        }
    }
    set pair_split [expr {2 * $pair_fingers * $pair_quads * $pair_rows}]
    set size(DUMMY) [dict create w [expr {[param XM1 w] / double($pair_split)}] l [param XM1 l] m 0]
}

# unit conversion to Magic's internal grid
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

# diffusion nets of a finger list, breaking the diffusion where no net is shared
proc walk {start fingers} {
    set diffusions [list $start]
    set count 0
    foreach device $fingers {
        lassign $::net($device) drain gate source
        set here [lindex $diffusions end]
        if {$here eq $source} {
            lappend diffusions $drain
        } elseif {$here eq $drain} {
            lappend diffusions $source
        } else {
            break
        }
        incr count
    }
    return [list $count $diffusions]
}

proc split_islands {fingers most} {
    set islands {}
    while {[llength $fingers]} {
        lassign $::net([lindex $fingers 0]) drain gate source
        lassign [walk $source $fingers] count_s diff_s
        lassign [walk $drain $fingers] count_d diff_d
        if {$count_d > $count_s} {
            set count $count_d
            set diffusions $diff_d
        } else {
            set count $count_s
            set diffusions $diff_s
        }
        set count [expr {min($count, $most)}]
        set diffusions [lrange $diffusions 0 $count]
        lappend islands [list [lrange $fingers 0 [expr {$count - 1}]] $diffusions]
        set fingers [lrange $fingers $count end]
    }
    return $islands
}

# runs of fingers of one size, so that a row may hold devices of different sizes
proc size_runs {fingers} {
    set runs {}
    set last ""
    foreach finger $fingers {
        set here [list [param $finger w] [param $finger l]]
        if {$here ne $last} {lappend runs {}}
        lset runs end [concat [lindex $runs end] $finger]
        set last $here
    }
    return $runs
}

# island cells: geometry, terminals and extra paint, relative to the cell origin
proc new_cell {} {
    incr ::cell_count
    set name "$::cell_name\_dev$::cell_count"
    load $name -silent
    box values 0 0 0 0
    return $name
}

proc mos_island {kind w l fingers diffusions} {
    set cell [new_cell]
    set nf [llength $fingers]
    set parameters [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    set generate sky130::sky130_fd_pr__$::generator($kind)
    ${generate}_draw [dict merge [${generate}_defaults] $parameters]
    set diff_layer [expr {[string index $kind 0] eq "n" ? "ndiff" : "pdiff"}]
    lassign [bbox_of $diff_layer] dx1 dy1 dx2 dy2
    set pitch [expr {$l + 0.29}]
    set terms {}
    set shapes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx1 + 0.145 + $k * $pitch}]
        lappend terms [list [lindex $diffusions $k] $x $dy1 down m1 0.23]
    }
    set pad_y [expr {$dy2 + $::gate_contact($kind)}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set run_start 0
    for {set f 0} {$f < $nf} {incr f} {
        set gate [lindex $::net([lindex $fingers $f]) 1]
        set next [expr {$f + 1 < $nf ? [lindex $::net([lindex $fingers $f+1]) 1] : ""}]
        if {$next eq $gate} continue
        set x1 [expr {$dx1 + 0.145 + ($run_start + 0.5) * $pitch}]
        set x2 [expr {$dx1 + 0.145 + ($f + 0.5) * $pitch}]
        lappend shapes [list m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] \
                            [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]]
        lappend terms [list $gate $x1 $pad_y up m1 0.26]
        set run_start [expr {$f + 1}]
    }
    return [list $cell $terms $shapes]
}

proc res_island {device} {
    lassign $::net($device) top bottom
    set segment [expr {[param $device l] / double($::resistor_segments)}]
    set cells {}
    for {set s 0} {$s < $::resistor_segments} {incr s} {
        set cell [new_cell]
        set parameters [dict create w [param $device w] l $segment nx 1 guard 0]
        sky130::sky130_fd_pr__res_high_po_0p35_draw \
            [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] $parameters]
        lassign [bbox_of m1] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        # Join the segments in series, bottom ends and top ends in turn.
        set lower [expr {$s == 0 ? $top : "$device\_$s"}]
        set upper [expr {$s == $::resistor_segments - 1 ? $bottom : "$device\_[expr {$s + 1}]"}]
        if {$s % 2} {lassign [list $upper $lower] lower upper}
        set terms [list [list $lower $x $y1 down m1 0.25] [list $upper $x $y2 up m1 0.25]]
        lappend cells [list $cell $terms {}]
    }
    return $cells
}

proc cap_island {device side} {
    lassign $::net($device) top bottom
    set cell [new_cell]
    set parameters [dict create w [param $device w] l [param $device l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $parameters]
    lassign [bbox_of m3] mx1 my1 mx2 my2
    lassign [bbox_of mimcc] cx1 cy1 cx2 cy2
    set xt [expr {($cx1 + $cx2) / 2.0}]
    set xb [expr {$side eq "left" ? $mx1 + 0.5 : $mx2 - 0.5}]
    set via_y [expr {$my1 - 1.8}]
    # Bring the top plate down on metal4 past the bottom plate, then to metal3.
    set shapes [list \
        [list m4 [expr {$xt - 0.3}] [expr {$cy1 + 0.5}] [expr {$xt + 0.3}] [expr {$via_y - 0.2}]] \
        [list m3 [expr {$xt - 0.2}] [expr {$via_y - 0.2}] [expr {$xt + 0.2}] [expr {$via_y + 0.2}]] \
        [list via3 [expr {$xt - 0.16}] [expr {$via_y - 0.16}] [expr {$xt + 0.16}] [expr {$via_y + 0.16}]]]
    set terms [list [list $top $xt [expr {$via_y - 0.2}] down m3 0.4] [list $bottom $xb $my1 down m3 0.4]]
    return [list [list $cell $terms $shapes]]
}

# Keep the folding nodes off adjacent tracks: the nets of track_order that share a
# channel take their places in it in that order, reversed in every other channel
# that holds both ends, so that each end sees the same neighbours.
proc order_tracks {names} {
    set order $::track_order
    if {[lindex $order 0] in $names && [lindex $order end] in $names} {
        if {$::reversed} {set order [lreverse $order]}
        set ::reversed [expr {!$::reversed}]
    }
    set places [lmap name $names {expr {$name in $order ? [lsearch $names $name] : [continue]}}]
    set members [lmap name $order {expr {$name in $names ? $name : [continue]}}]
    foreach place $places member $members {lset names $place $member}
    return $names
}

proc spine_reach {name y} {
    dict set ::spine_low $name [expr {min([dict get $::spine_low $name], $y)}]
    dict set ::spine_high $name [expr {max([dict get $::spine_high $name], $y)}]
}

# stack from the spine's metal3 down to a layer at one point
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

# label a net on the metal under the box, as a port where it is one
proc mark {name layer} {
    label $name c $layer
    set index [lsearch $::ports $name]
    if {$index >= 0} {
        select clear
        select area label
        port make [expr {$index + 1}]
        select clear
    }
}

# draw a cell from the size table and the rows
proc draw_ota {cell_name rows} {
    global net size ports probes straps strap_nets differential track_pitch spine_pitch
    global island_gap cap_gap channel_margin grid cell_count reversed spine_low spine_high
    set ::cell_name $cell_name

    # Remove the last build first, so that a failed run leaves no stale GDS behind.
    file delete build/gds/$cell_name.gds

    # internal grid, cell and channel counters
    snap internal
    box values 0 0 1um 1um
    set grid [lindex [box values] 2]
    set cell_count 0
    set reversed 0

    # draw every island cell
    set drawn_width {}
    set row_islands {}
    foreach row $rows {
        set islands {}
        foreach group [lrange $row 1 end] {
            lassign $group type kind fingers split
            switch $type {
                mos {
                    if {$split eq ""} {set split 1}
                    foreach run [size_runs $fingers] {
                        set w [expr {[param [lindex $run 0] w] / double($split)}]
                        set l [param [lindex $run 0] l]
                        # Keep gates under 0.26 um to one finger an island: the generator puts
                        # every other poly contact at the bottom there, where the tracks run.
                        set most [expr {$l < 0.26 ? 1 : [llength $run]}]
                        foreach island [split_islands $run $most] {
                            lassign $island island_fingers diffusions
                            lappend islands [mos_island $kind $w $l $island_fingers $diffusions]
                            foreach finger $island_fingers {
                                dict incr drawn_width $finger [expr {round($w * 1000)}]
                            }
                        }
                    }
                }
                res {lappend islands {*}[res_island $kind]}
                cap {lappend islands {*}[cap_island $kind $fingers]}
            }
        }
        lappend row_islands [list [lindex $row 0] $islands]
    }

    puts "$cell_name: drew $cell_count device cells"

    # check the drawn widths against the sizes
    foreach device [dict keys $drawn_width] {
        if {$device eq "DUMMY"} continue
        set want [expr {round([param $device w] * [param $device m] * 1000)}]
        set have [dict get $drawn_width $device]
        if {$want != $have} {
            puts stderr "$cell_name: $device drawn [expr {$have / 1000.0}] um wide, sized [expr {$want / 1000.0}] um"
            exit 1
        }
    }
    foreach device [array names net] {
        if {![string match X\[RC\]* $device] && ![dict exists $drawn_width $device]} {
            puts stderr "$cell_name: $device not drawn"
            exit 1
        }
    }

    # place rows bottom to top, with a tap strip and a track channel under each row
    load $cell_name -silent
    set rows_x 0.0
    set y 0.0
    set rows_right 0.0
    set channels {}
    set taps {}
    set well_rows {}
    foreach row $row_islands {
        lassign $row tap islands

        # tap strip
        if {$tap ne "-"} {
            lappend taps [list $tap $y]
            set y [expr {$y + 0.5 + $channel_margin}]
        }

        # place the islands, bottom-aligned
        set below {}
        foreach island $islands {
            foreach term [lindex $island 1] {
                if {[lindex $term 3] eq "down" && [lindex $term 0] ni $below} {lappend below [lindex $term 0]}
            }
        }
        set below [order_tracks $below]
        set base [expr {$y + 2 * $channel_margin + [llength $below] * $track_pitch}]
        set x $rows_x
        set top $base
        set terms_down {}
        set terms_up {}
        foreach island $islands {
            lassign $island cell terms shapes
            load $cell -silent
            select top cell
            lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
            foreach shape $shapes {
                lassign $shape layer x1 y1 x2 y2
                lassign [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                             [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]] bx1 by1 bx2 by2
            }
            load $cell_name -silent
            set ox [expr {$x - $bx1}]
            set oy [expr {$base - $by1}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [g $ox] [g $oy]
            foreach shape $shapes {
                lassign $shape layer x1 y1 x2 y2
                rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
            }
            foreach term $terms {
                lassign $term name tx ty direction layer width
                set placed [list $name [expr {$ox + $tx}] [expr {$oy + $ty}] $layer $width]
                if {$direction eq "down"} {lappend terms_down $placed} else {lappend terms_up $placed}
            }
            set top [expr {max($top, $oy + $by2)}]
            set x [expr {$x + $bx2 - $bx1 + ($tap eq "-" ? $cap_gap : $island_gap)}]
        }
        set rows_right [expr {max($rows_right, $x)}]

        # tracks under the row, nearest first
        set track_y [expr {$base - $channel_margin - 0.15}]
        lappend channels [list $track_y -1 $below $terms_down]

        # tracks over the row
        set above {}
        foreach term $terms_up {if {[lindex $term 0] ni $above} {lappend above [lindex $term 0]}}
        set track_y [expr {$top + $channel_margin + 0.15}]
        lappend channels [list $track_y 1 $above $terms_up]
        if {$tap eq "n"} {lappend well_rows [list [lindex [lindex $taps end] 1] $top]}
        set y [expr {$top + 2 * $channel_margin + [llength $above] * $track_pitch}]
    }

    puts "$cell_name: placed [llength $rows] rows, [llength $channels] track channels"

    # nets that leave their channel get a metal3 spine left of the rows
    set seen {}
    foreach channel $channels {
        foreach name [lindex $channel 2] {dict incr seen $name}
    }
    set spine_nets {VSS VDD}
    foreach name [dict keys $seen] {
        if {[dict get $seen $name] > 1 && $name ni $spine_nets && $name ni $strap_nets} {lappend spine_nets $name}
    }

    # Put the halves of each differential group side by side and mirrored, so that
    # each half has the same neighbours and its wires match the other's.
    set ordered {}
    foreach name $spine_nets {
        if {$name in $ordered} continue
        set members [list $name]
        foreach group $differential {
            if {$name in $group} {set members [lmap member $group {expr {$member in $spine_nets ? $member : [continue]}}]}
        }
        lappend ordered {*}$members
    }
    set spine_nets $ordered
    set spine_x {}
    set x [expr {$rows_x - 1.5}]
    foreach name $spine_nets {
        dict set spine_x $name $x
        set x [expr {$x - $spine_pitch}]
    }

    # Find the middle of the pair: the middle of the tail terminals in the channel that holds most.
    set most 0
    foreach channel $channels {
        set xs [lmap term [lindex $channel 3] {expr {[lindex $term 0] eq "tail" ? [lindex $term 1] : [continue]}}]
        if {[llength $xs] > $most} {
            set most [llength $xs]
            set pair_middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        }
    }
    dict for {name offset} $straps {
        dict set spine_x $name [expr {$pair_middle + $offset}]
    }
    foreach name [dict keys $spine_x] {
        dict set spine_low $name 1e9
        dict set spine_high $name -1e9
    }
    puts "$cell_name: [llength $spine_nets] spines, [llength $strap_nets] straps"

    # channels: one metal2 track a net, stubs from the terminals with vias
    set labelled {}
    foreach channel $channels {
        lassign $channel first direction names terms
        set index 0
        foreach name $names {
            set ty [expr {$first + $direction * $index * $track_pitch}]
            incr index
            set xs {}
            foreach term $terms {
                lassign $term tname tx tyy layer width
                if {$tname ne $name} continue
                lappend xs $tx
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
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {[dict exists $spine_x $name]} {
                set sx [dict get $spine_x $name]
                set x1 [expr {min($x1, $sx - 0.2)}]
                set x2 [expr {max($x2, $sx + 0.2)}]
                via_stack $sx $ty m2
                spine_reach $name $ty
            } elseif {$name ni $labelled} {
                lappend labelled $name
                box values [g $x1] [g [expr {$ty - 0.15}]] [g $x2] [g [expr {$ty + 0.15}]]
                mark $name m2
            }
            rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
        }
    }

    # tap strips, on local interconnect to the supply spines
    foreach tap $taps {
        lassign $tap kind ty
        set supply [expr {$kind eq "p" ? "VSS" : "VDD"}]
        set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
        rect $diffusion $rows_x $ty $rows_right [expr {$ty + 0.5}]
        rect $contact [expr {$rows_x + 0.2}] [expr {$ty + 0.165}] [expr {$rows_right - 0.2}] [expr {$ty + 0.335}]
        set sx [dict get $spine_x $supply]
        rect li [expr {$sx - 0.2}] [expr {$ty + 0.1}] [expr {$rows_right - 0.1}] [expr {$ty + 0.4}]
        via_stack $sx [expr {$ty + 0.25}] li
        spine_reach $supply [expr {$ty + 0.25}]
    }

    # n-well over the PMOS rows
    set well_low [lindex [lindex $well_rows 0] 0]
    set well_high [lindex [lindex $well_rows end] 1]
    rect nwell [expr {$rows_x - 0.6}] [expr {$well_low - 0.4}] [expr {$rows_right + 0.2}] [expr {$well_high + 0.4}]

    # spines and straps, with labels
    foreach name [dict keys $spine_x] {
        set sx [dict get $spine_x $name]
        set y1 [expr {[dict get $spine_low $name] - 0.3}]
        set y2 [expr {[dict get $spine_high $name] + 0.3}]
        rect m3 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
        box values [g [expr {$sx - 0.2}]] [g $y1] [g [expr {$sx + 0.2}]] [g $y2]
        mark $name m3
        lappend labelled $name
    }

    # every port labelled
    foreach name $ports {
        if {$name ni $labelled} {
            puts stderr "$cell_name: port $name has no metal"
            exit 1
        }
    }
    foreach name $probes {
        if {$name ni $labelled} {
            puts stderr "$cell_name: $name has no label"
            exit 1
        }
    }

    # write the GDS
    select top cell
    lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
    puts "$cell_name: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    file mkdir build/gds
    gds write build/gds/$cell_name.gds
}
