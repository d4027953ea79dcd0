# int1_sc layout

source layout/sc.tcl
drc off
internal_grid

set ports {XP XN S1P S1N VCM SUMP SUMN OUTP OUTN PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS}

# device cells from the kit's generators
load int1_sc_mim -silent
draw_device cap_mim_m3_1 {w 15.66 l 15.66}
tg_cells int1_sc

load int1_sc -silent

# unit geometry about the generator's origin
set capm_dx -0.73
set top_x1 -8.365
set top_x2 6.905
set top_h 7.635
set strip_x1 8.26
set strip_x2 8.74
set strip_h 7.97
set m3_x 8.76
set m3_y 8.03

# array: 8 x 6 units, the outer ring dummies
# Space the rows so that every metal3 of another net stays 1.34 um from a capm
# (capm.11) with ten tracks in each channel; px leaves room for a metal4 shield
# between neighbouring units.
set px 19.0
set py 26.0
set pattern {
    {Ci1p Ci1n Ci1p Ci1n Ci1p Ci1n}
    {Ci1n Ci1p Cs1p Cs1n Ci1n Ci1p}
    {Ci1p Ci1n Cs1n Cs1p Ci1p Ci1n}
    {Ci1n Ci1p Ci1n Ci1p Ci1n Ci1p}
}
array set top {Cs1p T1P Cs1n T1N Ci1p SUMP Ci1n SUMN}
array set bottom {Cs1p S1P Cs1n S1N Ci1p OUTP Ci1n OUTN}
# channel slots from the bottom: bottom plates, shield, top plates, guard beside
# the next row; spines from the outside in
array set slot {OUTP 0 OUTN 1 S1P 2 S1N 3 SHIELD 4 T1P 5 T1N 6 SUMP 7 SUMN 8 GUARD 9}
array set spine {S1P -81.0 OUTP -80.0 SUMP -78.0 T1P -77.0 S1N 81.0 OUTN 80.0 SUMN 78.0 T1N 77.0}
set shield_x 79.0

proc unit_x {c} { return [expr {($c - 3.5) * $::px}] }
proc unit_y {r} { return [expr {$r * $::py}] }
proc track_y {r net} { return [expr {[unit_y $r] + 9.2 + $::slot($net) * 0.8}] }

# units
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        place int1_sc_mim [unit_x $c] [unit_y $r]
    }
}

# dummies: plates shorted, ring joined in metal4
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        if {$r > 0 && $r < 5 && $c > 0 && $c < 7} continue
        set x [unit_x $c]
        set y [unit_y $r]
        rect m4 [expr {$x + $top_x2}] [expr {$y - $top_h}] [expr {$x + $strip_x1}] [expr {$y + $top_h}]
        if {($r == 0 || $r == 5) && $c < 7} {
            rect m4 [expr {$x + $strip_x2}] [expr {$y - 1}] [expr {$x + $px + $top_x1}] [expr {$y + 1}]
        }
        if {($c == 0 || $c == 7) && $r < 5} {
            rect m4 [expr {$x - 2}] [expr {$y + $top_h}] [expr {$x + 2}] [expr {$y + $py - $top_h}]
        }
    }
}

# metal4 shields between columns, from the bottom dummy row to the top one
# Shield every unit's bottom-plate strip from its neighbour's top plate, so that
# no unit couples to a plate of another capacitor.
for {set c 0} {$c < 7} {incr c} {
    set x [expr {[unit_x $c] + 9.34}]
    rect m4 $x [unit_y 0] [expr {$x + 0.6}] [unit_y 5]
}

# stubs: top plates down to the channel below, bottom plates up to the channel above
# Keep the top-plate tracks (T1P, SUMP) and the bottom-plate tracks (S1P, OUTP)
# on either side of a grounded track, so that no wire adds capacitance in
# parallel with Cs1 or Ci1 beyond each unit's own.
set centroid [dict create]
for {set a 0} {$a < 4} {incr a} {
    set r [expr {$a + 1}]
    set y [unit_y $r]
    for {set k 0} {$k < 6} {incr k} {
        set cap [lindex $pattern $a $k]
        set x [unit_x [expr {$k + 1}]]
        dict lappend centroid $cap [list [expr {$x + $capm_dx}] $y]

        set net $top($cap)
        set xs [expr {$x + $capm_dx}]
        set yt [track_y [expr {$r - 1}] $net]
        rect m4 [expr {$xs - 0.2}] $yt [expr {$xs + 0.2}] [expr {$y - $top_h + 0.1}]
        via via3 $xs [expr {$yt + 0.2}]
        lappend reach([expr {$r - 1}],$net) $xs

        set net $bottom($cap)
        set xs [expr {$x + ($strip_x1 + $strip_x2) / 2.0}]
        set yt [track_y $r $net]
        rect m4 [expr {$x + $strip_x1}] [expr {$y + $strip_h - 0.1}] [expr {$x + $strip_x2}] [expr {$yt + 0.4}]
        via via3 $xs [expr {$yt + 0.2}]
        lappend reach($r,$net) $xs
    }
}

# junction rows under the array, top plates above the shield, bottom plates below
array set jrow {T1P 0 SUMP 1 SHIELD 2 OUTP 3 S1P 4 XP 5 VCM 6 T1N 0 SUMN 1 OUTN 3 S1N 4 XN 5}
proc junction_y {net} { return [expr {-9.8 - $::jrow($net) * 0.8}] }

# tracks in metal3, each from its spine to its farthest unit
foreach key [array names reach] {
    lassign [split $key ,] r net
    set yt [track_y $r $net]
    set xsp $spine($net)
    set xs [concat $reach($key) $xsp]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $yt [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.4}]
    via via3 $xsp [expr {$yt + 0.2}]
    if {![info exists spine_top($net)] || $yt > $spine_top($net)} {
        set spine_top($net) $yt
    }
}

# spines in metal4 down to the junction rows
foreach net [array names spine] {
    set xsp $spine($net)
    set yj [junction_y $net]
    rect m4 [expr {$xsp - 0.2}] $yj [expr {$xsp + 0.2}] [expr {$spine_top($net) + 0.4}]
    via via3 $xsp [expr {$yj + 0.2}]
    lappend feed($net) $xsp
}

# grounded tracks in every channel, on a shield spine at each side
set yj [junction_y SHIELD]
foreach xsp [list -$shield_x $shield_x] {
    rect m4 [expr {$xsp - 0.2}] $yj [expr {$xsp + 0.2}] [expr {[track_y 4 GUARD] + 0.4}]
    via via3 $xsp [expr {$yj + 0.2}]
    for {set r 0} {$r < 5} {incr r} {
        foreach net {SHIELD GUARD} {
            via via3 $xsp [expr {[track_y $r $net] + 0.2}]
        }
    }
}
for {set r 0} {$r < 5} {incr r} {
    foreach net {SHIELD GUARD} {
        set yt [track_y $r $net]
        rect m3 [expr {-$shield_x - 0.2}] $yt [expr {$shield_x + 0.2}] [expr {$yt + 0.4}]
    }
}

# switches: NMOS row, control bus, PMOS row
set yn -35.8
set yp -21.3
set yt -15.4
array set busline {PH1 0 PH1E 1 PH2E 2 RUNB 3 RUN 4 PH2EB 5 PH1EB 6 PH1B 7}
proc bus_y {name} { return [expr {$::yn + 3.2 + $::busline($name) * 0.8}] }

set switches {
    {-14 SUMP OUTP RUNB RUN}
    {-19 T1P SUMP PH2E PH2EB}
    {-24 T1P VCM PH1E PH1EB}
    {-29 XP S1P PH1 PH1B}
    {14 SUMN OUTN RUNB RUN}
    {19 T1N SUMN PH2E PH2EB}
    {24 T1N VCM PH1E PH1EB}
    {29 XN S1N PH1 PH1B}
}

foreach sw $switches {
    lassign $sw x net_a net_b en enb
    set s [expr {$x < 0 ? 1 : -1}]
    set lines [tg_switch int1_sc $x $s $en $enb $yn $yp $yt]

    # lines up to the junction rows in metal4
    foreach net [list $net_a $net_b] xl $lines {
        via via3 $xl $yt
        set yj [junction_y $net]
        rect m4 [expr {$xl - 0.2}] [expr {$yt - 0.2}] [expr {$xl + 0.2}] [expr {$yj + 0.4}]
        via via3 $xl [expr {$yj + 0.2}]
        lappend feed($net) $xl
    }
}

# junction tracks in metal3
set feed(XP) [concat $feed(XP) -82.0]
set feed(XN) [concat $feed(XN) 82.0]
set feed(SHIELD) {-84.0 84.0}
foreach net [array names feed] {
    set yj [junction_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$feed($net)] - 0.2}] $yj [expr {[tcl::mathfunc::max {*}$feed($net)] + 0.2}] [expr {$yj + 0.4}]
}

# control bus, rails
foreach name [array names busline] {
    rect m2 -31.5 [bus_y $name] 31.5 [expr {[bus_y $name] + 0.4}]
}
rect m1 -84.5 [expr {$yn - 3.3}] 84.5 [expr {$yn - 2.48}]
rect m1 -31.5 [expr {$yp + 4.505}] 31.5 [expr {$yp + 5.3}]

# dummy ring and shields to VSS along both edges
set yv [expr {$yn - 2.89}]
set ytop [unit_y 5]
foreach {xv xd} [list -84.0 [expr {[unit_x 0] + $top_x1 + 0.5}] 84.0 [expr {[unit_x 7] + ($strip_x1 + $strip_x2) / 2.0}]] {
    via via1 $xv $yv
    rect m2 [expr {$xv - 0.2}] $yv [expr {$xv + 0.2}] [expr {$yv + 0.8}]
    via via2 $xv [expr {$yv + 0.8}]
    rect m3 [expr {$xv - 0.2}] [expr {$yv + 0.8}] [expr {$xv + 0.2}] [expr {$yv + 1.6}]
    via via3 $xv [expr {$yv + 1.6}]
    rect m4 [expr {$xv - 0.2}] [expr {$yv + 1.6}] [expr {$xv + 0.2}] [expr {$ytop + 0.5}]
    rect m4 [expr {min($xv, $xd) - 0.2}] [expr {$ytop - 0.5}] [expr {max($xv, $xd) + 0.2}] [expr {$ytop + 0.5}]
    via via3 $xv [expr {[junction_y SHIELD] + 0.2}]
}

# inner nets and ports
foreach net {T1P T1N XP XN S1P S1N VCM SUMP SUMN OUTP OUTN} {
    set yj [junction_y $net]
    set xp [expr {$net eq "VCM" ? 0.0 : [lindex $feed($net) end]}]
    pin $net m3 [expr {$xp - 0.2}] $yj [expr {$xp + 0.2}] [expr {$yj + 0.4}] $ports
}
foreach name {PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB} {
    pin $name m2 -31.5 [bus_y $name] -31.1 [expr {[bus_y $name] + 0.4}] $ports
}
pin VDD m1 -31.5 [expr {$yp + 4.505}] -31.1 [expr {$yp + 5.3}] $ports
pin VSS m1 -84.5 [expr {$yn - 3.3}] -84.1 [expr {$yn - 2.48}] $ports

# centroid offsets from the array centre
set xc [expr {[unit_x 0] + $capm_dx + 3.5 * $px}]
set yc [expr {[unit_y 0] + 2.5 * $py}]
centroids int1_sc $centroid {Cs1p Cs1n Ci1p Ci1n} $xc $yc $px $py
puts [format "array %.2f x %.2f um" [expr {7 * $px + 2 * $m3_x}] [expr {5 * $py + 2 * $m3_y}]]

# write
report_size int1_sc
write_gds int1_sc
quit -noprompt
