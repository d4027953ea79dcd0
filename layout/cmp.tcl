# cmp layout

source layout/logic.tcl

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/cmp.gds

set top cmp
set probes {OM OP DN DP NT CK}
internal_grid
read_schematic cells/cmp.spice
set top_ports $ports(cmp)

# Split a device into fingers of equal width, one element each.
proc fingers {name suffixes} {
    set element [dict get $::elements(cmp) $name]
    set w [expr {[dict get $element params w] / double([llength $suffixes])}]
    dict unset ::elements(cmp) $name
    foreach suffix $suffixes {
        dict set ::elements(cmp) $name$suffix [dict replace $element params [dict replace [dict get $element params] w $w]]
    }
}

# Exchange drain and source, so that the device is drawn mirrored.
proc mirror {cell args} {
    foreach name $args {
        lassign [dict get $::elements($cell) $name nodes] drain gate source body
        dict set ::elements($cell) $name nodes [list $source $gate $drain $body]
    }
}

# input pair: 4 fingers of 2 um a side, ABBA left of the middle and BAAB
# right of it, so that both devices share one centroid and both drains the
# same diffusion; the tail in two fingers, one on each side
fingers XM1 {A B C D}
fingers XM2 {A B C D}
fingers XMT {A B}

# pair dummies, one at each end of the pair, all terminals on VSS
foreach name {XDA XDB} {
    dict set elements(cmp) $name [dict create model sky130_fd_pr__nfet_01v8 nodes {VSS VSS VSS VSS} params {w 2 l 0.4}]
}

# ---- clock gate and SR latch: a cell below the top
# Both buffer stages stay in the mirrored core, so that SM and SP never run
# beside the latch's switching nets.
set logic {XGN1 XGN2 XGP1 XGP2 XIN1 XIP1 XQN1 XQN2 XQN3 XQP1 XQP2 XQP3 XBN1 XBN2 XBP1 XBP2}
set ports(cmp_logic) {SNB RNB CK CLK RUN Q QB VDD VSS}
set elements(cmp_logic) {}
foreach name $logic {
    dict set elements(cmp_logic) $name [dict get $elements(cmp) $name]
    dict unset elements(cmp) $name
}
mirror cmp_logic XBN1 XBN2 XBP1 XBP2
build cmp_logic {
    {n XQP3 XQP2 XQP1 XGP2 XGP1 XIP1 XBP1 XBP2}
    {p XQN3 XQN2 XQN1 XGN2 XGN1 XIN1 XBN1 XBN2}
}

# ---- StrongARM core, mirrored about x = 0
# Each island: its devices (a chain shares diffusions), the x of its middle.
# The right half is the mirror image of the left, drain and source exchanged.
# The pair's two chains stand 1.6 um apart, room for the twists below.
mirror cmp XMTB XM4 XM6 XP2 XP4 XAP2 XAN2 XBN4 XBP4
set n_row {
    {XBN3 -11.385} {XAN1 -9.855} {XM3 -8.325} {XMTA -6.795} {XDA -5.14} {{XM1A XM2A XM2B XM1B} -2.325}
    {{XM2C XM1C XM1D XM2D} 2.325} {XDB 5.14} {XMTB 6.795} {XM4 8.325} {XAN2 9.855} {XBN4 11.385}
}
set p_row {
    {XBP3 -7.4} {XAP1 -5.6} {XP3 -4.1} {XP1 -2.6} {XM5 -1.0}
    {XM6 1.0} {XP2 2.6} {XP4 4.1} {XAP2 5.6} {XBP4 7.4}
}
# XBP3 and XBP4 stand off the tail's CK stubs, where their gates' stubs pass.

# Tracks of the three channels (bottom, between the rows, top), counted from
# the rows. A net on one list of tracks has its stubs to each. A net that
# crosses the middle has a track on each side, its mirror net the same two
# the other way round, and the pair twists at x = 0: every track carries the
# mirror images of its left half on its right, so OM and OP, DN and DP, INP
# and INN see the same neighbours, and CK is kept off OM and OP by VSS.
set pitch $track_pitch
set tracks {
    bottom {NT 2 OM 2 OP 2 SM 2 SP 2 SNB 2 RNB 2}
    middle {VSS {2 5} SM 2 SP 2 CK 6}
    top {OM 0 OP 0 DN 0 DP 0 SM 0 SP 0 SNB 0 RNB 0 VDD 1}
}
set sides {
    bottom {DN {0 1} DP {1 0}}
    middle {INP {0 1} INN {1 0} OM {3 4} OP {4 3}}
    top {}
}
# Bridges: the inputs' on metal1, away from OM's on metal3.
set twists {
    bottom {DN DP 0 1 m3}
    middle {INP INN 0 1 m1 OM OP 3 4 m3}
    top {}
}
# shields: extra spans on a track (net, track, from, to)
set spans {
    bottom {}
    middle {VSS 2 -5.44 5.44 VSS 5 -5.44 5.44}
    top {VDD 1 -11.8 11.8}
}

# metal3 risers: net, x and the channels that they join
set risers {
    {OM -8.105 {bottom middle}} {OP 8.105 {bottom middle}}
    {OM -1.825 {middle top}}    {OP 1.825 {middle top}}
    {DN -3.855 {bottom top}}    {DP 3.855 {bottom top}}
    {SM -9.635 {bottom middle}} {SP 9.635 {bottom middle}}
    {SM -6.3 {middle top}}      {SP 6.3 {middle top}}
    {SNB -11.165 {bottom top link}} {RNB 11.165 {bottom top link}}
    {CK 0 {middle link}}
}

# device cells: gates on top in the NMOS row, at the bottom in the PMOS row
proc core_cell {device w l nf} {
    set key [list $device $w $l $nf]
    if {![info exists ::core_cells($key)]} {
        set flip [expr {[string index $device 0] eq "p"}]
        set name [new_cell cmp]
        draw_device $device [dict create w $w l $l nf $nf m 1 guard 0 topc [expr {!$flip}] botc $flip]
        set ::core_cells($key) [list $name [bbox_of [expr {$flip ? "pdiff" : "ndiff"}]] [island_box $name {}]]
    }
    return $::core_cells($key)
}

# extent of a row's cells about their diffusions' lower edge
proc row_extent {row} {
    set low 1e9
    set high -1e9
    foreach island $row {
        set chain [lindex $island 0]
        set params [element cmp [lindex $chain 0] params]
        set device $::generator([element cmp [lindex $chain 0] model])
        lassign [core_cell $device [dict get $params w] [dict get $params l] [llength $chain]] name diffusion box
        set low [expr {min($low, [lindex $box 1] - [lindex $diffusion 1])}]
        set high [expr {max($high, [lindex $box 3] - [lindex $diffusion 1])}]
    }
    return [list $low $high]
}

# Place an island with its diffusion's lower edge at height y; returns its
# terminals (net x y direction width). Supply strips run straight to their
# rail, the PMOS ones with a terminal on the VDD shield as they pass.
proc core_island {chain x y} {
    set first [lindex $chain 0]
    set params [element cmp $first params]
    set l [dict get $params l]
    set device $::generator([element cmp $first model])
    set flip [expr {[string index $device 0] eq "p"}]
    lassign [core_cell $device [dict get $params w] $l [llength $chain]] name diffusion
    lassign $diffusion dx1 dy1 dx2 dy2
    set ox [expr {$x - ($dx1 + $dx2) / 2.0}]
    set oy [expr {$y - $dy1}]
    load cmp -silent
    place $name $ox $oy
    set bottom $y
    set top [expr {$oy + $dy2}]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$ox + $dx1 + 0.145}]
    set terms {}

    # source and drain strips
    set k 0
    foreach net [walk cmp $chain] {
        set sx [expr {$x0 + $k * $pitch}]
        incr k
        if {$net eq "VSS"} {
            rect m1 [expr {$sx - 0.115}] $::vss_rail [expr {$sx + 0.115}] [expr {$bottom + 0.05}]
            continue
        }
        if {$net eq "VDD"} {
            rect m1 [expr {$sx - 0.115}] [expr {$top - 0.05}] [expr {$sx + 0.115}] $::vdd_rail
        }
        lappend terms [list $net $sx [expr {$flip ? $top : $bottom}] [expr {$flip ? 1 : -1}] 0.23]
    }

    # gates: each run on one net joined in metal1, its stub at the finger
    # nearest the middle; a dummy's gate tied over the top to both strips
    set pad_y [expr {$flip ? $bottom - 0.32 : $top + 0.275}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set gates [lmap device $chain {lindex [element cmp $device nodes] 1}]
    set start 0
    for {set f 0} {$f < [llength $gates]} {incr f} {
        set gate [lindex $gates $f]
        if {[lindex $gates $f+1] eq $gate} continue
        set x1 [expr {$x0 + ($start + 0.5) * $pitch}]
        set x2 [expr {$x0 + ($f + 0.5) * $pitch}]
        rect m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]
        if {$gate eq "VSS"} {
            rect m1 [expr {$x0 - 0.115}] [expr {$top - 0.3}] [expr {$x0 + ($f + 1) * $pitch + 0.115}] [expr {$pad_y + 0.115}]
        }
        set gx [expr {abs($x1) < abs($x2) ? $x1 : $x2}]
        lappend terms [list $gate $gx $pad_y [expr {$flip ? -1 : 1}] 0.26]
        set start [expr {$f + 1}]
    }
    return $terms
}

# track height of a net in a channel at x, or "" where it has none
proc track_of {channel net x} {
    if {[dict exists $::sides $channel $net]} {
        return [lindex [dict get $::sides $channel $net] [expr {$x < 0 ? 0 : 1}]]
    }
    if {[dict exists $::tracks $channel $net]} {return [dict get $::tracks $channel $net]}
    return ""
}

proc track_y {channel index} {
    return [expr {[dict get $::first $channel] + [dict get $::direction $channel] * $index * $::pitch}]
}

# A twist at x = 0 between two tracks: net a from the first on the left to
# the second on the right over a bridge of the layer given (metal1 or
# metal3), net b the other way on a metal2 jog.
proc twist {channel a b ta tb layer} {
    set ya [track_y $channel $ta]
    set yb [track_y $channel $tb]
    set low [expr {min($ya, $yb)}]
    set high [expr {max($ya, $yb)}]
    if {$layer eq "m3"} {
        set x 0.55
        set half 0.2
        via_stack -$x $ya m2
        via_stack $x $yb m2
    } else {
        set x 0.5
        set half 0.13
        via via1 -$x $ya
        via via1 $x $yb
    }
    set edge [expr {$x + 0.2}]
    rect $layer -$edge [expr {$ya - $half}] $edge [expr {$ya + $half}]
    rect $layer [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    rect m2 -0.15 [expr {$low - 0.15}] 0.15 [expr {$high + 0.15}]
    return [list [list $a $ta -$edge [expr {0.2 - $x}]] [list $a $tb [expr {$x - 0.2}] $edge] \
                [list $b $ta -0.15 0.15] [list $b $tb -0.15 0.15]]
}

# Draw a channel: each net's metal2 on its tracks from its terminals, risers,
# twists and shields (a twisting net has one side on each of its tracks),
# stubs with a via1 from the terminals; fail where two nets come too close on
# a track.
proc channel {name terms} {
    set pieces {}
    foreach term $terms {
        lassign $term net x
        set tracks [track_of $name $net $x]
        if {$tracks eq ""} {fail "cmp: $net has no track in the $name channel"}
        foreach t $tracks {dict lappend pieces [list $net $t] [expr {$x - 0.3}] [expr {$x + 0.3}]}
    }
    foreach riser $::risers {
        lassign $riser net x joined
        if {$name ni $joined} continue
        set t [lindex [track_of $name $net $x] end]
        dict lappend pieces [list $net $t] [expr {$x - 0.2}] [expr {$x + 0.2}]
        dict set ::riser_y $net $x $name [track_y $name $t]
    }
    foreach {a b ta tb layer} [dict get $::twists $name] {
        foreach item [twist $name $a $b $ta $tb $layer] {
            lassign $item net t x1 x2
            dict lappend pieces [list $net $t] $x1 $x2
        }
    }
    foreach {net t x1 x2} [dict get $::spans $name] {
        dict lappend pieces [list $net $t] $x1 $x2
    }
    set drawn {}
    dict for {key xs} $pieces {
        lassign $key net t
        set y [track_y $name $t]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach other $drawn {
            lassign $other onet ot ox1 ox2
            if {$ot == $t && $onet ne $net && $x1 < $ox2 + 0.14 && $ox1 < $x2 + 0.14} {
                fail "cmp: $net and $onet meet on track $t of the $name channel"
            }
        }
        lappend drawn [list $net $t $x1 $x2]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {$net ni $::labelled} {
            pin $net m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] $::top_ports
        }
    }
    foreach term $terms {
        lassign $term net x y dir width
        foreach t [track_of $name $net $x] {
            stub $x $y [track_y $name $t] $dir m1 $width
        }
    }
}

# ---- the logic cell's port ends, relative to its middle
set vss_x -12.3
load cmp_logic -silent
select top cell
lassign [lmap v [box values] {um $v}] lx1 ly1 lx2 ly2
set logic_x [expr {-($lx1 + $lx2) / 2.0}]
array set logic_end {}
foreach {name x y} $port_ends(cmp_logic) {
    set logic_end($name) [list [expr {$logic_x + $x}] $y]
}

# Link the core to the logic on tracks over the top channel's shield; nets
# whose spans do not meet share a track.
set link_spans [list [list VSS $vss_x]]
foreach riser $risers {
    lassign $riser net x joined
    if {"link" in $joined} {lappend link_spans [list $net $x]}
}
set ends {}
set link_track {}
foreach item [lsort -real -index 1 [lmap item $link_spans {
    lassign $item net x
    set xl [lindex $logic_end($net) 0]
    list $net [expr {min($x, $xl) - 0.2}] [expr {max($x, $xl) + 0.2}]
}]] {
    lassign $item net x1 x2
    set level 0
    while {$level < [llength $ends] && [lindex $ends $level] + 0.3 > $x1} {incr level}
    if {$level == [llength $ends]} {lappend ends $x2} else {lset ends $level $x2}
    dict set link_track $net [list [expr {$level + 2}] $x1 $x2]
}

# heights: NMOS diffusions from y = 0, the PMOS row over the middle channel
set middle_tracks 7
lassign [row_extent $n_row] n_low n_high
lassign [row_extent $p_row] p_low p_high
set first [dict create bottom [expr {$n_low - $channel_margin - 0.15}] middle [expr {$n_high + $channel_margin + 0.15}]]
set direction {bottom -1 middle 1 top 1}
set p_y [expr {[dict get $first middle] + ($middle_tracks - 1) * $pitch + 0.15 + $channel_margin - $p_low}]
dict set first top [expr {$p_y + $p_high + $channel_margin + 0.15}]
set vss_tap [expr {[track_y bottom 2] - 0.15 - $channel_margin - 0.5}]
set vdd_tap [expr {[track_y top [expr {[llength $ends] + 1}]] + 0.15 + $channel_margin}]
set vss_rail [expr {$vss_tap + 0.25}]
set vdd_rail [expr {$vdd_tap + 0.25}]

# islands, and their terminals by channel
set n_terms {}
foreach island $n_row {lappend n_terms {*}[core_island {*}$island 0]}
set p_terms {}
foreach island $p_row {lappend p_terms {*}[core_island {*}$island $p_y]}
set terms [dict create \
    bottom [lmap t $n_terms {expr {[lindex $t 3] < 0 ? $t : [continue]}}] \
    middle [concat [lmap t $n_terms {expr {[lindex $t 3] > 0 ? $t : [continue]}}] \
                   [lmap t $p_terms {expr {[lindex $t 3] < 0 ? $t : [continue]}}]] \
    top [lmap t $p_terms {expr {[lindex $t 3] > 0 ? $t : [continue]}}]]

# channels; the supplies are labelled on their rails
set labelled {VSS VDD}
set riser_y {}
foreach name {bottom middle top} {
    channel $name [dict get $terms $name]
}
dict for {net item} $link_track {
    lassign $item t x1 x2
    set y [track_y top $t]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set link_y($net) $y
}
puts "cmp: core channels drawn, [llength $ends] link tracks"

# the logic cell's n-tap over the upper rail, its n-well joined to the core's
set logic_y [expr {$vdd_tap + 1.0}]
load cmp -silent
place cmp_logic $logic_x $logic_y
identify XL

# vertical metal3: every segment, checked below for neighbours of other nets
set verticals {}
proc vertical {net x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    lappend ::verticals [list $net $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]]
}

# core risers, with a via onto each track they join
foreach riser $risers {
    lassign $riser net x joined
    set ys [dict values [dict get $riser_y $net $x]]
    if {"link" in $joined} {lappend ys $link_y($net)}
    foreach y $ys {via_stack $x $y m2}
    vertical $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# VSS from the lower rail to its link track
via_stack $vss_x $vss_rail m1
via_stack $vss_x $link_y(VSS) m2
vertical VSS $vss_x $vss_rail $link_y(VSS)

# the logic's ports: the linked ones down to their tracks, VDD onto the upper
# rail, the others labelled at their ends
foreach name [dict keys $link_track] {
    lassign $logic_end($name) x y
    via_stack $x $link_y($name) m2
    vertical $name $x $link_y($name) [expr {$logic_y + $y}]
}
lassign $logic_end(VDD) x y
via_stack $x $vdd_rail m1
vertical VDD $x $vdd_rail [expr {$logic_y + $y}]
foreach name {CLK RUN Q QB} {
    lassign $logic_end($name) x y
    set y [expr {$logic_y + $y}]
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}]
    pin $name m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}] $top_ports
}

# Check that no two vertical wires of different nets come within 0.3 um.
foreach a $verticals {
    foreach b $verticals {
        lassign $a na xa a1 a2
        lassign $b nb xb b1 b2
        if {$na ne $nb && abs($xa - $xb) < 0.7 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
            fail "cmp: metal3 of $na and $nb meet at x = $xa"
        }
    }
}

# rails with their taps across the core, n-well over the PMOS row
set rail_x1 [expr {$vss_x - 0.5}]
set rail_x2 [expr {-$vss_x + 0.5}]
foreach {kind y} [list p $vss_tap n $vdd_tap] {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $rail_x1 $y $rail_x2 [expr {$y + 0.5}]
    rect $contact [expr {$rail_x1 + 0.2}] [expr {$y + 0.165}] [expr {$rail_x2 - 0.2}] [expr {$y + 0.335}]
    rect li [expr {$rail_x1 + 0.1}] [expr {$y + 0.1}] [expr {$rail_x2 - 0.1}] [expr {$y + 0.4}]
    rect mcon [expr {$rail_x1 + 0.2}] [expr {$y + 0.165}] [expr {$rail_x2 - 0.2}] [expr {$y + 0.335}]
    rect m1 [expr {$rail_x1 + 0.1}] [expr {$y + 0.085}] [expr {$rail_x2 - 0.1}] [expr {$y + 0.415}]
}
pin VSS m1 [expr {$rail_x1 + 0.1}] [expr {$vss_tap + 0.085}] [expr {$rail_x1 + 0.5}] [expr {$vss_tap + 0.415}] $top_ports
pin VDD m1 [expr {$rail_x1 + 0.1}] [expr {$vdd_tap + 0.085}] [expr {$rail_x1 + 0.5}] [expr {$vdd_tap + 0.415}] $top_ports
rect nwell [expr {$rail_x1 - 0.2}] [expr {$p_y + $p_low - 0.3}] [expr {$rail_x2 + 0.2}] [expr {$vdd_tap + 0.9}]

# every port and probe labelled
check_labels cmp $top_ports $probes

# write
report_size cmp
write_gds cmp
quit -noprompt
