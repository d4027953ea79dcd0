# dsm_core layout

source layout/logic.tcl
drc off
internal_grid

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/dsm_core.gds

set core_ports {VDD VSS INP INN VREFP VREFN CLK PD RQ BS RUN}

# RUN's drivers and the bitstream buffer, one cell drawn by the logic procedures,
# placed upside down over the dac with its ports up
set top dsm_core
set probes {}
set ports(dsm_core_drv) {RQ RUN RUNB Q BS VDD VSS}
set elements(dsm_core_drv) {}
foreach line [spice_lines cells/dsm_core.spice] {
    if {![string match -nocase x* $line]} continue
    lassign [nodes_and_params [lrange $line 1 end]] nodes params
    set model [lindex $nodes end]
    if {[info exists generator($model)]} {
        dict set elements(dsm_core_drv) [lindex $line 0] \
            [dict create model $model nodes [lrange $nodes 0 end-1] params $params]
    }
}
build dsm_core_drv {
    {p XOI1N XORN XOBN XB1N XB2N}
    {n XOI1P XORP XOBP XB1P XB2P}
}

# leaf cells
foreach cell {bias clkgen ota1 int1_sc dac cmp ota2 int2_sc} {
    gds read build/gds/$cell.gds
}
load dsm_core -silent

# Read the grid again: a cell on a finer grid rescales Magic's units.
internal_grid

# placement: an instance's cell, origin and orientation (0, or v for upside down)
proc extent {cell} {
    load $cell -silent
    select top cell
    set box [lmap v [box values] {um $v}]
    load dsm_core -silent
    return $box
}

# Place a cell with its left edge at x and its lower edge at y; returns its right edge.
proc put {use cell x orient {y 0.0}} {
    lassign [extent $cell] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$orient eq "v" ? $y + $y2 : $y - $y1}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $ox] [g $oy]
    identify $use
    set ::placed($use) [list $cell $ox $oy $orient]
    return [expr {$ox + $x2}]
}

proc height {cell} {
    lassign [extent $cell] - y1 - y2
    return [expr {$y2 - $y1}]
}

# a point of an instance in dsm_core
proc at {use x y} {
    lassign $::placed($use) cell ox oy orient
    if {$orient eq "v"} {set y [expr {-$y}]}
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# a label's box in its cell
proc label_box {cell name} {
    load $cell -silent
    box values 0 0 0 0
    findlabel $name
    set box [lmap v [box values] {um $v}]
    load dsm_core -silent
    if {$box eq {0.0 0.0 0.0 0.0}} {fail "dsm_core: $cell has no label $name"}
    return $box
}

# A point on a port's metal: a spine's middle, or a track's end where the
# label is a point on its lower edge (tracks of the logic cells are 0.3 um).
proc port_point {cell name} {
    lassign [label_box $cell $name] x1 y1 x2 y2
    if {$y2 - $y1 < 0.1} {return [list [expr {$x2 - 0.25}] [expr {$y1 + 0.15}]]}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The via2 on a track within 1 um of the labelled end, if the cell has one:
# a column starts there, since a via of the top cell may not overlap one below.
proc track_via {cell name} {
    lassign [label_box $cell $name] x1 y1 x2 y2
    if {$y2 - $y1 >= 0.1} {return ""}
    load $cell -silent
    box values [g [expr {$x2 - 1.0}]] [g $y1] [g $x2] [g [expr {$y1 + 0.3}]]
    select clear
    select area via2
    lassign [lmap v [select bbox] {um $v}] vx1 vy1 vx2 vy2
    select clear
    load dsm_core -silent
    if {$vx2 - $vx1 < 0.1} {return ""}
    return [list [expr {($vx1 + $vx2) / 2.0}] [expr {($vy1 + $vy2) / 2.0}]]
}

# Whether a box of a cell holds no metal of a layer. A metal is also in the
# contacts to the metals beside it.
array set with_contacts {m2 m2,via1,via2 m3 m3,via2,via3}
proc clear_of {cell layer x1 y1 x2 y2} {
    load $cell -silent
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    select clear
    select area $::with_contacts($layer)
    set found [select bbox]
    select clear
    load dsm_core -silent
    return [expr {$found eq {0 0 1 1}}]
}

# whether a cell has a layer at a point
proc has {cell layer x y} {
    return [expr {![clear_of $cell $layer [expr {$x - 0.01}] [expr {$y - 0.01}] [expr {$x + 0.01}] [expr {$y + 0.01}]]}]
}

# A point on a port's metal2 track, nearest its label, from which a metal3
# column runs down to the cell's lower edge clear of the cell's own metal3
# and 0.8 um from the columns at x in taken. The track is the unbroken
# metal2 through the label at its height; the via's pad stays on it.
proc way_down {cell name {taken {}}} {
    lassign [port_point $cell $name] xl y
    set low $xl
    while {[has $cell m2 [expr {$low - 0.05}] $y]} {set low [expr {$low - 0.05}]}
    set high $xl
    while {[has $cell m2 [expr {$high + 0.05}] $y]} {set high [expr {$high + 0.05}]}
    set foot [lindex [extent $cell] 1]
    for {set step 0} {$step <= 80} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$xl + $sign * $step * 0.05}]
            if {$x < $low + 0.2 || $x > $high - 0.2} continue
            if {[lsearch -exact [lmap other $taken {expr {abs($other - $x) < 0.8}}] 1] >= 0} continue
            if {![clear_of $cell m3 [expr {$x - 0.5}] [expr {$foot - 0.1}] [expr {$x + 0.5}] [expr {$y + 0.5}]]} continue
            if {![clear_of $cell m2 [expr {$x - 0.35}] [expr {$y + 0.16}] [expr {$x + 0.35}] [expr {$y + 0.35}]]} continue
            if {![clear_of $cell m2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y - 0.16}]]} continue
            return [list $x $y]
        }
    }
    return ""
}

# vertical metal3, recorded so that two nets never share a column
set columns {}
proc column {net x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    lappend ::columns [list $net $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}]]
}

proc check_columns {} {
    set sorted [lsort -real -index 1 $::columns]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other xo yo1 yo2
            if {$xo - $x >= 0.75} break
            if {$other ne $net && $yo1 < $y2 + 0.3 && $yo2 > $y1 - 0.3} {
                fail [format "dsm_core: columns of %s and %s meet at x = %.2f, %.2f" $net $other $x $xo]
            }
        }
    }
}

# the start of a pin's column on the layer of its port
proc pin_start {kind x y} {
    switch $kind {
        m1 {via via1 $x $y; via via2 $x $y}
        m2 {via via2 $x $y}
        m4 {via via3 $x $y}
    }
}

# A channel: tracks from y0, pitch apart, upwards (dir 1) or downwards (-1),
# one an entry (a net, or nets whose spans never meet). Straps (VSS, VDD) are
# wide metal4 from ring to ring; signal tracks are on the channel's layer.
# Every pin (net, x, y, kind of port) reaches its track by a metal3 column.
# A column that passes a shielded band inside a span of another net runs in
# metal2 under a grounded metal3 plate there.
proc channel {y0 dir pitch layer entries pins {bands {}}} {
    set heights {}
    set straps {}
    set k 0
    foreach entry $entries {
        set y [expr {$y0 + $dir * $k * $pitch}]
        foreach net $entry {
            if {$net in {VSS VDD}} {dict lappend straps $net $y} else {dict set heights $net $y}
        }
        incr k
    }
    set spans {}
    foreach pin $pins {
        lassign $pin net x
        if {![dict exists $heights $net] && ![dict exists $straps $net]} {fail "dsm_core: $net has no track"}
        dict lappend spans $net $x
    }

    # straps, and tracks over their pins
    dict for {net ys} $straps {
        lassign $::strap_x($net) x1 x2
        foreach y $ys {
            rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            foreach x [list $x1 $x2] {
                rect via3 [expr {$x - 0.6}] [expr {$y - 0.25}] [expr {$x + 0.6}] [expr {$y + 0.25}]
            }
        }
    }
    dict for {net y} $heights {
        if {![dict exists $spans $net]} continue
        set xs [dict get $spans $net]
        rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }

    # columns, a supply's to its nearest strap
    foreach pin $pins {
        lassign $pin net x y kind
        if {[dict exists $straps $net]} {
            set ys [lsort -real -command [list nearer $y] [dict get $straps $net]]
            set yt [lindex $ys 0]
        } else {
            set yt [dict get $heights $net]
        }
        pin_start $kind $x $y
        set crossing ""
        foreach band $bands {
            lassign $band top bottom band_spans
            if {min($y, $yt) >= $bottom || max($y, $yt) <= $top} continue
            foreach span $band_spans {
                lassign $span x1 x2 other
                if {$other ne $net && $x > $x1 - 0.6 && $x < $x2 + 0.6} {set crossing $band}
            }
        }
        if {$crossing eq ""} {
            column $net $x $y $yt
        } else {
            lassign $crossing top bottom
            set over [expr {$top + 0.75}]
            set under [expr {$bottom - 0.75}]
            column $net $x $y $over
            via via2 $x $over
            rect m2 [expr {$x - 0.15}] $under [expr {$x + 0.15}] $over
            via via2 $x $under
            column $net $x $under $yt
            column VSS $x $bottom $top
            rect m3 [expr {$x - 0.4}] [expr {$bottom - 0.22}] [expr {$x + 0.4}] [expr {$top + 0.22}]
            via via3 $x $top
            via via3 $x $bottom
        }
        via [expr {$layer eq "m2" && ![dict exists $straps $net] ? "via2" : "via3"}] $x $yt
    }
    return [dict merge $heights $straps]
}

proc nearer {y a b} {
    return [expr {abs($a - $y) < abs($b - $y) ? -1 : 1}]
}

# the spans of some nets' tracks, from their pins
proc spans_of {nets pins} {
    set spans {}
    foreach net $nets {
        set xs [lmap pin $pins {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    return $spans
}

# Label a net on a box of metal in the top cell, as a port where it is one.
proc tag {name layer x1 y1 x2 y2} {
    pin $name $layer $x1 $y1 $x2 $y2 $::core_ports
}

# placement, west to east: bias under clkgen, then each integrator's OTA west
# of its capacitor cell, the dac and the comparator between the integrators;
# gaps for the risers (1 um pitch) and the grounded columns beside them
set row_top [tcl::mathfunc::max {*}[lmap cell {bias ota1 int1_sc dac cmp ota2 int2_sc} {height $cell}]]
set right [put xbias bias 0.0 0]
lassign [label_box bias PD] x1 - x2
set right [expr {max($right, [put xclk clkgen [expr {($x1 + $x2) / 2.0 + 2.0}] v [expr {$row_top - [height clkgen]}]])}]
set x_ota1 [expr {$right + 7.0}]
set right [put xi1_xota ota1 $x_ota1 0]
set x_int1 [expr {$right + 3.0}]
set right [put xi1_xsc int1_sc $x_int1 0]
set x_dac [expr {$right + 17.3}]
set right [put xdac dac $x_dac v]
set x_cmp [expr {$right + 5.0}]
set right [put xcmp cmp $x_cmp 0]
set x_ota2 [expr {$right + 7.0}]
set right [put xi2_xota ota2 $x_ota2 0]
set x_int2 [expr {$right + 3.0}]
set right [put xi2_xsc int2_sc $x_int2 0]
set x_drv [expr {$x_dac + 16.0}]
put xdrv dsm_core_drv $x_drv v [expr {$row_top - [height dsm_core_drv]}]

# channels: under the row the summing nodes nearest, between grounded tracks,
# then the integrator outputs in pairs between grounded tracks; over the row
# the phases and logic between a grounded strap and VDD
set under_row -2.0
set under_pitch 1.0
set under_entries {
    VSS {xi1.sump xi2.sump} {xi1.sumn xi2.sumn} VSS Y2P Y2N VSS Y1P Y1N VSS
    S1P S1N D2P D2N VCM VOCM IB1 IB2 VREFP VREFN {INP INN} {} {} VDD
}
set over_row [expr {$row_top + 1.9}]
set over_pitch 0.8
set over_entries {
    VSS {} PH1E PH1EB PH2E PH2EB PH1 PH1B PH2 PH2B RUN RUNB CKC Q QB CLK PD RQ BS {} VDD
}
set under_vdd [expr {$under_row - ([llength $under_entries] - 1) * $under_pitch}]
set over_vdd [expr {$over_row + ([llength $over_entries] - 1) * $over_pitch}]

# supply rings, VDD inside VSS: horizontal sides in metal4, vertical in metal3
set ring_w 2.0
set left [tcl::mathfunc::min {*}[lmap use {xbias xclk} {lindex [at $use [lindex [extent [lindex $placed($use) 0]] 0] 0] 0}]]
set vdd_box [list [expr {$left - 5.0}] [expr {$under_vdd - 1.0}] [expr {$right + 16.0}] [expr {$over_vdd + 3.5}]]
set vss_box [list [expr {$left - 8.0}] [expr {$under_vdd - 4.0}] [expr {$right + 19.0}] [expr {$over_vdd + 6.5}]]
set strap_x(VDD) [list [expr {[lindex $vdd_box 0] + 1.0}] [expr {[lindex $vdd_box 2] - 1.0}]]
set strap_x(VSS) [list [expr {[lindex $vss_box 0] + 1.0}] [expr {[lindex $vss_box 2] - 1.0}]]
set port_low [expr {[lindex $vss_box 1] + 0.2}]
set port_high [expr {[lindex $vss_box 3] - 0.2}]
foreach box [list $vdd_box $vss_box] {
    lassign $box x1 y1 x2 y2
    rect m4 $x1 $y1 $x2 [expr {$y1 + $ring_w}]
    rect m4 $x1 [expr {$y2 - $ring_w}] $x2 $y2
    rect m3 $x1 $y1 [expr {$x1 + $ring_w}] $y2
    rect m3 [expr {$x2 - $ring_w}] $y1 $x2 $y2
    foreach x [list $x1 [expr {$x2 - $ring_w}]] {
        foreach y [list $y1 [expr {$y2 - $ring_w}]] {
            rect via3 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $ring_w - 0.2}] [expr {$y + $ring_w - 0.2}]
        }
    }
}

# pins of the channel under the row: net, x, y, kind of port metal
set below {}
set above {}

# Start at a spine's lower or upper end (in the cell), inside the spine.
proc spine_pin {use net label end} {
    lassign $::placed($use) cell
    lassign [label_box $cell $label] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lassign [extent $cell] - foot - head
    if {$end eq "low"} {
        set y [expr {$y1 + 0.3}]
        set beyond [list [expr {$x - 0.5}] [expr {$foot - 0.1}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]]
    } else {
        set y [expr {$y2 - 0.3}]
        set beyond [list [expr {$x - 0.5}] [expr {$y2 + 0.3}] [expr {$x + 0.5}] [expr {$head + 0.1}]]
    }

    # Check the way past the spine's end where the label gives the whole spine.
    if {$y2 - $y1 > 1.0 && ![clear_of $cell m3 {*}$beyond]} {
        fail "dsm_core: metal3 of $cell lies past the end of its $label spine"
    }
    return [list $net {*}[at $use $x $y] m3]
}

proc track_pin {use net label} {
    lassign $::placed($use) cell
    set point [track_via $cell $label]
    if {$point ne ""} {return [list $net {*}[at $use {*}$point] m3]}
    return [list $net {*}[at $use {*}[port_point $cell $label]] m2]
}

# bias: spines down, reference taps of the string on metal2
foreach {net label} {VDD VDD VSS VSS VCM VCM VOCM VOCM IB1 IB1 IB2 IB2} {
    lappend below [spine_pin xbias $net $label low]
}
foreach net {VREFP VREFN} {
    set point [way_down bias $net]
    if {$point eq ""} {fail "dsm_core: the bias cell leaves no way down from $net"}
    lappend below [list $net {*}[at xbias {*}$point] m2]
}

# OTAs: spines and inputs down; the inputs are the summing nodes
foreach {use int out_p out_n ib} {xi1_xota xi1 Y1P Y1N IB1 xi2_xota xi2 Y2P Y2N IB2} {
    foreach {net label} [list VDD VDD VSS VSS VOCM VOCM $ib IB $out_p OUTP $out_n OUTN $int.sumn INP $int.sump INN] {
        lappend below [spine_pin $use $net $label low]
    }
}

# capacitor cells: switch lines (layout/int1_sc.tcl, int2_sc.tcl) extended down
foreach {net x} {INP -30 S1P -28 xi1.sump -15 Y1P -13 Y1N 13 xi1.sumn 15 VCM 23 S1N 28 INN 30} {
    lappend below [list $net {*}[at xi1_xsc $x -34.0] m3]
}
foreach {net x} {Y1P -35 xi2.sump -15 Y2P -13 Y2N 13 xi2.sumn 15 VCM 25 VOCM 28 Y1N 35} {
    lappend below [list $net {*}[at xi2_xsc $x -31.0] m3]
}

# Bring D2P and D2N (metal4 spines of int2_sc) down under the cell.
foreach net {D2P D2N} {
    lassign [at xi2_xsc {*}[port_point int2_sc $net]] x y
    rect m4 [expr {$x - 0.2}] -0.6 [expr {$x + 0.2}] $y
    lappend below [list $net $x -0.6 m4]
}

# supply rails of the capacitor cells: VSS at the foot, VDD over the switches,
# brought out east in metal1
foreach {use cell east vss_x} {xi1_xsc int1_sc 31.5 {-45 45} xi2_xsc int2_sc 37.5 {-42 42}} {
    lassign [port_point $cell VSS] - y
    foreach x $vss_x {lappend below [list VSS {*}[at $use $x $y] m1]}
    lassign [label_box $cell VDD] - y1 - y2
    lassign [at $use [expr {$east - 0.2}] $y1] x1 ya
    lassign [at $use [expr {$east + 2.1}] $y2] x2 yb
    rect m1 $x1 $ya $x2 $yb
    lappend below [list VDD {*}[at $use [expr {$east + 1.7}] [expr {($y1 + $y2) / 2.0}]] m1]
}

# dac: plate and reference lines (metal2) down through their own metal3
foreach {net label x} {VREFP VREFP 1.25 S1P S1P 3.75 VREFN VREFN 6.25 D2P D2P 8.75 VCM VCM 11.25 D2N D2N 46.25 S1N S1N 51.25} {
    lassign [port_point dac $label] - y
    lappend below [list $net {*}[at xdac $x $y] m3]
}

# dac rails out east in metal1: VDD down, VSS down beside it
set edge [lindex [extent dac] 2]
foreach {net dx} {VDD 1.1 VSS 1.9} {
    lassign [label_box dac $net] - y1 - y2
    set x [expr {$edge + $dx}]
    lassign [at xdac [expr {$edge - 0.5}] $y1] x1 ya
    lassign [at xdac [expr {$x + 0.4}] $y2] x2 yb
    rect m1 $x1 $ya $x2 $yb
    lappend below [list $net {*}[at xdac $x [expr {($y1 + $y2) / 2.0}]] m1]
}

# comparator: inputs (metal2) down where the cell leaves room, rails out west in metal1
foreach order {{Y2P INP Y2N INN} {Y2N INN Y2P INP}} {
    set taken {}
    set pins {}
    foreach {net label} $order {
        set point [way_down cmp $label $taken]
        if {$point eq ""} break
        lappend taken [lindex $point 0]
        lappend pins [list $net {*}[at xcmp {*}$point] m2]
    }
    if {[llength $pins] == 2} break
}
if {[llength $pins] < 2} {fail "dsm_core: the comparator leaves no way down from both inputs"}
lappend below {*}$pins
set edge [lindex [extent cmp] 0]
foreach {net list} {VSS below VDD above} {
    lassign [label_box cmp $net] x1 y1 - y2
    lassign [at xcmp [expr {$edge - 1.5}] $y1] xa ya
    lassign [at xcmp [expr {$x1 + 0.3}] $y2] xb yb
    rect m1 $xa $ya $xb $yb
    lappend $list [list $net {*}[at xcmp [expr {$edge - 1.0}] [expr {($y1 + $y2) / 2.0}]] m1]
}

# ports at the lower edge
foreach {net use x} {INP xi1_xsc -30 INN xi1_xsc 30 VREFP xdac 1.25 VREFN xdac 6.25} {
    lappend below [list $net [lindex [at $use $x 0] 0] $port_low m3]
}

# channel under the row; columns cross the summing nodes under grounded plates
set sum_nets {xi1.sump xi1.sumn xi2.sump xi2.sumn}
set band [list $under_row [expr {$under_row - 3 * $under_pitch}] [spans_of $sum_nets $below]]
set bottom_tracks [channel $under_row -1 $under_pitch m4 $under_entries $below [list $band]]

# pins of the channel over the row
# clkgen (upside down): outputs on metal2, inputs and supplies on spines
foreach net {PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC} {
    lappend above [track_pin xclk $net $net]
}
foreach net {CLK PD VDD VSS} {
    lappend above [spine_pin xclk $net $net low]
}
lappend above [spine_pin xbias PD PD high]
foreach {net label} {CKC CLK RUN RUN Q Q QB QB} {
    lappend above [spine_pin xcmp $net $label high]
}

# OTA phase ports: metal2 tracks entered from the west in metal4 over the
# spines, from risers beside the OTA; RUN on its spine
proc ota_entry {use net dx dy xr} {
    lassign $::placed($use) cell
    lassign [port_point $cell $net] - y
    lassign [at $use $dx $y] x y
    set ye [expr {$y + $dy}]
    via via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $ye) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ye) + 0.2}]
    via via3 $x $ye
    rect m4 [expr {$xr - 0.2}] [expr {$ye - 0.2}] [expr {$x + 0.2}] [expr {$ye + 0.2}]
    lappend ::above [list $net $xr $ye m4]
}
foreach {use x_ota} [list xi1_xota $x_ota1 xi2_xota $x_ota2] {
    set xr [expr {$x_ota - 1.5}]
    ota_entry $use PH1 1.0 -1.2 $xr
    ota_entry $use PH2 4.0 1.3 [expr {$xr - 1.0}]
    ota_entry $use PH1B 1.0 -1.5 [expr {$xr - 2.0}]
    ota_entry $use PH2B 5.0 1.5 [expr {$xr - 3.0}]
    lassign [label_box [lindex $placed($use) 0] RUN] x1 y1 x2 y2
    lassign [at $use [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] x y
    via via3 $x $y
    rect m4 [expr {$xr - 4.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend above [list RUN [expr {$xr - 4.0}] $y m4]
}

# capacitor cells' control buses out east on metal2 to their risers, a
# grounded column between the cell and the risers
foreach {use cell east nets} {
    xi1_xsc int1_sc 31.5 {PH1 PH1E PH2E RUNB RUN PH2EB PH1EB PH1B}
    xi2_xsc int2_sc 37.5 {PH1 PH2 PH1E PH2E RUNB RUN PH2EB PH1EB PH2B PH1B}
} {
    set first [expr {[lindex [extent $cell] 2] + 2.5}]
    set k 0
    foreach net $nets {
        lassign [port_point $cell $net] - y
        lassign [at $use [expr {$east - 0.5}] $y] x1 y
        set xr [lindex [at $use [expr {$first + $k}] 0] 0]
        rect m2 $x1 [expr {$y - 0.2}] [expr {$xr + 0.2}] [expr {$y + 0.2}]
        lappend above [list $net $xr $y m2]
        incr k
    }
    set xs [lindex [at $use [expr {$first - 1.3}] 0] 0]
    set ground [lindex [dict get $bottom_tracks VSS] 0]
    column VSS $xs $ground $over_row
    via via3 $xs $ground
    via via3 $xs $over_row
}

# dac control lines out west on metal2 to their risers
set k 0
foreach {net label} {Q D QB DB PH1 PH1 PH1B PH1B PH2 PH2 PH2B PH2B} {
    lassign [port_point dac $label] - y
    lassign [at xdac -2.0 $y] x2 y
    set xr [expr {$x_dac - 6.8 + $k}]
    rect m2 [expr {$xr - 0.2}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend above [list $net $xr $y m2]
    incr k
}

# drivers: ports at the cell's lower edge
foreach {name x y} $port_ends(dsm_core_drv) {
    lappend above [list $name {*}[at xdrv $x $y] m3]
}

# ports at the upper edge, over the columns of clkgen, bias and the drivers
foreach net {CLK PD RQ BS RUN} {
    set x [lindex [lsearch -inline -index 0 $above $net] 1]
    lappend above [list $net $x $port_high m3]
}

set top_tracks [channel $over_row 1 $over_pitch m2 $over_entries $above]

check_columns

# ports on the edges and rings, inner nets that decks read on their tracks
foreach {net} {INP INN VREFP VREFN} {
    set x [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 2 $below $port_low] $net] 1]
    tag $net m3 [expr {$x - 0.2}] [lindex $vss_box 1] [expr {$x + 0.2}] [expr {$port_low + 0.4}]
}
foreach {net} {CLK PD RQ BS RUN} {
    set x [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 2 $above $port_high] $net] 1]
    tag $net m3 [expr {$x - 0.2}] [expr {$port_high - 0.4}] [expr {$x + 0.2}] [lindex $vss_box 3]
}
lassign $vdd_box x1 - - y2
tag VDD m4 [expr {$x1 + 10.0}] [expr {$y2 - $ring_w}] [expr {$x1 + 11.0}] $y2
lassign $vss_box x1 - - y2
tag VSS m4 [expr {$x1 + 10.0}] [expr {$y2 - $ring_w}] [expr {$x1 + 11.0}] $y2

foreach {tracks pins layer names} [list \
    $bottom_tracks $below m4 {Y1P Y1N Y2P Y2N S1P S1N D2P D2N VCM VOCM IB1 IB2 xi1.sump xi1.sumn xi2.sump xi2.sumn} \
    $top_tracks $above m2 {PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUNB CKC Q QB}] {
    foreach net $names {
        set y [dict get $tracks $net]
        set x [tcl::mathfunc::min {*}[lmap pin $pins {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}]]
        tag $net $layer [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    }
}

# OTA nodes that decks read: a patch on each spine
foreach {use int} {xi1_xota xi1 xi2_xota xi2} {
    foreach label {tail fp fn sp sn cms cmc vbcm} {
        lassign [label_box [lindex $placed($use) 0] $label] x1 y1 x2 y2
        lassign [at $use [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] x y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
        tag $int.xota.$label m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    }
}
check_labels dsm_core $core_ports {}

# write
report_size dsm_core
write_gds dsm_core
quit -noprompt
