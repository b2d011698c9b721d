#!/usr/bin/env tclsh
# the sequencer bench's reading of the Icarus benches' output

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sequencer.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

set bench "FAIL user_read: word 5 read 00100000\nchecks = 355\nfailures = 3\n"
set reset "unknown output 0000x at 3.0 ns\nsamples = 3776\nreset_unknowns = 2\nchecks = 316\nfailures = 5\n"

# known answers: failures and checks summed over both benches, the unknowns kept apart
report sequencer_known_answer [expr {[sequencer::judge $bench $reset] eq {8 2 671}}]
report sequencer_counts_not_swapped [expr {[lrange [sequencer::judge $bench "samples = 10\nreset_unknowns = 7\nchecks = 4\nfailures = 0"] 0 1] eq {3 7}}]
report sequencer_reset_failures_counted [expr {[lindex [sequencer::judge "checks = 355\nfailures = 0" $reset] 0] == 5}]

# missing, garbled and repeated lines fail
report sequencer_missing_failures [refuses {sequencer::judge "checks = 355\n" $reset} "no failures line*"]
report sequencer_missing_reset [refuses {sequencer::judge $bench "samples = 10\nchecks = 4\nfailures = 0\n"} "no reset_unknowns line*"]
report sequencer_missing_reset_failures [refuses {sequencer::judge $bench "samples = 10\nreset_unknowns = 0\nchecks = 4\n"} "no failures line*"]
report sequencer_garbled_failures [refuses {sequencer::judge "checks = 355\nfailures = 3x\n" $reset} "garbled*"]
report sequencer_negative_failures [refuses {sequencer::judge "checks = 355\nfailures = -1\n" $reset} "garbled*"]
report sequencer_repeated_failures [refuses {sequencer::judge "$bench\nfailures = 0\n" $reset} "*twice"]
report sequencer_empty_output [refuses {sequencer::judge "" ""} "no *"]

# a bench that checked nothing or a reset test that sampled or checked nothing fails
report sequencer_no_checks [refuses {sequencer::judge "checks = 0\nfailures = 0" $reset} "*no checks"]
report sequencer_no_samples [refuses {sequencer::judge $bench "samples = 0\nreset_unknowns = 0\nchecks = 4\nfailures = 0"} "*no samples"]
report sequencer_reset_no_checks [refuses {sequencer::judge $bench "samples = 10\nreset_unknowns = 0\nchecks = 0\nfailures = 0"} "the reset test made no checks"]
