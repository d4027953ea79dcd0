# dac layout

source layout/draw.tcl
drc off

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/dac.gds

set ports {D DB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS}

# device cells from the kit's generators, with their guard rings; keep each
# cell's ring (li) and diffusion extents
internal_grid
array set generator {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt}
proc device_cell {kind w l} {
    set name "dac_${kind}_[string map {. p} $w]_[string map {. p} $l]"
    if {[info exists ::ring($name)]} {return $name}
    ringed_fet $name $::generator($kind) $w $l
    set ::ring($name) [bbox_of li]
    set ::diffusion($name) [bbox_of [expr {[string index $kind 0] eq "n" ? "ndiff" : "pdiff"}]]
    return $name
}

# columns, left to right: an NMOS under a PMOS, each {left gate right kind w l}
# The eight reference switches are mirrored about the middle, VREFP and VREFN
# swapped, so that each plate of a pair sees the same enables, stubs and
# crossings. The decode sits in the middle, whose two ends differ: face it with
# the VCM lines, two pitches away, so that no plate line runs beside it.
proc tg {left right en enb} {
    return [list [list $left $en $right nlvt 4 0.15] [list $left $enb $right plvt 8 0.35]]
}

# P-side switches
set p_side [list \
    [tg D2P VREFP ENP ENPB] \
    [tg VREFP S1P ENP ENPB] \
    [tg S1P VREFN ENN ENNB] \
    [tg VREFN D2P ENN ENNB] \
    [tg D2P VCM PH1 PH1B] \
]

# decode: NAND to ENPB, NAND to ENNB, NOR to ENP, NOR to ENN
set decode {
    {{ENPB PH2 NA1 n 2 0.15} {VDD PH2 ENPB p 2 0.15}}
    {{NA1 D VSS n 2 0.15} {ENPB D VDD p 2 0.15}}
    {{VSS DB NB1 n 2 0.15} {VDD DB ENNB p 2 0.15}}
    {{NB1 PH2 ENNB n 2 0.15} {ENNB PH2 VDD p 2 0.15}}
    gap
    {{VSS DB ENP n 1 0.15} {ENP DB NC1 p 4 0.15}}
    {{ENP PH2B VSS n 1 0.15} {NC1 PH2B VDD p 4 0.15}}
    {{VSS PH2B ENN n 1 0.15} {VDD PH2B ND1 p 4 0.15}}
    {{ENN D VSS n 1 0.15} {ND1 D ENN p 4 0.15}}
}

# N-side switches, the mirror image
set n_side [list \
    [tg VCM D2N PH1 PH1B] \
    [tg D2N VREFP ENN ENNB] \
    [tg VREFP S1N ENN ENNB] \
    [tg S1N VREFN ENP ENPB] \
    [tg VREFN D2N ENP ENPB] \
]
set columns [concat $p_side {gap gap} $decode {gap gap} $n_side]

# column pitch: the m3 line of a net runs midway between two columns
set pitch 2.5

# control bus between the rows, bottom to top: NMOS gates only, the decode's
# inputs (both gates), PMOS gates only, so that no NMOS gate stub meets a PMOS one
set bus_order {PH1 ENN ENP D DB PH2 PH2B ENPB ENNB PH1B}
# pin tracks over the PMOS row, bottom to top; a plate's line stops at the
# lowest track it needs, so S1P never crosses D2P's track
set track_order {S1 D2 VCM VREFN VREFP}
array set track_of {S1P S1 S1N S1 D2P D2 D2N D2 VCM VCM VREFN VREFN VREFP VREFP}

# column positions and device cells
set x 0.0
set placed {}
foreach column $columns {
    if {$column eq "gap"} {
        set x [expr {$x + $pitch}]
        continue
    }
    lassign $column nmos pmos
    lappend placed [list $x [device_cell {*}[lrange $nmos 3 5]] $nmos [device_cell {*}[lrange $pmos 3 5]] $pmos]
    set x [expr {$x + $pitch}]
}
set x_left [expr {[lindex $placed 0 0] - $pitch}]
set x_right [expr {[lindex $placed end 0] + $pitch}]
puts "dac: [llength $placed] columns, [array size ring] device cells"
load dac -silent

# rows: NMOS rings on y = 0, PMOS rings under a common top, bus between
set n_top 0.0
set p_height 0.0
foreach column $placed {
    lassign $column x ncell nmos pcell pmos
    lassign $ring($ncell) rx1 ry1 rx2 ry2
    set n_top [expr {max($n_top, $ry2 - $ry1)}]
    lassign $ring($pcell) rx1 ry1 rx2 ry2
    set p_height [expr {max($p_height, $ry2 - $ry1)}]
}
set bus_y0 [expr {$n_top + 0.5}]
proc bus_y {name} {return [expr {$::bus_y0 + [lsearch $::bus_order $name] * 0.8 + 0.2}]}
set p_bottom [expr {[bus_y [lindex $bus_order end]] + 0.7}]
set p_top [expr {$p_bottom + $p_height}]
proc track_y {name} {return [expr {$::p_top + 1.2 + [lsearch $::track_order $::track_of($name)] * 0.8}]}

# devices: stubs from the source and drain strips to the lines midway to the
# neighbours, gates to the bus, supplies straight to the rails
set lines {}
set gate_stubs {}
foreach column $placed {
    lassign $column x ncell nmos pcell pmos
    foreach row {n p} cell [list $ncell $pcell] device [list $nmos $pmos] {
        lassign $device left gate right kind w l
        lassign $ring($cell) rx1 ry1 rx2 ry2
        lassign $diffusion($cell) dx1 dy1 dx2 dy2
        set oy [expr {$row eq "n" ? -$ry1 : $p_top - $ry2}]
        place $cell $x $oy
        set dy1 [expr {$oy + $dy1}]
        set dy2 [expr {$oy + $dy2}]
        set ym [expr {($dy1 + $dy2) / 2.0}]
        set strip [expr {$l / 2.0 + 0.145}]

        # Tie the ring on its rail edge.
        set edge [expr {$row eq "n" ? 0.0 : $p_top - 0.17}]
        rect mcon [expr {$x - 0.5}] $edge [expr {$x + 0.5}] [expr {$edge + 0.17}]

        foreach side {-1 1} net [list $left $right] {
            set xs [expr {$x + $side * $strip}]
            if {$net in {VSS VDD}} {
                if {$row eq "n"} {
                    rect m1 [expr {$xs - 0.115}] 0.2 [expr {$xs + 0.115}] [expr {$dy1 + 0.05}]
                } else {
                    rect m1 [expr {$xs - 0.115}] [expr {$dy2 - 0.05}] [expr {$xs + 0.115}] [expr {$p_top - 0.2}]
                }
                continue
            }
            set xl [expr {$x + $side * $pitch / 2.0}]
            strip_to_line $xs $ym $xl
            dict lappend lines [list [format %.3f $xl] $net] $ym
        }

        # gate stub to the bus
        set gy [expr {$row eq "n" ? $dy2 + 0.16 : $dy1 - 0.205}]
        dict lappend gate_stubs [list [format %.3f $x] $gate] $gy
    }
}

# gate stubs in metal1, one via onto the bus line
dict for {key ys} $gate_stubs {
    lassign $key x gate
    set yb [bus_y $gate]
    set ys [concat $ys $yb]
    rect m1 [expr {$x - 0.145}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.145}] [tcl::mathfunc::max {*}$ys]
    via via1 $x $yb
}

# lines in metal3: from the stubs to the net's bus line or pin track
set segments {}
dict for {key ys} $lines {
    lassign $key x net
    set ends $ys
    if {$net in $bus_order} {
        lappend ends [bus_y $net]
    } elseif {[info exists track_of($net)]} {
        lappend ends [track_y $net]
    }
    set y1 [tcl::mathfunc::min {*}$ends]
    set y2 [tcl::mathfunc::max {*}$ends]
    # Skip a net whose stubs meet at one height: they join in metal2.
    if {$y1 == $y2} continue
    foreach y [lsort -unique -real $ends] {via via2 $x $y}
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    lappend segments [list $x $y1 $y2 $net]
    if {[info exists track_of($net)]} {dict lappend track_x $net $x}
}

# Check that no two nets share a line where their segments meet.
foreach a $segments {
    foreach b $segments {
        lassign $a xa a1 a2 na
        lassign $b xb b1 b2 nb
        if {$na ne $nb && $xa == $xb && $a1 < $b2 + 0.7 && $b1 < $a2 + 0.7} {
            fail "dac: lines of $na and $nb meet at x = $xa"
        }
    }
}
puts "dac: [llength $segments] metal3 lines"

# control bus across the cell, labelled at the left end
set labelled {}
foreach name $bus_order {
    set y [bus_y $name]
    rect m2 $x_left [expr {$y - 0.2}] $x_right [expr {$y + 0.2}]
    pin $name m2 $x_left [expr {$y - 0.2}] [expr {$x_left + 0.4}] [expr {$y + 0.2}] $ports
}

# pin tracks, each from its first line to its last
dict for {net xs} $track_x {
    set y [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    pin $net m2 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.4}] [expr {$y + 0.2}] $ports
}

# rails, n-well over the PMOS row
set rail_x1 [expr {$x_left + 0.3}]
set rail_x2 [expr {$x_right - 0.3}]
rect m1 $rail_x1 -0.585 $rail_x2 0.235
pin VSS m1 $rail_x1 -0.585 [expr {$rail_x1 + 0.4}] 0.235 $ports
rect m1 $rail_x1 [expr {$p_top - 0.235}] $rail_x2 [expr {$p_top + 0.585}]
pin VDD m1 $rail_x1 [expr {$p_top - 0.235}] [expr {$rail_x1 + 0.4}] [expr {$p_top + 0.585}] $ports
rect nwell [expr {[lindex $placed 0 0] - 1.155}] [expr {$p_bottom - 0.18}] \
    [expr {[lindex $placed end 0] + 1.155}] [expr {$p_top + 0.18}]

# every port labelled
check_labels dac $ports {}

# write
report_size dac
write_gds dac
quit -noprompt
