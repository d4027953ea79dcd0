# docsdm model: characterisation at a corner, then the model

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {sndr agree}} {
    fail "usage: tclsh model/run.tcl sndr|agree"
}
set mode [lindex $argv 0]

# corner from signoff
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set: run this script as a signoff command bench"
    }
}
set dir [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set corner $env(SIGNOFF_CORNER)
foreach path [list $dir $header $netlist] {
    if {![file exists $path]} {
        fail "no $path"
    }
}
cd $dir

# ngspice settings of signoff's own runs
set handle [open .spiceinit w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

# Write a bench deck as its title, the corner's header, the netlist and the
# deck's body, with the body's relative includes pointed at the project's files.
proc write_deck {bench} {
    set source [file join $::root benches $bench.sp]
    if {![file readable $source]} {
        fail "no deck $source"
    }
    set handle [open $source]
    set lines [split [read $handle] "\n"]
    close $handle

    set deck [list [lindex $lines 0] ".include $::header" ".include $::netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $::root benches $path]]
            }
            if {![file readable $path]} {
                fail "$bench: no included file $path"
            }
            set line ".include $path"
        }
        lappend deck $line
    }
    set handle [open $bench.sp w]
    puts -nonewline $handle [join $deck "\n"]
    close $handle
}

# Run one deck in the run folder; its output goes to BENCH.log, never to the
# figures, and any ngspice error stops the bench.
proc simulate {bench} {
    puts "run.tcl: $bench at $::corner"
    flush stdout
    write_deck $bench
    if {[catch {exec ngspice -b $bench.sp >& $bench.log} message]} {
        fail "$bench: ngspice failed ($message); see [file join $::dir $bench.log]"
    }
    set handle [open $bench.log]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error|ERROR:|timestep too small|simulation\(s\) aborted|doAnalyses|no such vector|measure.*failed|operating point off: an output} $line]} {
            fail "$bench: $line (see [file join $::dir $bench.log])"
        }
    }
}

# Run a script of the project and pass its output through.
proc project_script {args} {
    if {[catch {exec {*}$args 2>@ stderr} output]} {
        fail "[lindex $args 1] failed: $output"
    }
    puts $output
    flush stdout
}

# characterisation
set benches {coef int1_step ota1_dc ota2_ac ota_swing cmp_ofs}
if {$mode eq "sndr"} {
    lappend benches ota1_noise
}
foreach bench $benches {
    simulate $bench
}
set options [list --dir $dir --netlist $netlist --header $header --corner $corner \
    --temp $env(SIGNOFF_TEMP) --vdd $env(SIGNOFF_VDD)]
if {$mode eq "sndr"} {
    lappend options --noise
}
project_script python3 [file join $root model params.py] {*}$options

# the model
set runner [file join $root model sim.tcl]
if {$mode eq "sndr"} {
    project_script tclsh $runner --params params.txt --mode sndr --out [file join $dir model]
    exit 0
}

# agreement: the transistor modulator, then the model on the same input samples
simulate agree_tr
set peak [file join $root model peak.py]
project_script python3 $peak sample --record agree.txt --vdd $env(SIGNOFF_VDD) --x x.txt --y1 y1_tr.txt --y2 y2_tr.txt
project_script tclsh $runner --params params.txt --mode agree --input x.txt --out [file join $dir model]
project_script python3 $peak agree --tr y1_tr.txt --model [file join $dir model y1_model.txt]
