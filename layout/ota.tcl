# folded-cascode OTA layout

source layout/draw.tcl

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

# generators of each kind of device
array set generator {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt}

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

# diffusion nets of a finger list, breaking the diffusion where no net is shared
proc walk {start fingers} {
    set diffusions [list $start]
    set count 0
    foreach device $fingers {
        lassign $::net($device) drain gate source
        set next [across [lindex $diffusions end] $drain $source]
        if {$next eq ""} break
        lappend diffusions $next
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
proc mos_island {kind w l fingers diffusions} {
    set device $::generator($kind)
    lassign [mos_cell $::cell_name $device $w $l [llength $fingers]] cell diffusion
    set gates [lmap finger $fingers {lindex $::net($finger) 1}]
    return [list $cell {*}[mos_terms $device $l $diffusion $diffusions $gates]]
}

proc res_island {device} {
    lassign $::net($device) top bottom
    set segment [expr {[param $device l] / double($::resistor_segments)}]
    set cells {}
    for {set s 0} {$s < $::resistor_segments} {incr s} {
        set cell [new_cell $::cell_name]
        draw_device res_high_po_0p35 [dict create w [param $device w] l $segment nx 1 guard 0]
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

# draw a cell from the size table and the rows
proc draw_ota {cell_name rows} {
    global net size ports probes straps strap_nets differential track_pitch spine_pitch
    global island_gap cap_gap channel_margin cell_count reversed spine_low spine_high
    set ::cell_name $cell_name

    # Remove the last build first, so that a failed run leaves no stale GDS behind.
    file delete build/gds/$cell_name.gds

    # internal grid, cell and channel counters
    internal_grid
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
                cap {lappend islands [cap_island $cell_name {*}$net($kind) [param $kind w] [param $kind l] $fingers]}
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
            fail "$cell_name: $device drawn [expr {$have / 1000.0}] um wide, sized [expr {$want / 1000.0}] um"
        }
    }
    foreach device [array names net] {
        if {![string match X\[RC\]* $device] && ![dict exists $drawn_width $device]} {
            fail "$cell_name: $device not drawn"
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
        set below [order_tracks [down_nets $islands]]
        lassign [place_row $cell_name $y $tap $islands $below $rows_x [expr {$tap eq "-" ? $cap_gap : $island_gap}]] y right tap_y top under over
        set rows_right [expr {max($rows_right, $right)}]
        lappend channels $under $over
        if {$tap ne "-"} {lappend taps [list $tap $tap_y]}
        if {$tap eq "n"} {lappend well_rows [list $tap_y $top]}
    }

    puts "$cell_name: placed [llength $rows] rows, [llength $channels] track channels"

    # nets that leave their channel get a metal3 spine left of the rows
    set spine_nets [spine_nets $channels $strap_nets]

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

    # channels, tap strips, n-well and spines and straps
    wire_rows $channels $taps $well_rows $rows_x $rows_right $spine_x $ports

    # every port and probe labelled
    check_labels $cell_name $ports $probes

    # write the GDS
    report_size $cell_name
    write_gds $cell_name
}
