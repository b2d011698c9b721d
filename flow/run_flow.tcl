#!/usr/bin/env tclsh
# runs the stock OpenROAD flow on autoload_seq for sky130hd into build/flow

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "run_flow: $name must name a directory"
        exit 1
    }
}

set cores 2
if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
}

# Yosys's abc hangs where TERM is unset and TMPDIR is long
set env(TMPDIR) /tmp

file delete -force build/flow
file mkdir build/flow
set log [file join $root build flow flow.log]

set start [clock milliseconds]
set status [catch {
    exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=build/flow NUM_CORES=$cores >& $log
}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

if {$status} {
    puts stderr "run_flow: the flow failed after $seconds s; the end of $log:"
    set stream [open $log]
    set lines [split [read $stream] \n]
    close $stream
    puts stderr [join [lrange $lines end-30 end] \n]
    exit 1
}

set results build/flow/results/sky130hd/autoload_seq/base
foreach file {6_final.odb 6_final.v 6_final.sdc} {
    if {![file exists [file join $results $file]]} {
        puts stderr "run_flow: the flow ended without $results/$file"
        exit 1
    }
}
puts [format "run_flow: done in %.0f s on %s cores, results in %s" $seconds $cores $results]
