#!/usr/bin/env tclsh
# runs every tests/test_*.tcl in its own tclsh; each prints "ok NAME" or "not ok NAME"
# a failing case named in tests/known_misses is printed as a listed miss and does not fail the run

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here known_misses]]} {
    set stream [open [file join $here known_misses]]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $stream
}

set passed 0
set failed 0
set listed 0
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set name [file rootname [file tail $file]]
    set status [catch {exec tclsh $file 2>@1} output options]
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^ok (\S+)} $line -> case]} {
            incr passed
            incr seen
        } elseif {[regexp {^not ok (\S+)} $line -> case]} {
            incr seen
            if {[dict exists $misses $case]} {
                incr listed
                puts "listed miss: $case ([dict get $misses $case])"
            } else {
                incr failed
                puts "FAIL $name: $line"
            }
        }
    }
    # a file that crashed or printed no result is a failure of its own
    if {$seen == 0} {
        incr failed
        puts "FAIL $name: no result ([lindex [split $output \n] end])"
    } elseif {$status != 0 && ![regexp -line {^not ok } $output]} {
        incr failed
        puts "FAIL $name: exited non-zero after its cases"
    }
}
if {$listed > 0} {
    puts "$listed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
