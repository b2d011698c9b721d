#!/usr/bin/env tclsh
# the read checker on synthetic waveforms whose answer is known

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root benches read_check.tcl]
set pattern [file join $root tests cases pattern.txt]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] read_check_test_[pid]]
file mkdir $folder

set vdd 1.8
set period 50e-9
set first_edge 10e-9

# words read at the edges 10, 60 and 110 ns, from the pattern: 0 -> 00000000, 1 -> 11111111, 2 -> 01010101
set words {00000000 11111111 01010101}

proc level {high} {
    expr {$high ? $::vdd : 0.0}
}

# one waveform file; changes is a dict of overrides: {bit READ VALUE}, dvalid_end SECONDS, dvalid_off READ,
# high LEVEL, low LEVEL, drop COLUMN, garble 1
proc waveform {name changes} {
    global period first_edge words vdd folder
    set high [expr {[dict exists $changes high] ? [dict get $changes high] : $vdd}]
    set low [expr {[dict exists $changes low] ? [dict get $changes low] : 0.0}]
    set names {time v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)}
    if {[dict exists $changes drop]} {
        set names [lsearch -all -inline -not -exact $names [dict get $changes drop]]
    }
    set lines [list [join $names " "]]
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set phase [expr {fmod($t - $first_edge + 10 * $period, $period)}]
        set clk [expr {$phase < $period / 2 ? $vdd : 0.0}]
        if {$t < $first_edge} {
            set clk 0.0
        }
        # address k from the falling edge before read k
        set read [expr {int(floor(($t - $first_edge + $period / 2) / $period))}]
        set address [expr {max(0, min($read, 2))}]
        # data of read k from 30 ns after its edge
        set done [expr {int(floor(($t - $first_edge - 30e-9) / $period))}]
        set valid 0
        set end_of_valid [expr {[dict exists $changes dvalid_end] ? [dict get $changes dvalid_end] : 2e-9}]
        if {$done >= 0 && $t - ($first_edge + $done * $period + 30e-9) <= 20e-9 + $end_of_valid} {
            set valid 1
        }
        if {[dict exists $changes dvalid_off] && $done == [dict get $changes dvalid_off]} {
            set valid 0
        }
        set bits 00000000
        if {$done >= 0 && $done <= 2} {
            set bits [lindex $words $done]
        }
        set row [list $t $clk $vdd]
        foreach bit {0 1 2 3} {
            lappend row [level [expr {($address >> $bit) & 1}]]
        }
        lappend row [level $valid]
        foreach bit {0 1 2 3 4 5 6 7} {
            set value [string index $bits [expr {7 - $bit}]]
            if {[dict exists $changes bit] && [lindex [dict get $changes bit] 0] == $done && [lindex [dict get $changes bit] 1] == $bit} {
                set value [expr {1 - $value}]
            }
            lappend row [expr {$value ? $high : $low}]
        }
        if {[dict exists $changes drop]} {
            set full {time v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)}
            set row [lreplace $row [lsearch $full [dict get $changes drop]] [lsearch $full [dict get $changes drop]]]
        }
        lappend lines [join $row " "]
    }
    if {[dict exists $changes garble]} {
        lset lines 100 [string map {e- x-} [lindex $lines 100]]
    }
    set path [file join $folder $name.txt]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

proc run_checker {path {options {}} {words {}}} {
    global checker vdd pattern
    set status [catch {exec tclsh $checker {*}$options $path $vdd [expr {$words eq "" ? $pattern : $words}] 2>@1} output]
    list $status $output
}

# a pattern of the first count words of the fixed one
proc short_pattern {count} {
    global pattern folder
    set stream [open $pattern]
    set kept {}
    foreach line [split [read $stream] \n] {
        if {[regexp {^(\d+)\s+[01]{8}$} [string trim $line] -> address] && $address < $count} {
            lappend kept [string trim $line]
        }
    }
    close $stream
    set path [file join $folder pattern_$count.txt]
    set stream [open $path w]
    puts $stream [join $kept \n]
    close $stream
    return $path
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

proc expect {case condition} {
    puts [expr {[uplevel 1 [list expr $condition]] ? "ok $case" : "not ok $case"}]
}

lassign [run_checker [waveform clean {}]] status output
expect read_check_clean_reads {$status == 0 && [figure $output reads] == 3 && [figure $output errors] == 0}

lassign [run_checker [waveform one_bit {bit {2 3}}]] status output
expect read_check_one_flipped_bit {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform first_bit {bit {0 0}}]] status output
expect read_check_flip_in_first_word {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform no_valid {dvalid_off 1}]] status output
expect read_check_missing_dvalid_counts_word {$status == 0 && [figure $output errors] == 8}

lassign [run_checker [waveform short_hold {dvalid_end -0.4e-9}]] status output
expect read_check_dvalid_without_hold {$status == 0 && [figure $output errors] == 24}

lassign [run_checker [waveform weak_levels {high 1.2 low 0.6}]] status output
expect read_check_threshold_at_half_supply {$status == 0 && [figure $output errors] == 0}

lassign [run_checker [waveform low_high {high 0.85}]] status output
expect read_check_level_below_half_supply_is_low {$status == 0 && [figure $output errors] == 12}

lassign [run_checker [file join $folder absent.txt]] status output
expect read_check_missing_file_fails {$status != 0}

lassign [run_checker [waveform garbled {garble 1}]] status output
expect read_check_garbled_file_fails {$status != 0}

lassign [run_checker [waveform no_dvalid_column {drop v(dvalid)}]] status output
expect read_check_missing_vector_fails {$status != 0}

# every word of the pattern must be read with -all: 13 of the 16 are missing, 8 bits each
lassign [run_checker [waveform clean {}] -all] status output
expect read_check_all_counts_unread_words {$status == 0 && [figure $output reads] == 3 && [figure $output errors] == 104}

lassign [run_checker [waveform clean {}] -all [short_pattern 3]] status output
expect read_check_all_words_read {$status == 0 && [figure $output errors] == 0}

lassign [run_checker [waveform one_bit {bit {2 3}}] -all [short_pattern 3]] status output
expect read_check_all_with_flipped_bit {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform clean {}] {} [short_pattern 2]] status output
expect read_check_word_outside_pattern_fails {$status != 0}

file delete -force $folder
