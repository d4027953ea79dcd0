# own extraction of a drawn cell

source layout/draw.tcl

crashbackups stop
drc off
set cell $env(CELL)
set root [pwd]
set out build/own/$cell.spice

# Remove the last netlist first, so that a failed run leaves none behind.
file delete $out
file mkdir build/own/$cell

# flat copy of the layout
gds read build/gds/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
expand

# devices, coupling and substrate capacitance, no resistance
cd build/own/$cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o raw.spice
cd $root

# port order of the schematic
set ports {}
foreach line [spice_lines cells/$cell.spice] {
    if {[string tolower [lrange $line 0 1]] eq ".subckt [string tolower $cell]"} {
        set ports [lrange $line 2 end]
    }
}
if {$ports eq ""} {
    fail "extract: no .subckt $cell in cells/$cell.spice"
}

# split the raw netlist into ports, devices and capacitors
set raw_ports {}
set devices {}
set caps {}
foreach line [spice_lines build/own/$cell/raw.spice] {
    regsub {\s*\$.*} $line {} line
    switch -glob -- [lindex $line 0] {
        {} - {\**} - .ends {}
        .subckt {set raw_ports [lrange $line 2 end]}
        X* {lappend devices $line}
        C* {
            if {[lindex $line 3] ne "0"} {lappend caps [lrange $line 1 3]}
        }
        default {
            fail "extract: unexpected line in the raw netlist: $line"
        }
    }
}
foreach port $ports {
    if {$port ni $raw_ports} {
        fail "extract: port $port of the schematic is not a port of the layout"
    }
}
if {[llength $ports] != [llength $raw_ports]} {
    fail "extract: the layout has ports $raw_ports, the schematic $ports"
}

# Merge parallel transistors into one line with m and mult, keeping each
# net's total diffusion area and perimeter; drop dummies (all terminals on
# one net).
set order {}
set dummies 0
set merged {}
foreach line $devices {
    lassign [nodes_and_params [lrange $line 1 end]] nodes params
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[llength [lsort -unique $nodes]] == 1} {
        incr dummies
        continue
    }
    if {![string match *fet* $model]} {
        lappend order [list $nodes $model $params]
        continue
    }
    lassign $nodes drain gate source body
    set sizes [dict remove $params ad as pd ps]
    set key [list $model $gate $body [lsort [list $drain $source]] [lsort -stride 2 $sizes]]
    if {![dict exists $merged $key]} {
        dict set merged $key [dict create drain $drain source $source sizes $sizes count 0 ad 0 as 0 pd 0 ps 0]
        lappend order $key
    }
    set group [dict get $merged $key]
    if {$drain ne [dict get $group drain]} {
        foreach {a b} {ad as pd ps} {
            lassign [list [dict get $params $b] [dict get $params $a]] pa pb
            dict set params $a $pa
            dict set params $b $pb
        }
    }
    dict incr group count
    foreach area {ad as pd ps} {
        dict set group $area [expr {[dict get $group $area] + [dict get $params $area]}]
    }
    dict set merged $key $group
}

# write the netlist
set channel [open $out w]
puts $channel "* $cell, extracted by layout/extract.tcl from build/gds/$cell.gds"
puts $channel ".subckt $cell $ports"
set number 0
set transistors 0
set others 0
foreach item $order {
    if {[dict exists $merged $item]} {
        lassign $item model gate body
        set group [dict get $merged $item]
        set count [dict get $group count]
        set values [lmap {key value} [dict get $group sizes] {string cat $key = $value}]
        foreach area {ad as pd ps} {
            lappend values [format %s=%.6g $area [expr {[dict get $group $area] / $count}]]
        }
        if {$count > 1} {
            lappend values mult=$count m=$count
        }
        puts $channel "X$number [dict get $group drain] $gate [dict get $group source] $body $model [join $values]"
        incr transistors
    } else {
        lassign $item nodes model params
        set values [lmap {key value} $params {string cat $key = $value}]
        puts $channel "X$number [join $nodes] $model [join $values]"
        incr others
    }
    incr number
}
set index 0
foreach cap [lsort $caps] {
    puts $channel "Cw$index [join $cap]"
    incr index
}
puts $channel ".ends $cell"
close $channel
puts "extract: $out, $transistors transistors, $others other devices, $index capacitors,\
    [llength $devices] devices extracted, $dummies dummies dropped"
quit -noprompt
