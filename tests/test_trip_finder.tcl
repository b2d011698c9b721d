set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches trip_finder.tcl]

set work [file join /tmp trip_finder_test.[pid]]
file mkdir $work
set template [file join $here cases trip_standin.sp]
set select_ohm 50.0
set serial 0
set failures 0

proc standin {rtrip {decision blown_high} {edits {}}} {
    global work template serial
    set stream [open $template]
    set text [read $stream]
    close $stream
    set decision [dict get {
        blown_high {(rfuse > rtrip ? 1 : 0)}
        blown_low {(rfuse < rtrip ? 1 : 0)}
        blown_band {(rfuse > rtrip && rfuse < 4800 ? 1 : 0)}
    } $decision]
    set text [string map [list @RTRIP@ $rtrip @DECISION@ $decision {*}$edits] $text]
    set deck [file join $work standin[incr serial].sp]
    set stream [open $deck w]
    puts -nonewline $stream $text
    close $stream
    return $deck
}

proc check {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        incr failures
        puts "not ok $name ($message)"
    } else {
        puts "ok $name"
    }
}

# the finder must stop with an error whose text matches the pattern
proc refuses {deck pattern args} {
    if {![catch {trip::find $deck {*}$args} message]} {
        error "the finder returned [dict get $message trip_ohm] ohm instead of failing"
    }
    if {![regexp -nocase $pattern $message]} {
        error "the finder failed for another reason: $message"
    }
}

proc refuses_check {deck pattern} {
    if {![catch {trip::check $deck} message]} {
        error "the margin check returned reads_ok [dict get $message reads_ok] instead of failing"
    }
    if {![regexp -nocase $pattern $message]} {
        error "the margin check failed for another reason: $message"
    }
}

proc expect_trip {rtrip} {
    global select_ohm
    set found [trip::find [standin $rtrip]]
    set expected [expr {$rtrip + $select_ohm}]
    set error [expr {abs([dict get $found trip_ohm] / $expected - 1)}]
    if {$error > 0.01} {
        error "trip_ohm [format %.1f [dict get $found trip_ohm]] against $expected ohm"
    }
    if {[dict get $found reads_ok] != 1} {
        error "reads_ok is [dict get $found reads_ok] with the threshold at $rtrip ohm"
    }
}

# known threshold

check trip_threshold_found {
    expect_trip 2000
}

check trip_thresholds_both_orders {
    foreach rtrip {1300 3100 1300} {
        expect_trip $rtrip
    }
}

check trip_select_resistance_counted {
    set found [trip::find [standin 2500]]
    if {abs([dict get $found select_ohm] - $select_ohm) > 0.5} {
        error "select resistance [dict get $found select_ohm] ohm against $select_ohm"
    }
}

check trip_late_valid_read_again {
    set deck [standin 2000 blown_high {"pulse(0 {vdd} 15n" "pulse(0 {vdd} {rfuse > 2000 ? 30e-9 : 15e-9}"}]
    set found [trip::find $deck]
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.01} {
        error "trip_ohm [dict get $found trip_ohm] with dvalid later than in the first read"
    }
}

# strobe and wake

check trip_valid_without_strobe_refused {
    refuses [standin 2000 blown_high {"pulse(0 {vdd} 10n" "pulse(0 0 10n"}] {after a rise of sae}
}

check trip_valid_before_strobe_ignored {
    set early "pwl(0 0 3n 0 3.2n {vdd} 5n {vdd} 5.2n 0 15n 0 15.2n {vdd} 45n {vdd} 45.2n 0)"
    set found [trip::find [standin 2000 blown_high [list "pulse(0 {vdd} 15n 0.2n 0.2n 30n)" $early]]]
    if {abs([dict get $found valid_s] - 15.1e-9) > 0.1e-9} {
        error "dvalid taken at [dict get $found valid_s] s, not at its rise after sae near 15.1 ns"
    }
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.01} {
        error "trip_ohm [dict get $found trip_ohm] with an early dvalid"
    }
}

check trip_margin_reads_wake {
    set edits {
        "vdd=1.8" "vdd=1.8 wake=0"
        "pulse(0 {vdd} 10n" "pulse(0 {vdd} {10e-9 + wake * 200e-9}"
        "pulse(0 {vdd} 15n" "pulse(0 {vdd} {15e-9 + wake * 200e-9}"
    }
    set found [trip::find [standin 2000 blown_high $edits] margin_params {wake 1} margin_stop 300e-9 search_params {wake 0}]
    if {abs([dict get $found valid_s] - 215.1e-9) > 0.2e-9} {
        error "the intact read's dvalid at [dict get $found valid_s] s, not after the wake near 215.1 ns"
    }
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.01} {
        error "trip_ohm [dict get $found trip_ohm] with the margin reads after a wake"
    }
}

# read margin

check trip_blown_read_as_intact {
    set found [trip::find [standin 2000 blown_band]]
    if {[dict get $found reads_ok] != 0} {
        error "reads_ok is 1 although 5000 ohm reads intact"
    }
}

check trip_margin_alone {
    if {[dict get [trip::check [standin 2000]] reads_ok] != 1} {
        error "reads_ok is not 1 with the threshold at 2000 ohm"
    }
    if {[dict get [trip::check [standin 2000 blown_band]] reads_ok] != 0} {
        error "reads_ok is 1 although 5000 ohm reads intact"
    }
    refuses_check [standin 2000 blown_low] {inverted}
}

# the margin reads take their own largest step, the search reads the common one
check trip_margin_largest_step {
    set log [file join $work largest.log]
    trip::find [standin 2000] largest 0.2e-9 margin_largest 0.3e-9 log $log
    set stream [open $log]
    set text [read $stream]
    close $stream
    set margin [regexp -all -line {^tran \S+ \S+ 0 0.3e-9$} $text]
    set search [regexp -all -line {^tran \S+ \S+ 0 0.2e-9$} $text]
    set other [regexp -all -line {^tran } $text]
    if {$margin != 2 || $search < 8 || $margin + $search != $other} {
        error "$margin margin and $search search transients at their steps, of $other"
    }
}

check trip_outside_range_fails {
    refuses [standin 4500] {outside the search range}
}

# polarity

check trip_inverted_polarity_refused {
    refuses [standin 2000 blown_low] {inverted}
}

# broken simulator output

check trip_missing_measure_fails {
    refuses [standin 2000 blown_high {"pulse(0 {vdd} 15n" "pulse(0 0 15n"}] {valid_s}
}

check trip_missing_output_fails {
    refuses [standin 2000] {no value} simulator [list tclsh [file join $here cases silent_simulator.tcl]]
}

check trip_garbled_output_fails {
    refuses [standin 2000] {not a number} simulator [list tclsh [file join $here cases garbled_simulator.tcl]]
}

check trip_failed_simulation_fails {
    refuses [standin 2000 blown_high {".end" "vshort bl 0 0.2\n.end"}] {simulator failed}
}

file delete -force $work
exit [expr {$failures > 0}]
