# sinc3 testbench runner

set benches {
    sinc3_tb    {figure failures        sources {rtl/sinc3.sv model/dsm_model.sv tb/sinc3_tb.sv}}
    sinc3_reset {figure unknown_outputs sources {rtl/sinc3.sv tb/sinc3_reset.sv}}
    sinc3_start {figure failures        sources {rtl/sinc3.sv tb/sinc3_start.sv}}
}

proc fail {message} {
    puts stderr "tb/run.tcl: $message"
    exit 1
}

# arguments
set usage "usage: tclsh tb/run.tcl sinc3_tb|sinc3_reset|sinc3_start ?--out DIR?"
if {[llength $argv] ni {1 3}} { fail $usage }
set bench [lindex $argv 0]
if {![dict exists $benches $bench]} { fail $usage }
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "--out"} { fail $usage }
    set out [lindex $argv 2]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/tb/$bench
}
set figure [dict get $benches $bench figure]
set sources [dict get $benches $bench sources]
file mkdir $out

# compile
foreach source $sources {
    if {![file exists $source]} { fail "missing $source" }
}
set image [file join $out $bench.vvp]
puts "compiling $bench: $sources"
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Run, echoing each line; a bench that prints no figure fails.
puts "running $bench in $out"
set log [open [file join $out $bench.log] w]
set pipe [open "| vvp -n [list $image] 2>@1" r]
set found 0
while {[gets $pipe line] >= 0} {
    puts $line
    puts $log $line
    if {[regexp "^$figure = \\d+\$" $line]} { incr found }
}
close $log
if {[catch {close $pipe} message]} { fail "vvp failed: $message" }
if {$found != 1} { fail "$bench printed $found lines of $figure, expected 1" }
