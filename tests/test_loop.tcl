#!/usr/bin/env tclsh
# the loop-gain phase margin script on synthetic loops whose margin is known

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches loop.tcl]
source $script
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_test_[pid]]
file mkdir $folder

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

# loop gain gain / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3)) as {real imaginary}
proc gain_at {frequency gain poles} {
    set real $gain
    set imaginary 0.0
    foreach pole $poles {
        set x [expr {$frequency / $pole}]
        set denominator [expr {1.0 + $x * $x}]
        set nr [expr {($real + $imaginary * $x) / $denominator}]
        set imaginary [expr {($imaginary - $real * $x) / $denominator}]
        set real $nr
    }
    list $real $imaginary
}

# margin from the poles alone, by bisection on the magnitude
proc exact_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [gain_at $middle $gain $poles] real imaginary
        if {hypot($real, $imaginary) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set lag 0.0
    foreach pole $poles {
        set lag [expr {$lag + atan($low / $pole) * 180.0 / acos(-1.0)}]
    }
    expr {180.0 - $lag}
}

# injection ratios tv and ti that combine to the given loop, with a share of the loading on each side
proc write_case {stem gain poles {share 0.3}} {
    set voltage [open ${stem}_tv.data w]
    set current [open ${stem}_ti.data w]
    puts $voltage " frequency       tv              tv"
    puts $current " frequency       ti              ti"
    for {set i 0} {$i <= 320} {incr i} {
        set frequency [expr {100.0 * pow(10.0, $i / 40.0)}]
        lassign [gain_at $frequency $gain $poles] real imaginary
        puts $voltage [format " %.8e %.8e %.8e" $frequency [expr {(1.0 + $real) / $share - 1.0}] [expr {$imaginary / $share}]]
        puts $current [format " %.8e %.8e %.8e" $frequency [expr {(1.0 + $real) / (1.0 - $share) - 1.0}] [expr {$imaginary / (1.0 - $share)}]]
    }
    close $voltage
    close $current
}

proc margin_of {stem} {
    lindex [loop::phase_margin [loop::combine [loop::read_response ${stem}_tv.data] [loop::read_response ${stem}_ti.data]]] 0
}

# a full run folder; margins is a dict {loop,cell,side gain} overriding the default gain
proc write_folder {path poles margins} {
    file delete -force $path
    file mkdir $path
    foreach name {fvf boost} {
        foreach cell {5000 2000 400} {
            foreach side {1 2} {
                set gain 100.0
                if {[dict exists $margins $name,$cell,$side]} {
                    set gain [dict get $margins $name,$cell,$side]
                }
                write_case [file join $path ${name}_${cell}_${side}] $gain $poles
            }
        }
    }
}

proc figures {path} {
    set result {}
    foreach line [split [exec tclsh $::script $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set poles {1e5 5e7 5e8}

# known margin
write_case [file join $folder known] 1000.0 $poles
set expected [expr {[exact_margin 1000.0 $poles]}]
set found [margin_of [file join $folder known]]
report known_margin [expr {abs($found - $expected) < 1.0}]

# a loop gain twice as large must not pass for the known one
write_case [file join $folder doubled] 2000.0 $poles
set doubled [margin_of [file join $folder doubled]]
report factor_two [expr {abs($doubled - [exact_margin 2000.0 $poles]) < 1.0 && abs($doubled - $expected) > 5.0}]

# a loop of swapped sign feeds back positively and gets no margin
write_case [file join $folder swapped] -1000.0 $poles
report swapped_sign [expr {[margin_of [file join $folder swapped]] < 1.0}]

# the two injections recombine to the loop, whatever the split of the loading
write_case [file join $folder split] 1000.0 $poles 0.8
report injection_split [expr {abs([margin_of [file join $folder split]] - $expected) < 1.0}]

# worst case picked in either order
set low [exact_margin 3000.0 $poles]
set high [exact_margin 100.0 $poles]
write_folder [file join $folder first] $poles {fvf,5000,1 3000.0}
write_folder [file join $folder last] $poles {fvf,400,2 3000.0}
set first [figures [file join $folder first]]
set last [figures [file join $folder last]]
report worst_first [expr {abs([dict get $first fvf_pm_deg] - $low) < 1.0 && abs([dict get $first boost_pm_deg] - $high) < 1.0}]
report worst_last [expr {abs([dict get $last fvf_pm_deg] - $low) < 1.0 && abs([dict get $last boost_pm_deg] - $high) < 1.0}]

# a missing case must fail
file delete [file join $folder last boost_2000_1_ti.data]
report missing_input [catch {exec tclsh $script [file join $folder last]}]

# a garbled line must fail
set stream [open [file join $folder first fvf_400_1_tv.data] a]
puts $stream " 2.0e+10 0.5 nan?"
close $stream
report garbled_input [catch {exec tclsh $script [file join $folder first]}]

# a sweep that ends above unity gain must fail
write_case [file join $folder short] 1e9 $poles
report sweep_too_short [catch {margin_of [file join $folder short]}]

# a case whose loop gain stays below one counts as stable, but a loop with no crossing at all must fail
write_case [file join $folder weak] 0.5 $poles
report below_unity [expr {[margin_of [file join $folder weak]] == 180.0}]
set weak {}
foreach name {fvf boost} {
    foreach cell {5000 2000 400} {
        foreach side {1 2} {
            dict set weak $name,$cell,$side 0.5
        }
    }
}
write_folder [file join $folder weak_all] $poles $weak
report never_crossing [catch {exec tclsh $script [file join $folder weak_all]}]

file delete -force $folder
