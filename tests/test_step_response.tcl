#!/usr/bin/env tclsh
# the step-response measurement on synthetic waves whose settling time and overshoot are known

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches step.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] step_test_[pid]]
file mkdir $folder

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# second-order response to steps at 50 ns and 250 ns from 1.0 V, each with its own size and damping
proc wave {natural first second {zeta_first 1.0} {zeta_second {}}} {
    if {$zeta_second eq ""} {
        set zeta_second $zeta_first
    }
    set times {}
    set values {}
    for {set i 0} {$i <= 9000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        set v 1.0
        foreach {edge size zeta} [list 50e-9 $first $zeta_first 250e-9 $second $zeta_second] {
            if {$t < $edge} continue
            set x [expr {($t - $edge) * $natural}]
            if {$zeta >= 1.0} {
                set unit [expr {1.0 - exp(-$x)}]
            } else {
                set damped [expr {sqrt(1.0 - $zeta * $zeta)}]
                set unit [expr {1.0 - exp(-$zeta * $x) * (cos($damped * $x) + $zeta / $damped * sin($damped * $x))}]
            }
            set v [expr {$v + $size * $unit}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# a first-order step settles to 1% after tau ln 100 and does not overshoot
lassign [wave [expr {1.0 / 5e-9}] 0.08 -0.08] times values
lassign [step::response $times $values 50e-9 250e-9] settle overshoot
report step_first_order_settling [near $settle [expr {5e-9 * log(100.0)}] 0.1e-9]
report step_first_order_no_overshoot [near $overshoot 0.0 1e-9]

# zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%, on a rising and on a falling step
set pi [expr {acos(-1.0)}]
set expected [expr {100.0 * exp(-$pi * 0.5 / sqrt(0.75))}]
lassign [wave [expr {2 * $pi * 50e6}] 0.08 -0.08 0.5] times values
lassign [step::response $times $values 50e-9 250e-9] settle rising
lassign [step::response $times $values 250e-9 450e-9] settle falling
report step_overshoot_rising [near $rising $expected 0.3]
report step_overshoot_falling [near $falling $expected 0.3]
# the envelope exp(-zeta wn t) falls under 1% after ln(100 / sqrt(1 - zeta^2)) / (zeta wn), 30 ns here; the
# last crossing of the band comes earlier, at a zero of the envelope's oscillation
set envelope [expr {log(100.0 / sqrt(0.75)) / (0.5 * 2 * $pi * 50e6)}]
report step_underdamped_settling [expr {$settle <= $envelope && $settle > $envelope - 10e-9}]

# the worst of two unequal steps, in both orders
set worse [expr {100.0 * exp(-$pi * 0.3 / sqrt(0.91))}]
lassign [wave [expr {2 * $pi * 50e6}] 0.08 -0.02 0.5 0.3] times values
lassign [step::worst $times $values {50e-9 250e-9} 450e-9] settle_last worse_last
lassign [step::response $times $values 250e-9 450e-9] slow
lassign [step::response $times $values 50e-9 250e-9] fast
lassign [wave [expr {2 * $pi * 50e6}] 0.02 -0.08 0.3 0.5] times values
lassign [step::worst $times $values {50e-9 250e-9} 450e-9] settle_first worse_first
report step_worst_both_orders [expr {[near $worse_last $worse 0.3] && [near $worse_first $worse 0.3]}]
report step_worst_settling_both_orders [expr {$slow > $fast + 5e-9 && [near $settle_last $slow 0.1e-9] \
    && [near $settle_first $slow 0.1e-9]}]

# a step that has not settled by the end of its window, or no step at all, is refused
lassign [wave [expr {1.0 / 60e-9}] 0.08 -0.08] times values
report step_unsettled_refused [catch {step::response $times $values 50e-9 250e-9}]
lassign [wave [expr {1.0 / 5e-9}] 0.0 0.0] times values
report step_missing_step_refused [catch {step::response $times $values 50e-9 250e-9}]

# waveform files: a good one reads, a missing, garbled or headless one is refused
proc write {name text} {
    global folder
    set path [file join $folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}
set text "time v(snf_drawn)\n"
for {set i 0} {$i < 30} {incr i} {
    append text "[expr {$i * 1e-9}] 1.0\n"
}
set waves [waves::read [write good.data $text]]
report step_reads_waves [expr {[llength [dict get $waves v(snf_drawn)]] == 30}]
report step_missing_file_refused [catch {waves::read [file join $folder none.data]}]
report step_garbled_value_refused [catch {waves::read [write garbled.data [string map {"5e-9 1.0" "5e-9 nan?"} $text]]}]
report step_short_line_refused [catch {waves::read [write short.data [string map {"5e-9 1.0" "5e-9"} $text]]}]
report step_headless_refused [catch {waves::read [write headless.data [join [lrange [split $text \n] 1 end] \n]]}]
report step_time_order_refused [catch {waves::read [write order.data [string map {"5e-9 1.0" "1e-9 1.0"} $text]]}]

file delete -force $folder
