#!/usr/bin/env tclsh
# the read checker on synthetic autoload waveforms, with the sequencer's outputs beside the core's

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root benches read_check.tcl]
set pattern_path [file join $root tests cases pattern.txt]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] read_check_autoload_[pid]]
file mkdir $folder

set vdd 1.8

set words {}
set stream [open $pattern_path]
foreach line [split [read $stream] \n] {
    if {[regexp {^(\d+)\s+([01]{8})$} [string trim $line] -> address bits]} {
        lappend words $bits
    }
}
close $stream

proc level {high} {
    expr {$high ? $::vdd : 0.0}
}

# the core reads word k at edge k (k = 0 to 15), its dout and dvalid valid from 30 ns after that edge to 2 ns after
# the next; the sequencer loads word k into data at edge k + 1 and holds data_valid high for that cycle, then raises
# autoload_done at edge 17. changes: flip {WORD BIT} on data, late_word 1 (data shows the previous word), stuck WORD
# (data_valid stays high one more cycle), no_done 1, error 1 (read_error high from edge 17), error_pulse CYCLE
# (read_error high for that one cycle), drop COLUMN
proc waveform {name changes} {
    global words vdd folder
    set names {time v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid)}
    foreach bit {0 1 2 3 4 5 6 7} {
        lappend names v(dout$bit)
    }
    foreach bit {0 1 2 3 4 5 6 7} {
        lappend names v(data$bit)
    }
    lappend names v(data_valid) v(autoload_done) v(read_error)
    set lines {}
    for {set step 0} {$step <= 2000} {incr step} {
        # time in steps of 0.5 ns, so that every edge falls exactly on a point: the first edge at step 20, a period
        # of 100 steps
        set t [expr {$step * 0.5e-9}]
        set since [expr {$step - 20}]
        set clk [expr {$since >= 0 && $since % 100 < 50 ? $vdd : 0.0}]
        set cycle [expr {$since >= 0 ? $since / 100 : -1}]
        set address [expr {max(0, min(($since + 50) / 100, 15))}]
        set rd [expr {$since < 1550}]
        set core [expr {$since >= 60 ? ($since - 60) / 100 : -1}]
        set dvalid [expr {$core >= 0 && $core <= 15 && $since - 60 - 100 * $core <= 44}]
        set dout 00000000
        if {$core >= 0 && $core <= 15} {
            set dout [lindex $words $core]
        }
        set loaded [expr {min($cycle - 1, 15)}]
        set data 00000000
        if {$loaded >= 0} {
            set data [lindex $words [expr {[dict exists $changes late_word] ? max($loaded - 1, 0) : $loaded}]]
        }
        set data_valid [expr {$cycle >= 1 && $cycle <= 16}]
        if {[dict exists $changes stuck] && $cycle == [dict get $changes stuck] + 2} {
            set data_valid 1
        }
        set done [expr {$cycle >= 17 && ![dict exists $changes no_done]}]
        set error [expr {$cycle >= 17 && [dict exists $changes error]}]
        if {[dict exists $changes error_pulse] && $cycle == [dict get $changes error_pulse]} {
            set error 1
        }
        set row [list $t $clk [level $rd]]
        foreach bit {0 1 2 3} {
            lappend row [level [expr {($address >> $bit) & 1}]]
        }
        lappend row [level $dvalid]
        foreach bit {0 1 2 3 4 5 6 7} {
            lappend row [level [string index $dout [expr {7 - $bit}]]]
        }
        foreach bit {0 1 2 3 4 5 6 7} {
            set value [string index $data [expr {7 - $bit}]]
            if {[dict exists $changes flip] && [lindex [dict get $changes flip] 0] == $loaded &&
                [lindex [dict get $changes flip] 1] == $bit} {
                set value [expr {1 - $value}]
            }
            lappend row [level $value]
        }
        lappend row [level $data_valid] [level $done] [level $error]
        lappend lines $row
    }
    if {[dict exists $changes drop]} {
        set column [lsearch -exact $names [dict get $changes drop]]
        set names [lreplace $names $column $column]
        set lines [lmap row $lines {lreplace $row $column $column}]
    }
    set path [file join $folder $name.txt]
    set stream [open $path w]
    puts $stream [join $names " "]
    foreach row $lines {
        puts $stream [join $row " "]
    }
    close $stream
    return $path
}

proc run_checker {path} {
    global checker vdd pattern_path
    set status [catch {exec tclsh $checker $path $vdd $pattern_path 2>@1} output]
    list $status $output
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

# bits that differ between each pattern word and the one before it, which a sequencer one word late shows
set late 0
foreach previous [concat [list [lindex $words 0]] [lrange $words 0 end-1]] word $words {
    foreach a [split $previous ""] b [split $word ""] {
        incr late [expr {$a ne $b}]
    }
}

lassign [run_checker [waveform clean {}]] status output
expect autoload_check_clean {$status == 0 && [figure $output reads] == 16 && [figure $output words] == 16 &&
                             [figure $output errors] == 0}

lassign [run_checker [waveform flip {flip {5 6}}]] status output
expect autoload_check_one_flipped_data_bit {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform late {late_word 1}]] status output
expect autoload_check_word_one_late {$status == 0 && $late > 8 && [figure $output errors] == $late}

lassign [run_checker [waveform stuck {stuck 15}]] status output
expect autoload_check_extra_word {$status == 0 && [figure $output words] == 16 && [figure $output errors] == 8}

lassign [run_checker [waveform no_done {no_done 1}]] status output
expect autoload_check_without_done {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform error {error 1}]] status output
expect autoload_check_read_error {$status == 0 && [figure $output errors] == 1}

lassign [run_checker [waveform error_pulse {error_pulse 8}]] status output
expect autoload_check_read_error_pulse {$status == 0 && [figure $output read_error] == 1 && [figure $output errors] == 1}

lassign [run_checker [waveform no_done_column {drop v(autoload_done)}]] status output
expect autoload_check_missing_done_vector_fails {$status != 0}

lassign [run_checker [waveform no_data_column {drop v(data3)}]] status output
expect autoload_check_missing_data_vector_fails {$status != 0}

# as a post script: the waveform from $SIGNOFF_DIR/reads.txt and the pattern from its one argument
set post [file join $folder post]
file mkdir $post
file copy -force [waveform post_clean {}] [file join $post reads.txt]
proc run_post {arguments} {
    global checker post vdd
    set ::env(SIGNOFF_DIR) $post
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh $checker {*}$arguments 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    list $status $output
}
set root_dir [pwd]
cd $root
lassign [run_post {}] status output
expect autoload_check_post_default_pattern {$status == 0 && [figure $output errors] == 0}
lassign [run_post [list [file join $root tests cases pattern_intact.txt]]] status output
expect autoload_check_post_other_pattern {$status == 0 && [figure $output errors] > 0}
lassign [run_post [list [file join $folder absent_pattern.txt]]] status output
expect autoload_check_post_missing_pattern_fails {$status != 0}
cd $root_dir

if {![info exists env(KEEP)]} {file delete -force $folder}
