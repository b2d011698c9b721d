#!/usr/bin/env tclsh
# the datasheet curves' figures on synthetic run folders whose answers are known

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plot_datasheet.py]
set python /usr/bin/python3
source [file join $root benches loop.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $folder

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# the script's printed figures for one run folder, or the error it stopped with
proc summary {run figures} {
    global python script
    if {[catch {exec $python $script $run --source "test run" --figures $figures 2>@1} output]} {
        return [list failed $output]
    }
    return [list passed $output]
}

proc fails {run figures args} {
    global python script
    expr {[catch {exec $python $script $run --source "test run" --figures $figures {*}$args 2>@1}] != 0}
}

# first number after pattern in the summary, or "" when it is not there
proc pick {result pattern} {
    lassign $result status output
    if {$status ne "passed" || ![regexp -line -- "${pattern}\\s*(-?\[0-9.\]+)" $output -> value]} {
        return ""
    }
    return $value
}

# trip samples: temperature -> list of trip resistances
proc write_trip {run groups} {
    file delete -force [file join $run spec trip]
    dict for {temp values} $groups {
        set sample 0
        foreach ohm $values {
            incr sample
            write [file join $run spec trip ss_temp_${temp}_vdd_1.6_sample_$sample command.log] \
                "500 ohm read -0.000 V, 5000 ohm read 1.600 V\nreads_ok = 1\ntrip at [expr {$ohm - 50}] ohm of fuse with 50.0 ohm of select device\ntrip_ohm = $ohm\n"
        }
    }
}

proc write_access {run points} {
    file delete -force [file join $run spec access]
    dict for {corner ns} $points {
        write [file join $run spec access $corner run.log] \
            "access_first        =  2.5e-08 targ=  2.3e-07 trig=  2.05e-07\naccess_ns = $ns\n"
    }
}

# copy error falling from first to last across the swing, both legs, four columns as ngspice's wrdata writes them
proc write_mirror {run corner fuse ref {printed_fuse {}}} {
    lassign $fuse fuse_first fuse_last
    lassign $ref ref_first ref_last
    set text ""
    for {set i 0} {$i <= 20} {incr i} {
        set v [expr {0.45 + 0.035 * $i}]
        set f [expr {$fuse_first + ($fuse_last - $fuse_first) * $i / 20.0}]
        set r [expr {$ref_first + ($ref_last - $ref_first) * $i / 20.0}]
        append text [format " %.10e  %.10e  %.10e  %.10e \n" $v $f $v $r]
    }
    write [file join $run spec mirror ${corner}_vdd_1.6 copy_error.data] $text
    if {$printed_fuse eq ""} {
        set printed_fuse [expr {max($fuse_first, $fuse_last)}]
    }
    set printed_ref [expr {max($ref_first, $ref_last)}]
    write [file join $run spec mirror ${corner}_vdd_1.6 run.log] \
        "vbl = 0.1\ncopy_error_fuse_pct = $printed_fuse\ncopy_error_ref_pct = $printed_ref\ncopy_error_pct = [expr {max($printed_fuse, $printed_ref)}]\n"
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

# injection ratios that recombine to the loop, 30% of the loading on the voltage side
proc write_case {stem gain poles} {
    file mkdir [file dirname $stem]
    set voltage [open ${stem}_tv.data w]
    set current [open ${stem}_ti.data w]
    puts $voltage " frequency         tv                tv"
    puts $current " frequency         ti                ti"
    for {set i 0} {$i <= 320} {incr i} {
        set frequency [expr {100.0 * pow(10.0, $i / 40.0)}]
        lassign [gain_at $frequency $gain $poles] real imaginary
        puts $voltage [format " %.10e %.10e %.10e" $frequency [expr {(1.0 + $real) / 0.3 - 1.0}] [expr {$imaginary / 0.3}]]
        puts $current [format " %.10e %.10e %.10e" $frequency [expr {(1.0 + $real) / 0.7 - 1.0}] [expr {$imaginary / 0.7}]]
    }
    close $voltage
    close $current
}

# every case of both loops at one corner; gains is a dict {loop,cell,side gain} over a default of 100
proc write_loop {run corner gains} {
    set path [file join $run spec loop $corner]
    file delete -force $path
    foreach name {fvf boost} {
        foreach cell {5000 2000 400} {
            foreach side {1 2} {
                set gain 100.0
                if {[dict exists $gains $name,$cell,$side]} {
                    set gain [dict get $gains $name,$cell,$side]
                }
                write_case [file join $path ${name}_${cell}_${side}] $gain $::poles
            }
        }
    }
}

set poles {1e5 5e7 5e8}

# trip resistance: mean and sigma with the sample's n-1, worst spread in either order
set run [file join $folder trip]
write_trip $run {-40 {1000 2000 3000} 125 {2000 2200}}
set result [summary $run trip]
report trip_mean [expr {[near [pick $result {trip ss -40 C: 3 samples, mean}] 2000 0.01] && [near [pick $result {trip ss 125 C: 2 samples, mean}] 2100 0.01]}]
report trip_sigma [expr {[near [pick $result {-40 C: 3 samples, mean 2000.00 ohm, sigma}] 1000 0.01] && [near [pick $result {125 C: 2 samples, mean 2100.00 ohm, sigma}] 141.42 0.01]}]
report trip_spread [near [pick $result {-40 C: .*sigma/mean}] 0.5 1e-5]
report trip_worst_first [regexp {trip worst: sigma/mean 0.50000 at ss -40 C} [lindex $result 1]]
write_trip $run {-40 {2000 2200} 125 {1000 2000 3000}}
report trip_worst_last [regexp {trip worst: sigma/mean 0.50000 at ss 125 C} [lindex [summary $run trip] 1]]

# a sample that printed no trip resistance, or a garbled one, must fail
write_trip $run {-40 {2000 2200} 125 {1000 2000 3000}}
write [file join $run spec trip ss_temp_125_vdd_1.6_sample_2 command.log] "reads_ok = 0\n"
report trip_missing_figure [fails $run trip]
write_trip $run {-40 {2000 2200} 125 {1000 2000 3000}}
write [file join $run spec trip ss_temp_125_vdd_1.6_sample_2 command.log] "reads_ok = 1\ntrip_ohm = 20x0.5\n"
report trip_garbled_figure [fails $run trip]

# access time: the worst corner in either order
set run [file join $folder access]
write_access $run {ss_temp_-40 30.5 ff_temp_125 20.25}
set result [summary $run access]
report access_worst_first [regexp {access worst: 30.500 ns at ss -40 C} [lindex $result 1]]
write_access $run {ss_temp_-40 20.25 ff_temp_125 30.5}
report access_worst_last [regexp {access worst: 30.500 ns at ff 125 C} [lindex [summary $run access] 1]]
file delete [file join $run spec access ff_temp_125 run.log]
report access_missing_log [fails $run access]

# copy error: the peak of each leg wherever it lies on the swing, the worst corner in either order
set run [file join $folder mirror]
write_mirror $run tt {0.3 0.1} {0.05 0.5}
write_mirror $run ss {0.2 0.25} {0.1 0.05}
set result [summary $run mirror]
report mirror_peaks [expr {[near [pick $result {mirror tt: fuse}] 0.3 1e-5] && [near [pick $result {mirror tt: fuse 0.30000 %, ref}] 0.5 1e-5] && [near [pick $result {mirror ss: fuse}] 0.25 1e-5]}]
report mirror_worst_first [regexp {mirror worst: 0.50000 % at tt} [lindex $result 1]]
write_mirror $run tt {0.2 0.25} {0.1 0.05}
write_mirror $run ss {0.3 0.1} {0.05 0.5}
report mirror_worst_last [regexp {mirror worst: 0.50000 % at ss} [lindex [summary $run mirror] 1]]

# a curve that is not the one behind the printed figure must fail, as must a garbled line
write_mirror $run ss {0.3 0.1} {0.05 0.5} 0.6
report mirror_curve_mismatch [fails $run mirror]
write_mirror $run ss {0.3 0.1} {0.05 0.5}
set stream [open [file join $run spec mirror ss_vdd_1.6 copy_error.data] a]
puts $stream " 1.2 0.1 1.2"
close $stream
report mirror_garbled_curve [fails $run mirror]

# loop gain: a known margin, a doubled gain, and the same worst case as the loop bench's own script
set run [file join $folder loop]
write_loop $run ss {fvf,5000,1 1000.0}
set result [summary $run loop]
set expected [exact_margin 1000.0 $poles]
report loop_known_margin [near [pick $result {loop fvf ss:}] $expected 0.5]
write_loop $run ff {fvf,5000,1 2000.0}
set result [summary $run loop]
report loop_factor_two [expr {[near [pick $result {loop fvf ff:}] [exact_margin 2000.0 $poles] 0.5] && ![near [pick $result {loop fvf ff:}] $expected 5.0]}]
report loop_worst_corner [regexp {loop fvf worst: ([0-9.]+) deg at ff} [lindex $result 1]]
set bench {}
foreach line [split [exec tclsh [file join $root benches loop.tcl] [file join $run spec loop ss]] \n] {
    if {[regexp {^(\w+)_pm_deg = (\S+)$} $line -> name value]} {
        dict set bench $name $value
    }
}
report loop_agrees_with_bench [expr {[dict size $bench] == 2 && [near [pick $result {loop fvf ss:}] [dict get $bench fvf] 0.006] && [near [pick $result {loop boost ss:}] [dict get $bench boost] 0.006]}]

# the worst case of a loop in either order of the cases
file delete -force [file join $run spec loop ff]
write_loop $run ss {boost,5000,1 3000.0}
report loop_worst_case_first [regexp {loop boost ss: [0-9.]+ deg, 5000 ohm side 1} [lindex [summary $run loop] 1]]
write_loop $run ss {boost,400,2 3000.0}
report loop_worst_case_last [regexp {loop boost ss: [0-9.]+ deg, 400 ohm side 2} [lindex [summary $run loop] 1]]

# a loop of swapped sign gets no margin
write_loop $run ss {fvf,2000,1 -1000.0}
report loop_swapped_sign [near [pick [summary $run loop] {loop fvf ss:}] 0.0 1e-6]

# the bench's printed figure must agree where its post step ran
write_loop $run ss {}
write [file join $run spec loop ss post.log] "fvf_pm_deg = [format %.2f [exact_margin 100.0 $poles]]\nboost_pm_deg = 12.00\n"
report loop_post_disagrees [fails $run loop]

# missing and garbled responses
write_loop $run ss {}
file delete [file join $run spec loop ss boost_2000_1_ti.data]
report loop_missing_response [fails $run loop]
write_loop $run ss {}
set stream [open [file join $run spec loop ss fvf_400_1_tv.data] a]
puts $stream " 2.0e+10 0.5 nan?"
close $stream
report loop_garbled_response [fails $run loop]

# a run folder without a bench, an empty name for the run, and an unknown figure
report missing_bench [fails [file join $folder trip] access]
report unnamed_run [expr {[catch {exec $python $script [file join $folder trip] --source " " --figures trip 2>@1}] != 0}]
report unknown_figure [fails [file join $folder trip] trip,noise]
report missing_run [fails [file join $folder nothing] trip]

file delete -force $folder
