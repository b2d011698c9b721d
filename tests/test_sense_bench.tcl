#!/usr/bin/env tclsh
# the sense bench's measurements on synthetic waveforms with known answers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sense_reads.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sense_test_[pid]]
file mkdir $folder
set failures 0

proc check {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        incr failures
        puts "not ok $name ($message)"
    } else {
        puts "ok $name"
    }
}

proc refuses {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "returned '$message' instead of failing"
    }
    if {![regexp -nocase $pattern $message]} {
        error "failed for another reason: $message"
    }
}

proc near {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$value, not $expected"
    }
}

proc write {name text} {
    global folder
    set path [file join $folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# an edge from 0 to 1.8 V between 10 ns and 11 ns, and a later fall back to 0 between 20 ns and 21 ns, on 0.1 ns
set time {}
set edge {}
for {set i 0} {$i <= 300} {incr i} {
    set t [expr {$i * 0.1e-9}]
    lappend time $t
    lappend edge [expr {$t < 10e-9 ? 0.0 : $t < 11e-9 ? 1.8 * ($t - 10e-9) / 1e-9 :
        $t < 20e-9 ? 1.8 : $t < 21e-9 ? 1.8 * (21e-9 - $t) / 1e-9 : 0.0}]
}
# the same edge 2.5 ns later
set later [lmap t $time {expr {$t < 12.5e-9 ? 0.0 : $t < 13.5e-9 ? 1.8 * ($t - 12.5e-9) / 1e-9 : 1.8}}]

# crossings
check sense_crossing_rise {near [sense::crossing $time $edge 0.9] 10.5e-9 1e-13}
check sense_crossing_tenth {near [sense::crossing $time $edge 0.18] 10.1e-9 1e-13}
check sense_crossing_fall {near [sense::crossing $time $edge 0.9 fall] 20.5e-9 1e-13}
check sense_crossing_from {near [sense::crossing $time $later 0.9 rise 11e-9] 13e-9 1e-13}
check sense_crossing_none {
    if {[sense::crossing $time $edge 2.0] ne ""} {
        error "found a crossing above the edge"
    }
}
check sense_crossing_unequal_lengths {refuses "waveform of" {sense::crossing $time [lrange $edge 1 end] 0.9}}
check sense_crossing_direction {refuses "rise or a fall" {sense::crossing $time $edge 0.9 up}}

check sense_at_inside {near [sense::at $time $edge 10.25e-9] 0.45 1e-9}
check sense_at_outside {refuses "outside" {sense::at $time $edge 40e-9}}

# latch delay, strobe to response, both through half supply
check sense_delay_known {near [sense::delay $time $edge $later 0.9] 2.5e-9 1e-13}
check sense_delay_swapped_edges {refuses "never rises" {sense::delay $time $edge [lmap v $later {expr {1.8 - $v}}] 0.9}}
check sense_delay_response_first {refuses "never rises.*after the strobe" {sense::delay $time $later $edge 0.9}}
check sense_delay_no_strobe {refuses "strobe never rises" {sense::delay $time [lrepeat 301 0.0] $later 0.9}}

# share of the settled difference, a blown cell's negative difference included
check sense_share_known {near [sense::share 0.45 0.5] 0.9 1e-12}
check sense_share_negative {near [sense::share -0.19 -0.2] 0.95 1e-12}
check sense_share_wrong_sign {near [sense::share 0.05 -0.2] -0.25 1e-12}
check sense_share_no_settled {refuses "too small" {sense::share 0.001 0.002}}
check sense_share_garbled {refuses "no share" {sense::share 0.4 nan}}

# settling of an exponential with a 10 ns time constant, seen over the last 10 ns
set slow [lmap t $time {expr {0.8 * (1 - exp(-$t / 10e-9))}}]
set long_time [lmap t $time {expr {$t * 4}}]
set long_slow [lmap t $long_time {expr {0.8 * (1 - exp(-$t / 10e-9))}}]
check sense_settled_late {near [sense::settled $long_time $long_slow 10e-9 0.002] [lindex $long_slow end] 1e-12}
check sense_settled_early {refuses "not settled" {sense::settled $time $slow 10e-9 0.002}}
check sense_settled_short {refuses "shorter" {sense::settled [lrange $time 0 10] [lrange $slow 0 10] 10e-9 0.002}}

# share of 0.95 reached on the exponential at 10 ns times ln 20, for either sign, and after the last dip under it
check sense_settled_from_known {near [sense::settled_from $long_time $long_slow 0.8 0.95] [expr {10e-9 * log(20)}] 0.02e-9}
check sense_settled_from_negative {
    near [sense::settled_from $long_time [lmap v $long_slow {expr {-0.5 * $v}}] -0.4 0.95] [expr {10e-9 * log(20)}] 0.02e-9
}
set ringing [lmap t $long_time {expr {$t < 20e-9 ? 1.05 * $t / 20e-9 : $t < 40e-9 ? 1.05 - 0.15 * ($t - 20e-9) / 20e-9 :
    $t < 60e-9 ? 0.9 + 0.1 * ($t - 40e-9) / 20e-9 : 1.0}}]
check sense_settled_from_after_dip {near [sense::settled_from $long_time $ringing 1.0 0.95] 50e-9 1e-13}
check sense_settled_from_unsettled {refuses "ends at" {sense::settled_from $time $slow 0.8 0.97}}
check sense_settled_from_no_settled {refuses "no settling time" {sense::settled_from $long_time $long_slow 0.001 0.95}}
check sense_settled_from_unequal_lengths {refuses "waveform of" {sense::settled_from $long_time [lrange $long_slow 1 end] 0.8 0.95}}

# dc sweep: snf - snr falls by 0.5 mV an ohm through zero at 2100 ohm
set resistance {}
set difference {}
for {set r 1000} {$r <= 4000} {incr r 5} {
    lappend resistance $r
    lappend difference [expr {0.5e-3 * (2100 - $r)}]
}
check sense_balance_zero {near [sense::balance $resistance $difference 0.0] 2100 1e-9}
check sense_balance_plus {near [sense::balance $resistance $difference 1e-3] 2098 1e-9}
check sense_balance_minus {near [sense::balance $resistance $difference -1e-3] 2102 1e-9}
check sense_balance_rising {near [sense::balance $resistance [lmap d $difference {expr {-$d}}] 1e-3] 2102 1e-9}
check sense_balance_none {refuses "never reaches" {sense::balance $resistance [lmap d $difference {expr {$d + 2}}] 0.0}}
check sense_balance_twice {refuses "2 times" {sense::balance $resistance [lmap d $difference {expr {abs($d) - 0.1}}] 0.0}}

check sense_falling {sense::falling $resistance $difference}
check sense_falling_jump {refuses "does not fall at 2500" {sense::falling $resistance [lmap r $resistance d $difference {expr {$r == 2500 ? $d + 0.5 : $d}}]}}
check sense_falling_rising {refuses "does not fall" {sense::falling $resistance [lmap d $difference {expr {-$d}}]}}

# the next window's centre, from a difference linear in cell conductance that crosses zero at 2200 ohm
proc conductance_difference {resistances} {
    lmap r $resistances {expr {1000.0 * (1.0 / $r - 1.0 / 2200)}}
}
set below {1800 1900 2000}
set above {2400 2500 2600}
check sense_recentre_below {near [sense::recentre $below [conductance_difference $below]] 2200 1e-6}
check sense_recentre_above {near [sense::recentre $above [conductance_difference $above]] 2200 1e-6}
check sense_recentre_crossed {refuses "already crosses" {sense::recentre {2000 2400} [conductance_difference {2000 2400}]}}
check sense_recentre_flat {refuses "does not change" {sense::recentre {2000 2400} {0.1 0.1}}}

# worst of two, in both orders
check sense_worst_min {near [lindex [sense::worst min {0.97 0.92}] 0] 0.92 0}
check sense_worst_min_other_order {near [lindex [sense::worst min {0.92 0.97}] 0] 0.92 0}
check sense_worst_max {near [lindex [sense::worst max {1.1e-9 2.4e-9}] 0] 2.4e-9 0}
check sense_worst_max_other_order {near [lindex [sense::worst max {2.4e-9 1.1e-9}] 0] 2.4e-9 0}
check sense_worst_position {near [lindex [sense::worst max {1.1e-9 2.4e-9}] 1] 1 0}
check sense_worst_empty {refuses "no figures" {sense::worst min {}}}
check sense_worst_garbled {refuses "not a figure" {sense::worst min {0.9 x}}}
check sense_worst_nan {refuses "not a figure" {sense::worst max {1e-9 nan}}}

# trip error, in percent of the dc trip point, either way
check sense_error_above {near [sense::error_pct 2200.0 2000.0] 10.0 1e-9}
check sense_error_below {near [sense::error_pct 1800.0 2000.0] 10.0 1e-9}
check sense_error_of_dc {near [sense::error_pct 2000.0 2200.0] [expr {100.0 / 11}] 1e-9}
check sense_error_missing {refuses "no trip error" {sense::error_pct "" 2000.0}}
check sense_error_nan {refuses "no trip error" {sense::error_pct 2000.0 nan}}

# replay up to 15 ns and held: the edge keeps its points and its corners, the flat stretches only their ends
check sense_replay_points {
    set pwl [sense::replay $time $edge 15e-9 1e-3]
    if {![regexp {^pwl\((.*)\)$} $pwl -> text]} {
        error "not a pwl source: $pwl"
    }
    set times [lmap {x v} $text {set x}]
    set values [lmap {x v} $text {set v}]
    if {[llength $times] > 20} {
        error "[llength $times] points kept"
    }
    foreach t {5e-9 10e-9 10.3e-9 10.75e-9 11e-9 14e-9 15e-9} {
        near [sense::at $times $values $t] [sense::at $time $edge $t] 1e-3
    }
    near [lindex $times end] 15e-9 1e-18
    near [lindex $values end] 1.8 1e-6
}
# the clock is held high from its read edge, and from the hold time if it is still high there
set clock [lmap t $time {expr {$t < 2e-9 ? 0.0 : $t < 2.5e-9 ? 1.8 * ($t - 2e-9) / 0.5e-9 : $t < 12e-9 ? 1.8 :
    $t < 12.5e-9 ? 1.8 * (12.5e-9 - $t) / 0.5e-9 : $t < 22e-9 ? 0.0 : $t < 22.5e-9 ? 1.8 * ($t - 22e-9) / 0.5e-9 : 1.8}}]
check sense_clock_hold_high {near [sense::clock_hold $time $clock 10e-9 1.8] 10e-9 1e-18}
check sense_clock_hold_fall {near [sense::clock_hold $time $clock 15e-9 1.8] 12.05e-9 1e-13}
check sense_clock_hold_next_edge {near [sense::clock_hold $time $clock 24e-9 1.8] 24e-9 1e-18}
check sense_clock_hold_no_edge {refuses "no rising edge" {sense::clock_hold $time $clock 1e-9 1.8}}
check sense_last_rise_second {near [sense::last_rise $time $clock 0.9 24e-9] 22.25e-9 1e-13}
check sense_last_rise_first {near [sense::last_rise $time $clock 0.9 10e-9] 2.25e-9 1e-13}
check sense_last_rise_none {refuses "no rising edge" {sense::last_rise $time $clock 0.9 1e-9}}
check sense_replay_outside {refuses "no waveform" {sense::replay $time $edge 40e-9 1e-3}}

# the dc sweep's wrdata file
set text " res-sweep v(snf) v(snr)\n"
for {set r 1000} {$r < 1100} {incr r 5} {
    append text "$r 0.9 0.8\n"
}
check sense_sweep_file {near [llength [dict get [waves::read [write sweep.txt $text] res-sweep] v(snr)]] 20 0}
check sense_sweep_file_scale {refuses "no header" {waves::read [write sweep.txt $text]}}
check sense_sweep_file_garbled {refuses "garbled" {waves::read [write garbled.txt [string map {"1050 0.9" "1050 nan"} $text]] res-sweep}}
check sense_sweep_file_missing {refuses "missing" {waves::read [file join $folder none.txt] res-sweep}}

file delete -force $folder
exit [expr {$failures > 0}]
