set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches trip_finder.tcl]

set work [file join /tmp trip_finder_test.[pid]]
file mkdir $work
set template [file join $here cases trip_standin.sp]
set select_ohm 50.0
set serial 0
set failures 0

# the latch offset of a typical sample at ss unless one is given
proc standin {rtrip {decision blown_high} {edits {}} {offset 0.015}} {
    global work template serial
    set stream [open $template]
    set text [read $stream]
    close $stream
    set decision [dict get {
        blown_high {(v(ohm) > {rtrip} ? 1 : 0)}
        blown_low {(v(ohm) < {rtrip} ? 1 : 0)}
        blown_band {(v(ohm) > {rtrip} && v(ohm) < 4800 ? 1 : 0)}
    } $decision]
    set text [string map [list @RTRIP@ $rtrip @OFFSET@ $offset @DECISION@ $decision] $text]
    set text [string map $edits $text]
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

# within half the finder's resolution of 0.5%, plus the select device's share
proc expect_trip {rtrip args} {
    global select_ohm
    set found [trip::find [standin $rtrip] {*}$args]
    set expected [expr {$rtrip + $select_ohm}]
    set error [expr {abs([dict get $found trip_ohm] / $expected - 1)}]
    if {$error > 0.0026} {
        error "trip_ohm [format %.1f [dict get $found trip_ohm]] against $expected ohm"
    }
    if {[dict exists $found reads_ok] && [dict get $found reads_ok] != 1} {
        error "reads_ok is [dict get $found reads_ok] with the threshold at $rtrip ohm"
    }
    return $found
}

# a stand-in read in Tcl: the sense nodes as in the stand-in deck, the trip at rtrip
proc model_read {rtrip offset rfuse} {
    dict create rfuse $rfuse blown [expr {$rfuse > $rtrip}] dout 0 cell_ohm [expr {$rfuse + 50.0}] valid 15e-9 \
        snf [expr {2050.0 / ($rfuse + 50)}] snr [expr {2050.0 / ($rtrip + 50) - $offset}]
}

proc swapped_read {rtrip offset rfuse} {
    set read [model_read $rtrip $offset $rfuse]
    dict replace $read snf [dict get $read snr] snr [dict get $read snf]
}

proc inverted_read {rtrip offset rfuse} {
    dict replace [model_read $rtrip $offset $rfuse] blown [expr {$rfuse < $rtrip}]
}

proc refuses_search {reader pattern} {
    if {![catch {trip::search $reader 1000.0 4000.0} message]} {
        error "the search returned [dict get $message rfuse] ohm instead of failing"
    }
    if {![regexp -nocase $pattern $message]} {
        error "the search failed for another reason: $message"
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
    set late {vvalid dvalid 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)}
    set deck [standin 2000 blown_high [list $late "vearly early 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)
vlate late 0 pulse(0 {vdd} 30n 0.2n 0.2n 30n)
bvalid dvalid 0 v = v(ohm) > 2000 ? v(late) : v(early)"]]
    set found [trip::find $deck]
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.0026} {
        error "trip_ohm [dict get $found trip_ohm] with dvalid later than in the first read"
    }
}

# a read near the trip that never raises dvalid fails the search, since that cell would fail in the array
check trip_read_without_valid_near_trip_fails {
    set valid {vvalid dvalid 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)}
    refuses [standin 2100 blown_high [list $valid "vearly early 0 pulse(0 {vdd} 15n 0.2n 0.2n 30n)
bvalid dvalid 0 v = abs(v(ohm) / 2100 - 1) < 0.01 ? 0 : v(early)"]] {valid_s at 2(0[89]|1[0-2])[0-9]\.}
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
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.0026} {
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
    if {abs([dict get $found trip_ohm] / 2050.0 - 1) > 0.0026} {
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
    set other [regexp -all -line {^tran [0-9]} $text]
    if {$margin != 2 || $search < 3 || $margin + $search != $other} {
        error "$margin margin and $search search transients at their steps, of $other"
    }
}

check trip_outside_range_fails {
    refuses [standin 4500] {outside the search range}
    refuses [standin 800] {outside the search range}
    refuses [standin 4500 blown_high {} -0.05] {outside the search range}
    refuses [standin 800 blown_high {} 0.2] {outside the search range}
}

# the search alone, as the model bench runs it

check trip_search_alone {
    set found [expect_trip 2600 margin 0]
    if {[dict exists $found reads_ok]} {
        error "the search alone made the margin reads"
    }
}

# search in fewer reads: within the resolution at every trip and offset, in at most six reads where the offset lies in
# the balance window, and still found, in more reads, where it does not

check trip_search_known_answers {
    foreach offset {0.003 0.015 0.035 -0.03 0.1} {
        foreach rtrip {1010 1300 2000 2600 3100 3980 2600 1300} {
            set found [trip::search [list model_read $rtrip $offset] 1000.0 4000.0]
            if {abs([dict get $found rfuse] / $rtrip - 1) > 0.0025} {
                error "[dict get $found rfuse] ohm against $rtrip ohm with an offset of $offset V"
            }
            if {[dict get $found blown] > 1.005 * [dict get $found intact]} {
                error "bracket from [dict get $found intact] to [dict get $found blown] ohm"
            }
            if {$offset > 0 && $offset < 0.05 && [dict get $found reads] > 6} {
                error "[dict get $found reads] reads for $rtrip ohm with an offset of $offset V"
            }
            if {[dict get $found reads] > 14} {
                error "[dict get $found reads] reads for $rtrip ohm with an offset of $offset V"
            }
        }
    }
}

check trip_search_outside_range_fails {
    refuses_search [list model_read 4500 0.015] {outside the search range}
    refuses_search [list model_read 900 0.015] {outside the search range}
    refuses_search [list model_read 4100 0.3] {outside the search range}
    refuses_search [list model_read 950 -0.2] {outside the search range}
}

# polarity

check trip_inverted_polarity_refused {
    refuses [standin 2000 blown_low] {inverted}
    refuses_search [list inverted_read 2000 0.015] {outside the search range}
    refuses_search [list inverted_read 2600 0.015] {outside the search range}
}

check trip_sense_nodes_swapped_refused {
    refuses [standin 2000 blown_high {"bsnf snf" "bsnf snr" "bsnr snr" "bsnr snf"}] {sense nodes are swapped}
    refuses_search [list swapped_read 2000 0.015] {sense nodes are swapped}
}

# broken simulator output

check trip_missing_measure_fails {
    refuses [standin 2000 blown_high {"pulse(0 {vdd} 15n" "pulse(0 0 15n"}] {valid_s}
}

check trip_missing_sense_node_fails {
    refuses [standin 2000 blown_high {"bsnf snf 0 v = 20500 * i(vcell)" ""}] {snf}
    refuses [standin 2000 blown_high {"bsnr snr 0 v = {2050 / (rtrip + 50) - offset}" "bsnr snr 0 v = 0"}] {no balance}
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
