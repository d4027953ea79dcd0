# dsm_core abstract

crashbackups stop
set out build/lef/dsm_core.lef

# Remove the last abstract first, so that a failed run leaves none behind.
file delete $out
file mkdir build/lef

gds read build/gds/dsm_core.gds
load dsm_core
select top cell

# direction and use of each port
array set kind {
    VDD {inout power}     VSS {inout ground}
    INP {input analog}    INN {input analog}    VREFP {input analog}  VREFN {input analog}
    CLK {input clock}     PD {input signal}     RQ {input signal}
    BS {output signal}    RUN {output signal}
}
for {set index [port first]} {$index > 0} {set index [port $index next]} {
    set name [port $index name]
    if {![info exists kind($name)]} {
        puts stderr "abstract: dsm_core has a port $name of no known kind"
        exit 1
    }
    lassign $kind($name) direction use
    port $index class $direction
    port $index use $use
    unset kind($name)
    if {$index == [port last]} break
}
if {[array size kind]} {
    puts stderr "abstract: dsm_core lacks the ports [lsort [array names kind]]"
    exit 1
}

# Pins on their own metal; everything else of every layer an obstruction.
lef write $out -hide
quit -noprompt
