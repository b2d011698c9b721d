#!/usr/bin/env tclsh
# usage: bench_times.tcl RUN_FOLDER
# each ngspice run of a bench is single-threaded, so its CPU time is taken as the time from its
# command file (written at the start) to its last log write

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory [file join $folder spec]]} {
    puts stderr "bench_times: no spec folder under '$folder'"
    exit 1
}
set totals [dict create]
set counts [dict create]
foreach bench_folder [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
    set bench [file tail $bench_folder]
    foreach run_folder [glob -nocomplain -type d -directory $bench_folder *] {
        foreach log {run.log command.log} {
            set path [file join $run_folder $log]
            if {[file exists $path] && [file exists $path.cmd]} {
                dict incr totals $bench [expr {[file mtime $path] - [file mtime $path.cmd]}]
                dict incr counts $bench
            }
        }
    }
}
if {[dict size $totals] == 0} {
    puts stderr "bench_times: no bench run was found under $folder/spec"
    exit 1
}
puts [format "%-10s %6s %12s" bench runs "cpu seconds"]
foreach bench [lsort [dict keys $totals]] {
    puts [format "%-10s %6d %12d" $bench [dict get $counts $bench] [dict get $totals $bench]]
}
