# sinc3 flow runner

proc fail {message} {
    puts stderr "flow/run.tcl: $message"
    exit 1
}

# arguments
set usage "usage: tclsh flow/run.tcl ?--out DIR?"
if {[llength $argv] == 2 && [lindex $argv 0] eq "--out"} {
    set out [lindex $argv 1]
} elseif {[llength $argv] == 0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set out [file join $env(SIGNOFF_DIR) flow]
    } else {
        set out build/flow
    }
} else {
    fail $usage
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}

# Drop a calling make's job flags: the stock flow's Makefile has no rule of
# its own for 2_1_floorplan.sdc, so under -j it stops at the floorplan.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize $out]
set config [file join $root flow config.mk]

# Start from an empty work folder, so that nothing stale is reported; never
# empty a folder that an earlier flow run did not make.
if {[file isdirectory $out] && [llength [glob -nocomplain -directory $out *]] > 0
        && ![file exists [file join $out flow.log]]} {
    fail "$out is not empty and holds no flow.log: give a new folder"
}
file delete -force $out
file mkdir $out
set log [open [file join $out flow.log] w]

# Run one make target of the flow, logging every line and echoing the
# stage banners.
proc flow {target} {
    global env config out log
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$out NUM_CORES=2 $target]
    puts "make $target"
    puts $log $command
    set pipe [open "| $command 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^(Running|Elapsed time|\[ERROR)} $line]} { puts "  $line" }
    }
    if {[catch {close $pipe} message]} {
        close $log
        fail "make $target failed (see [file join $out flow.log]): $message"
    }
}

# flow, then the kit's KLayout DRC on its GDS
set start [clock milliseconds]
flow finish
flow drc
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
close $log

# figures
if {[catch {exec python3 [file join $root flow report.py] $out 2>@1} figures]} {
    fail "flow/report.py: $figures"
}
puts $figures
puts [format "flow_minutes = %.1f" $minutes]
