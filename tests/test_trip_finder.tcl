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
    set deck [standin 2000 blown_high {"pulse(0 {vdd} 15n" "pulse(0 {vdd} {rfuse > 600 ? 30e-9 : 15e-9}"}]
    set found [trip::find $deck]
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.01} {
        error "trip_ohm [dict get $found trip_ohm] with dvalid later than in the first read"
    }
}

# read margin

check trip_blown_read_as_intact {
    set found [trip::find [standin 2000 blown_band]]
    if {[dict get $found reads_ok] != 0} {
        error "reads_ok is 1 although 5000 ohm reads intact"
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
