# bias layout

source layout/draw.tcl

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
    XMPI   {w 1    l 0.15}  XMPPD  {w 1    l 0.15}  XMSW   {w 5    l 0.15 m 8}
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
    XMPI  {PDB PD VDD}    XMPPD {PG PDB VDD}    XMSW  {S10 PDB VREFN}
    XRB   {VSS NR}
    XCCM  {VCM VSS}       XCOCM {VOCM VSS}
}
set ports {VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM}

# reference string, left to right, with a dummy unit at each end; units
# joined head to head, so every unit has two equal heads
set string {
    {VSS VSS} {VREFP S1} {S2 S1} {S2 S3} {S4 S3} {S4 VCM}
    {S6 VCM} {S6 VOCM} {S8 VOCM} {S8 S9} {S10 S9} {VSS VSS}
}

# RB folded into five legs, to the height of the string
set rb_legs 5

# routing pitches (um)
set track_pitch 0.56
set spine_pitch 0.8
set channel_margin 0.5

# generators of each kind of device
array set generator {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt}

# rows, bottom to top: tap kind, gap between islands (um), then islands
# Put MN1 between the halves of MN2, so that their centroids coincide. Put the
# mirror units in two rows, each output's four units on the corners of a
# rectangle about the middle and MP3 over MP4 in the middle. Close each end of
# a unit row with a dummy. Put the string switch, the one LVT NMOS, at the end
# of the NMOS row, a finger an island (the generator spaces fingers of
# L = 0.15 um wider than mos_terms takes). Keep the capacitors 2 um apart (capm.11).
set rows {
    {p 0.8 {string} {rb XRB}}
    {p 0.8 {mos n NDUM} {mos n XMN2A} {mos n XMN2B} {mos n XMN1} {mos n XMN2C} {mos n XMN2D} {mos n NDUM}
       {mos n XMSD} {mos n XMSI} {mos n XMNPD} {mos n XMSX} {mos n XMNI}
       {mos nlvt XMSW} {mos nlvt XMSW} {mos nlvt XMSW} {mos nlvt XMSW}
       {mos nlvt XMSW} {mos nlvt XMSW} {mos nlvt XMSW} {mos nlvt XMSW}}
    {n 0.8 {mos plvt PDUM} {mos plvt XMO1A} {mos plvt XMO2A} {mos plvt XMP3} {mos plvt XMO1B} {mos plvt XMO2B} {mos plvt PDUM}}
    {n 0.8 {mos plvt PDUM} {mos plvt XMO2C} {mos plvt XMO1C} {mos plvt XMP4} {mos plvt XMO2D} {mos plvt XMO1D} {mos plvt PDUM}}
    {n 0.8 {mos p {XMSP1 XMSP2}} {mos p XMPI} {mos p XMPPD}}
    {- 2.0 {cap XCCM right} {cap XCOCM left}}
}

# Remove the last build first, so that a failed run leaves no stale GDS behind.
file delete build/gds/bias.gds

internal_grid

proc param {device key} {
    return [dict get $::size($device) $key]
}

# units of a device (m, one finger each), 1 where the size has none
proc units {device} {
    if {[dict exists $::size($device) m]} {return [param $device m]}
    return 1
}

# island cells: geometry, terminals and extra paint, relative to the cell origin
set cell_count 0

# diffusion nets along a finger list, from the first finger's source
proc walk {fingers} {
    set diffusions [list [lindex $::net([lindex $fingers 0]) 2]]
    foreach device $fingers {
        lassign $::net($device) drain gate source
        set next [across [lindex $diffusions end] $drain $source]
        if {$next eq ""} {fail "bias: $device shares no diffusion with its neighbour"}
        lappend diffusions $next
    }
    return $diffusions
}

proc mos_island {kind fingers} {
    set device $::generator($kind)
    set l [param [lindex $fingers 0] l]
    lassign [mos_cell bias $device [param [lindex $fingers 0] w] $l [llength $fingers]] cell diffusion
    set gates [lmap finger $fingers {lindex $::net($finger) 1}]
    return [list $cell {*}[mos_terms $device $l $diffusion [walk $fingers] $gates]]
}

# Draw the string as one generator array, so that every unit has the same
# neighbours, heads and implant edges.
proc string_island {} {
    set cell [new_cell bias]
    set count [llength $::string]
    draw_device res_high_po_1p41 [dict create w [param XRS w] l [param XRS l] nx $count guard 0]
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
    set cell [new_cell bias]
    set legs $::rb_legs
    set w [param $device w]
    # Lengthen the legs by what Magic's extraction takes off at each bend
    # (0.625 um), so that the extracted length equals l.
    set leg [expr {([param $device l] + ($legs - 1) * 0.625) / $legs}]
    draw_device res_high_po_1p41 [dict create w $w l $leg nx $legs snake 1 guard 0]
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
            cap    {
                lappend islands [cap_island bias {*}$net($kind) [param $kind w] [param $kind l] $fingers]
                lappend drawn $kind
            }
        }
    }
    lappend row_islands [list [lindex $row 0] [lindex $row 1] $islands]
}
puts "bias: drew $cell_count device cells"

# check that every device is drawn once, a finger a unit
foreach device [array names net] {
    set count [llength [lsearch -all $drawn $device]]
    if {$device ni {NDUM PDUM} && $count != [units $device]} {
        fail "bias: $device drawn $count times"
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
    set below [down_nets $islands]
    lassign [place_row bias $y $tap $islands $below $rows_x $gap] y right tap_y top under over
    set rows_right [expr {max($rows_right, $right)}]
    lappend channels $under $over
    if {$tap ne "-"} {lappend taps [list $tap $tap_y]}
    if {$tap eq "n"} {lappend well_rows [list $tap_y $top]}
}
puts "bias: placed [llength $rows] rows, [llength $channels] track channels"

# nets that leave their channel get a metal3 spine left of the rows
set spine_nets [spine_nets $channels {}]
set spine_x {}
set x [expr {$rows_x - 1.5}]
foreach name $spine_nets {
    dict set spine_x $name $x
    dict set spine_low $name 1e9
    dict set spine_high $name -1e9
    set x [expr {$x - $spine_pitch}]
}
puts "bias: [llength $spine_nets] spines"

# channels, tap strips, n-well and spines
wire_rows $channels $taps $well_rows $rows_x $rows_right $spine_x $ports

# every port labelled
check_labels bias $ports {}

# write the GDS
report_size bias
write_gds bias
quit -noprompt
