# int2_sc layout

source layout/sc.tcl
drc off
internal_grid

set ports {Y1P Y1N D2P D2N VCM VOCM SUMP SUMN OUTP OUTN PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS}

# device cells from the kit's generators
load int2_sc_mim -silent
draw_device cap_mim_m3_1 {w 6.92 l 6.92}
tg_cells int2_sc

load int2_sc -silent

# unit geometry about the generator's origin: capm, top-plate metal4, bottom-plate
# strip in metal4 on the right, bottom-plate metal3
set capm_dx -0.73
set capm_h 3.46
set top_x1 -3.995
set top_x2 2.535
set top_h 3.265
set strip_x1 3.89
set strip_x2 4.37
set strip_h 3.6
set m3_x 4.39

# array: 9 x 6 units, the outer ring dummies; active rows bottom to top
# Every capacitor's units split between rows so that its centroid lies within a
# fraction of a step of the middle: Cs2 3 + 2, Cd2 1 + 1 crossed, Ci2 4 + 3.
set pattern {
    {Ci2p Ci2n Ci2p Ci2n Ci2p Ci2n Ci2p}
    {Cs2p Cs2n Cd2p Cs2p Cd2n Cs2n Cs2p}
    {Cs2n Cs2p Cd2n Cs2n Cd2p Cs2p Cs2n}
    {Ci2n Ci2p Ci2n Ci2p Ci2n Ci2p Ci2n}
}
array set top {Cs2p T2P Cs2n T2N Cd2p T2P Cd2n T2N Ci2p SUMP Ci2n SUMN}
array set bottom {Cs2p S2P Cs2n S2N Cd2p D2P Cd2n D2N Ci2p OUTP Ci2n OUTN}

# Top plates (quiet nets) reach their tracks on one side of a row, bottom plates
# (driven nets) on the other, so that no stub crosses a track of the other kind.
set top_side {0 up 1 down 2 up 3 down}

# channels between unit rows 0-5, bottom to top, each with a VSS shield track at
# both edges; the channel between the two middle rows holds a track set for each
# of them, so that stubs from above and below never share a column
# Leave a spare slot (-) between the outputs, whose coupling would load ota2 twice
# over in the differential mode, and give each net of a pair a shield beside it
# equally often.
set channels {
    {OUTN - OUTP}
    {SUMP SUMN T2P T2N}
    {S2P D2P D2N S2N S2P D2P D2N S2N}
    {T2P T2N SUMP SUMN}
    {OUTP - OUTN}
}

# pitches (um)
# Keep every metal3 of another net 1.34 um from a capm (capm.11), and the column
# shields 0.6 um from the plates beside them.
set px 10.0
set clear [expr {$capm_h + 1.34 + 0.05}]
set track_pitch 0.8
set spine_pitch 1.2
set shield_x1 4.99
set shield_x2 5.39

# spines in metal4 beside the array, P nets on the left and N nets on the right,
# quiet ones nearest the array and the driven ones beyond a VSS spine
set spine_order {SUMP T2P VSS S2P D2P OUTP}
set spine_first 46.0

proc unit_x {c} { return [expr {($c - 4) * $::px - $::capm_dx}] }
proc track_y {r k} { return [expr {[lindex $::row_y $r] + $::clear + $k * $::track_pitch + 0.2}] }

# row heights from the channels
set row_y {0.0}
foreach channel $channels {
    set span [expr {2 * $clear + ([llength $channel] + 1) * $track_pitch + 0.4}]
    lappend row_y [expr {[lindex $row_y end] + $span}]
}
set xc 0.0
set yc [expr {[lindex $row_y end] / 2.0}]

# spine positions
foreach name $spine_order {
    set k [lsearch $spine_order $name]
    set n [string map {P N} $name]
    set spine([expr {$name eq "VSS" ? "VSS_L" : $name}]) [expr {-$spine_first - $k * $spine_pitch}]
    set spine([expr {$name eq "VSS" ? "VSS_R" : $n}]) [expr {$spine_first + $k * $spine_pitch}]
}

# units
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        place int2_sc_mim [unit_x $c] [lindex $row_y $r]
    }
}

# dummies: plates shorted and tied to the column shields
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        if {$r > 0 && $r < 5 && $c > 0 && $c < 8} continue
        set x [unit_x $c]
        set y [lindex $row_y $r]
        rect m4 [expr {$x + $top_x2}] [expr {$y - $top_h}] [expr {$x + $strip_x1}] [expr {$y + $top_h}]
        if {$c < 8} {
            rect m4 [expr {$x + $strip_x2}] [expr {$y - 1}] [expr {$x + $shield_x1 + 0.1}] [expr {$y + 1}]
        } else {
            rect m4 [expr {$x - $px + $shield_x2 - 0.1}] [expr {$y - 1}] [expr {$x + $top_x1 + 0.1}] [expr {$y + 1}]
        }
    }
}

# Give every unit the same stubs: the top plate's from the middle of its capm,
# the bottom plate's as the strip continued, each to its own track only.
set centroid [dict create]
for {set a 0} {$a < 4} {incr a} {
    set r [expr {$a + 1}]
    set y [lindex $row_y $r]
    set up [expr {[dict get $top_side $a] eq "up"}]
    for {set k 0} {$k < 7} {incr k} {
        set cap [lindex $pattern $a $k]
        set x [unit_x [expr {$k + 1}]]
        set xs [expr {$x + $capm_dx}]
        dict lappend centroid $cap [list $xs $y]

        foreach plate {top bottom} {
            set net [set ${plate}($cap)]
            set toward_up [expr {$plate eq "top" ? $up : !$up}]
            set ch [expr {$toward_up ? $r : $r - 1}]
            set tracks [lindex $channels $ch]
            set index [expr {$toward_up ? [lsearch $tracks $net] : [llength $tracks] - 1 - [lsearch [lreverse $tracks] $net]}]
            set yt [track_y $ch [expr {$index + 1}]]
            if {$plate eq "top"} {
                set x1 [expr {$xs - 0.2}]
                set x2 [expr {$xs + 0.2}]
                set xv $xs
                set edge $top_h
            } else {
                set x1 [expr {$x + $strip_x1}]
                set x2 [expr {$x + $strip_x2}]
                set xv [expr {($x1 + $x2) / 2.0}]
                set edge $strip_h
            }
            if {$toward_up} {
                rect m4 $x1 [expr {$y + $edge - 0.1}] $x2 [expr {$yt + 0.22}]
            } else {
                rect m4 $x1 [expr {$yt - 0.22}] $x2 [expr {$y - $edge + 0.1}]
            }
            via via3 $xv $yt
            lappend reach($ch,$index) $xv
        }
    }
}

# tracks in metal3, each from its spine to its farthest unit
foreach key [array names reach] {
    lassign [split $key ,] ch index
    set net [lindex $channels $ch $index]
    set yt [track_y $ch [expr {$index + 1}]]
    set xs [concat $reach($key) $spine($net)]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.2}]
    via via3 $spine($net) $yt
    if {![info exists spine_top($net)] || $yt > $spine_top($net)} {
        set spine_top($net) $yt
    }
}

# shield tracks at the channel edges, tied to the VSS spines and the column shields
set shield_ys {}
for {set ch 0} {$ch < 5} {incr ch} {
    lappend shield_ys [track_y $ch 0] [track_y $ch [expr {[llength [lindex $channels $ch]] + 1}]]
}
foreach ys $shield_ys {
    rect m3 [expr {$spine(VSS_L) - 0.2}] [expr {$ys - 0.2}] [expr {$spine(VSS_R) + 0.2}] [expr {$ys + 0.2}]
    via via3 $spine(VSS_L) $ys
    via via3 $spine(VSS_R) $ys
    for {set c 0} {$c < 8} {incr c} {
        via via3 [expr {[unit_x $c] + ($shield_x1 + $shield_x2) / 2.0}] $ys
    }
}
set spine_top(VSS_L) [lindex $shield_ys end]
set spine_top(VSS_R) [lindex $shield_ys end]

# column shields in metal4 between the unit columns, through the dummy rows
for {set c 0} {$c < 8} {incr c} {
    set x [unit_x $c]
    rect m4 [expr {$x + $shield_x1}] [expr {[lindex $row_y 0] - $strip_h}] [expr {$x + $shield_x2}] [expr {[lindex $row_y 5] + $strip_h}]
}

# junction rows under the array, quiet nets on top, driven nets below a VSS row
array set jrow {SUMP 0 SUMN 0 T2P 1 T2N 1 VCM 2 VSS 3 VOCM 4 S2P 5 S2N 5 OUTP 6 OUTN 6}
proc junction_y {net} { return [expr {[lindex $::row_y 0] - $::clear - 0.2 - $::jrow($net) * $::track_pitch}] }

# switches: NMOS row, control bus, PMOS row
set yt [expr {[junction_y OUTP] - 0.95}]
set yp [expr {$yt - 5.9}]
set yn [expr {$yp - 16.1}]
set bus_names {PH1 PH2 PH1E PH2E RUNB RUN PH2EB PH1EB PH2B PH1B}
proc bus_y {name} { return [expr {$::yn + 3.2 + [lsearch $::bus_names $name] * 0.8}] }

# Order the switches so that neighbouring lines carry one net or two fixed levels.
set switches {
    {-34 Y1P S2P PH1 PH1B}
    {-29 S2P VOCM PH2 PH2B}
    {-24 VCM T2P PH1E PH1EB}
    {-19 T2P SUMP PH2E PH2EB}
    {-14 SUMP OUTP RUNB RUN}
    {34 Y1N S2N PH1 PH1B}
    {29 S2N VOCM PH2 PH2B}
    {24 VCM T2N PH1E PH1EB}
    {19 T2N SUMN PH2E PH2EB}
    {14 SUMN OUTN RUNB RUN}
}
foreach sw $switches {
    lassign $sw x net_a net_b en enb
    set s [expr {$x < 0 ? 1 : -1}]
    set lines [tg_switch int2_sc $x $s $en $enb $yn $yp $yt]
    foreach net [list $net_a $net_b] xl $lines {
        set line($net,$xl) 1
        if {![info exists jrow($net)]} continue
        set yj [junction_y $net]
        via via3 $xl $yt
        rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.22}] [expr {$xl + 0.2}] [expr {$yj + 0.22}]
        via via3 $xl $yj
        lappend feed($net) $xl
    }
}

# spines down to their junction rows; D2P and D2N end under the array as pins
set spine_bottom [expr {[junction_y OUTP] - 0.8}]
foreach net [array names spine] {
    set xsp $spine($net)
    if {[string match VSS* $net]} {
        set yj [junction_y VSS]
        via via3 $xsp $yj
        lappend feed(VSS) $xsp
        set y1 [expr {$yn - 1.29}]
    } elseif {[info exists jrow($net)]} {
        set yj [junction_y $net]
        via via3 $xsp $yj
        lappend feed($net) $xsp
        set y1 [expr {$yj - 0.22}]
    } else {
        set y1 $spine_bottom
    }
    rect m4 [expr {$xsp - 0.2}] $y1 [expr {$xsp + 0.2}] [expr {$spine_top($net) + 0.22}]
}

# junction rows in metal3
foreach net [array names feed] {
    set yj [junction_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$feed($net)] - 0.2}] [expr {$yj - 0.2}] [expr {[tcl::mathfunc::max {*}$feed($net)] + 0.2}] [expr {$yj + 0.2}]
}

# control bus, rails
set bus_x1 -37.5
set bus_x2 37.5
foreach name $bus_names {
    rect m2 $bus_x1 [bus_y $name] $bus_x2 [expr {[bus_y $name] + 0.4}]
}
set rail_x1 [expr {$spine(VSS_L) - 0.5}]
set rail_x2 [expr {$spine(VSS_R) + 0.5}]
rect m1 $rail_x1 [expr {$yn - 3.3}] $rail_x2 [expr {$yn - 2.48}]
rect m1 $bus_x1 [expr {$yp + 4.505}] $bus_x2 [expr {$yp + 5.3}]

# VSS spines down to the rail
foreach side {VSS_L VSS_R} {
    set xv $spine($side)
    set yv [expr {$yn - 2.89}]
    via via1 $xv $yv
    rect m2 [expr {$xv - 0.2}] $yv [expr {$xv + 0.2}] [expr {$yv + 0.8}]
    via via2 $xv [expr {$yv + 0.8}]
    rect m3 [expr {$xv - 0.2}] [expr {$yv + 0.8}] [expr {$xv + 0.2}] [expr {$yv + 1.6}]
    via via3 $xv [expr {$yv + 1.6}]
}

# ports, in the schematic's order, and the labelled inner nets
foreach net {Y1P Y1N} {
    set xl [lindex [split [lindex [array names line $net,*] 0] ,] 1]
    pin $net m3 [expr {$xl - 0.2}] [expr {$yt - 0.6}] [expr {$xl + 0.2}] [expr {$yt + 0.2}] $ports
}
foreach net {D2P D2N} {
    set xsp $spine($net)
    pin $net m4 [expr {$xsp - 0.2}] $spine_bottom [expr {$xsp + 0.2}] [expr {$spine_bottom + 0.4}] $ports
}
foreach net {VCM VOCM SUMP SUMN OUTP OUTN} {
    set yj [junction_y $net]
    set xs $feed($net)
    set xp [expr {$net in {VCM VOCM} ? 0.0 : ([string index $net end] eq "P" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs])}]
    pin $net m3 [expr {$xp - 0.2}] [expr {$yj - 0.2}] [expr {$xp + 0.2}] [expr {$yj + 0.2}] $ports
}
foreach name {PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB RUN RUNB} {
    pin $name m2 $bus_x1 [bus_y $name] [expr {$bus_x1 + 0.4}] [expr {[bus_y $name] + 0.4}] $ports
}
pin VDD m1 $bus_x1 [expr {$yp + 4.505}] [expr {$bus_x1 + 0.4}] [expr {$yp + 5.3}] $ports
pin VSS m1 $rail_x1 [expr {$yn - 3.3}] [expr {$rail_x1 + 0.4}] [expr {$yn - 2.48}] $ports
foreach net {T2P T2N S2P S2N} {
    set yj [junction_y $net]
    set xp [lindex $feed($net) end]
    pin $net m3 [expr {$xp - 0.2}] [expr {$yj - 0.2}] [expr {$xp + 0.2}] [expr {$yj + 0.2}] $ports
}

# centroid offsets from the array centre
set step_y [expr {[lindex $row_y 2] - [lindex $row_y 1]}]
centroids int2_sc $centroid {Cs2p Cs2n Cd2p Cd2n Ci2p Ci2n} $xc $yc $px $step_y
puts [format "array %.2f x %.2f um" [expr {8 * $px + 2 * $m3_x}] [expr {[lindex $row_y end] + 2 * ($capm_h + 0.2)}]]

# write
report_size int2_sc
write_gds int2_sc
quit -noprompt
