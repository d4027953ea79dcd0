# bias layout

# sizes (um), as in cells/bias.spice
array set size {
    XMN1   {w 4    l 2}     XMN2A  {w 4    l 2}     XMN2B  {w 4    l 2}
    XMN2C  {w 4    l 2}     XMN2D  {w 4    l 2}     NDUM   {w 4    l 2}
    XMP3   {w 4    l 4}     XMP4   {w 4    l 4}     PDUM   {w 4    l 4}
    XMO1A  {w 4    l 4}     XMO1B  {w 4    l 4}     XMO1C  {w 4    l 4}     XMO1D  {w 4    l 4}
    XMO2A  {w 4    l 4}     XMO2B  {w 4    l 4}     XMO2C  {w 4    l 4}     XMO2D  {w 4    l 4}
    XMSP1  {w 0.55 l 20}    XMSP2  {w 0.55 l 20}
    XMSD   {w 2    l 1}     XMSI   {w 1    l 1}
    XMSX   {w 0.5  l 0.15}  XMNI   {w 0.5  l 0.15}  XMNPD  {w 1    l 0.15}
    XMPI   {w 1    l 0.15}  XMPPD  {w 1    l 0.15}
    XRB    {w 1.41 l 105}
    XRS    {w 1.41 l 20.5}
    XCCM   {w 16   l 16}    XCOCM  {w 16   l 16}
}

# connections: drain gate source; a resistor's bottom and top heads; a capacitor's top and bottom plates
array set net {
    XMN1  {NG NG VSS}     XMN2A {PG NG NR}      XMN2B {PG NG NR}
    XMN2C {PG NG NR}      XMN2D {PG NG NR}      NDUM  {VSS VSS VSS}
    XMP3  {NG PG VDD}     XMP4  {PG PG VDD}     PDUM  {VDD VDD VDD}
    XMO1A {IB1 PG VDD}    XMO1B {IB1 PG VDD}    XMO1C {IB1 PG VDD}    XMO1D {IB1 PG VDD}
    XMO2A {IB2 PG VDD}    XMO2B {IB2 PG VDD}    XMO2C {IB2 PG VDD}    XMO2D {IB2 PG VDD}
    XMSP1 {XS PD VDD}     XMSP2 {X PD XS}
    XMSD  {X NG VSS}      XMSI  {PG X NG}
    XMSX  {X PD VSS}      XMNI  {PDB PD VSS}    XMNPD {NG PD VSS}
    XMPI  {PDB PD VDD}    XMPPD {PG PDB VDD}
    XRB   {VSS NR}
    XCCM  {VCM VSS}       XCOCM {VOCM VSS}
}
set ports {VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM}

# reference string, left to right, with a dummy unit at each end; units
# joined head to head, so every unit has two equal heads
set string {
    {VSS VSS} {VREFP S1} {S2 S1} {S2 S3} {S4 S3} {S4 VCM}
    {S6 VCM} {S6 VOCM} {S8 VOCM} {S8 S9} {VREFN S9} {VSS VSS}
}

# RB folded into five legs, to the height of the string
set rb_legs 5

# routing pitches (um)
set track_pitch 0.56
set spine_pitch 0.8
set channel_margin 0.5

# generators and gate-contact heights of each kind of device
array set generator {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt}
array set gate_contact {n 0.275 p 0.32 plvt 0.32}

# rows, bottom to top: tap kind, gap between islands (um), then islands
# Put MN1 between the halves of MN2, so that their centroids coincide. Put the
# mirror units in two rows, each output's four units on the corners of a
# rectangle about the middle and MP3 over MP4 in the middle. Close each end of
# a unit row with a dummy. Keep the capacitors 2 um apart (capm.11).
set rows {
    {p 0.8 {string} {rb XRB}}
    {p 0.8 {mos n NDUM} {mos n XMN2A} {mos n XMN2B} {mos n XMN1} {mos n XMN2C} {mos n XMN2D} {mos n NDUM}
       {mos n XMSD} {mos n XMSI} {mos n XMNPD} {mos n XMSX} {mos n XMNI}}
    {n 0.8 {mos plvt PDUM} {mos plvt XMO1A} {mos plvt XMO2A} {mos plvt XMP3} {mos plvt XMO1B} {mos plvt XMO2B} {mos plvt PDUM}}
    {n 0.8 {mos plvt PDUM} {mos plvt XMO2C} {mos plvt XMO1C} {mos plvt XMP4} {mos plvt XMO2D} {mos plvt XMO1D} {mos plvt PDUM}}
    {n 0.8 {mos p {XMSP1 XMSP2}} {mos p XMPI} {mos p XMPPD}}
    {- 2.0 {cap XCCM right} {cap XCOCM left}}
}

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/bias.gds

# unit conversion to Magic's internal grid
snap internal
box values 0 0 1um 1um
set grid [lindex [box values] 2]
proc g {x} {return [expr {round($x * $::grid)}]}
proc um {x} {return [expr {double($x) / $::grid}]}

proc param {device key} {
    return [dict get $::size($device) $key]
}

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

# island cells: geometry, terminals and extra paint, relative to the cell origin
set cell_count 0
proc new_cell {} {
    incr ::cell_count
    set name "bias_dev$::cell_count"
    load $name -silent
    box values 0 0 0 0
    return $name
}

# diffusion nets along a finger list, from the first finger's source
proc walk {fingers} {
    set diffusions [list [lindex $::net([lindex $fingers 0]) 2]]
    foreach device $fingers {
        lassign $::net($device) drain gate source
        set here [lindex $diffusions end]
        if {$here eq $source} {
            lappend diffusions $drain
        } elseif {$here eq $drain} {
            lappend diffusions $source
        } else {
            puts stderr "bias: $device shares no diffusion with its neighbour"
            exit 1
        }
    }
    return $diffusions
}

proc mos_island {kind fingers} {
    set cell [new_cell]
    set w [param [lindex $fingers 0] w]
    set l [param [lindex $fingers 0] l]
    set nf [llength $fingers]
    set diffusions [walk $fingers]
    set parameters [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    set generate sky130::sky130_fd_pr__$::generator($kind)
    ${generate}_draw [dict merge [${generate}_defaults] $parameters]
    set diff_layer [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    lassign [bbox_of $diff_layer] dx1 dy1 dx2 dy2
    set pitch [expr {$l + 0.29}]
    set terms {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx1 + 0.145 + $k * $pitch}]
        lappend terms [list [lindex $diffusions $k] $x $dy1 down m1 0.23]
    }

    # Join the gate pads of the fingers, which share one gate.
    set pad_y [expr {$dy2 + $::gate_contact($kind)}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set x1 [expr {$dx1 + 0.145 + 0.5 * $pitch}]
    set x2 [expr {$dx1 + 0.145 + ($nf - 0.5) * $pitch}]
    set shapes [list [list m1 [expr {$x1 - $pad_half}] [expr {$pad_y - 0.115}] \
                          [expr {$x2 + $pad_half}] [expr {$pad_y + 0.115}]]]
    lappend terms [list [lindex $::net([lindex $fingers 0]) 1] $x1 $pad_y up m1 0.26]
    return [list $cell $terms $shapes]
}

# Draw the string as one generator array, so that every unit has the same
# neighbours, heads and implant edges.
proc string_island {} {
    set cell [new_cell]
    set count [llength $::string]
    set w [param XRS w]
    set parameters [dict create w $w l [param XRS l] nx $count guard 0]
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] $parameters]
    lassign [bbox_of m1] x1 y1 x2 y2
    set head_width 1.31
    set pitch [expr {($x2 - $x1 - $head_width) / ($count - 1)}]
    set terms {}
    set k 0
    foreach unit $::string {
        lassign $unit bottom top
        set x [expr {$x1 + $head_width / 2.0 + $k * $pitch}]
        lappend terms [list $bottom $x $y1 down m1 0.25] [list $top $x $y2 up m1 0.25]
        incr k
    }
    puts [format "bias: string of %d units at a %.3f um pitch" $count $pitch]
    return [list $cell $terms {}]
}

# RB: one device, folded, with heads like those of a string unit
proc rb_island {device} {
    lassign $::net($device) bottom top
    set cell [new_cell]
    set legs $::rb_legs
    set w [param $device w]
    # Lengthen the legs by what Magic's extraction takes off at each bend
    # (0.625 um), so that the extracted length equals l.
    set leg [expr {([param $device l] + ($legs - 1) * 0.625) / $legs}]
    set parameters [dict create w $w l $leg nx $legs snake 1 guard 0]
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] $parameters]
    select top cell
    lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
    set head [expr {[lindex [bbox_of xhrpoly] 1] - $y1}]

    # Put metal1 on both heads, as the generator does on a straight unit.
    foreach {hx1 hy1 hy2} [list $x1 $y1 [expr {$y1 + $head}] [expr {$x2 - $w}] [expr {$y2 - $head}] $y2] {
        rect mcon [expr {$hx1 + 0.08}] [expr {$hy1 + 0.09}] [expr {$hx1 + $w - 0.08}] [expr {$hy2 - 0.09}]
        rect m1 [expr {$hx1 + 0.05}] [expr {$hy1 + 0.025}] [expr {$hx1 + $w - 0.05}] [expr {$hy2 - 0.03}]
    }
    set terms [list [list $bottom [expr {$x1 + $w / 2.0}] [expr {$y1 + 0.025}] down m1 0.25] \
                    [list $top [expr {$x2 - $w / 2.0}] [expr {$y2 - 0.03}] up m1 0.25]]
    return [list $cell $terms {}]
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
    return [list $cell $terms $shapes]
}

# draw every island cell
set row_islands {}
set drawn {}
foreach row $rows {
    set islands {}
    foreach group [lrange $row 2 end] {
        lassign $group type kind fingers
        switch $type {
            mos    {lappend islands [mos_island $kind $fingers]; lappend drawn {*}$fingers}
            string {lappend islands [string_island]}
            rb     {lappend islands [rb_island $kind]; lappend drawn $kind}
            cap    {lappend islands [cap_island $kind $fingers]; lappend drawn $kind}
        }
    }
    lappend row_islands [list [lindex $row 0] [lindex $row 1] $islands]
}
puts "bias: drew $cell_count device cells"

# check that every device is drawn once
foreach device [array names net] {
    set count [llength [lsearch -all $drawn $device]]
    if {$device ni {NDUM PDUM} && $count != 1} {
        puts stderr "bias: $device drawn $count times"
        exit 1
    }
}

# place rows bottom to top, with a tap strip and a track channel under each row
load bias -silent
set rows_x 0.0
set y 0.0
set rows_right 0.0
set channels {}
set taps {}
set well_rows {}
foreach row $row_islands {
    lassign $row tap gap islands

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
    set base [expr {$y + 2 * $channel_margin + [llength $below] * $track_pitch}]
    set x $rows_x
    set top $base
    set terms_down {}
    set terms_up {}
    set last ""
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
        load bias -silent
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
        set x [expr {$x + $bx2 - $bx1 + $gap}]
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
puts "bias: placed [llength $rows] rows, [llength $channels] track channels"

# nets that leave their channel get a metal3 spine left of the rows
set seen {}
foreach channel $channels {
    foreach name [lindex $channel 2] {dict incr seen $name}
}
set spine_nets {VSS VDD}
foreach name [dict keys $seen] {
    if {[dict get $seen $name] > 1 && $name ni $spine_nets} {lappend spine_nets $name}
}
set spine_x {}
set x [expr {$rows_x - 1.5}]
foreach name $spine_nets {
    dict set spine_x $name $x
    dict set spine_low $name 1e9
    dict set spine_high $name -1e9
    set x [expr {$x - $spine_pitch}]
}
puts "bias: [llength $spine_nets] spines"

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

# spines, with labels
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
        puts stderr "bias: port $name has no metal"
        exit 1
    }
}

# write the GDS
select top cell
lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
puts "bias: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
file mkdir build/gds
gds write build/gds/bias.gds
quit -noprompt
