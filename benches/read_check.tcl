#!/usr/bin/env tclsh
# usage: read_check.tcl ?-all? ?READS VDD? ?PATTERN?
# defaults: $SIGNOFF_DIR/reads.txt, $SIGNOFF_VDD, tests/cases/pattern.txt
# with -all every word of the pattern must be read by the core, and a word that is not counts its eight bits

# a read starts at a rising clk edge with rd high; its word is taken at the next rising edge,
# with dout and dvalid sampled a setup time before it and dvalid again a hold time after it
set setup 0.5e-9
set hold 0.5e-9

proc fail {text} {
    puts stderr "read_check: $text"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} {
        fail "no waveform file $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set names [lmap word [lindex $lines 0] {string tolower $word}]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "$path has no header line of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: line [expr {$count + 2}] has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                fail "$path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    if {$count < 2} {
        fail "$path holds no waveform"
    }
    return $columns
}

proc column {table name} {
    if {![dict exists $table $name]} {
        fail "the waveform has no vector $name"
    }
    return [dict get $table $name]
}

# value of a waveform at time t, linear between points
proc value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        fail "time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

proc rising_edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous < $threshold && $v >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return $edges
}

proc read_pattern {path} {
    if {![file readable $path]} {
        fail "no pattern file $path"
    }
    set stream [open $path]
    set words [dict create]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\d+)\s+([01]{8})$} $line -> address bits]} {
            fail "unreadable pattern line '$line'"
        }
        dict set words $address $bits
    }
    close $stream
    return $words
}

set every_word 0
if {[lindex $argv 0] eq "-all"} {
    set every_word 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] == 3} {
    lassign $argv reads_path vdd pattern_path
} elseif {[llength $argv] <= 1 && [info exists env(SIGNOFF_DIR)] && [info exists env(SIGNOFF_VDD)]} {
    set reads_path [file join $env(SIGNOFF_DIR) reads.txt]
    set vdd $env(SIGNOFF_VDD)
    set pattern_path [expr {[llength $argv] == 1 ? [lindex $argv 0] : "tests/cases/pattern.txt"}]
} else {
    fail "usage: read_check.tcl READS VDD PATTERN, or run as a signoff post script with an optional PATTERN"
}
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "supply '$vdd' is not a positive number"
}
set threshold [expr {$vdd / 2.0}]
set table [read_table $reads_path]
set pattern [read_pattern $pattern_path]
set times [column $table time]

# columns present: dout0 and up, in order
set outputs {}
while {[dict exists $table "v(dout[llength $outputs])"]} {
    lappend outputs "v(dout[llength $outputs])"
}
if {$outputs eq {}} {
    fail "the waveform has no v(dout0)"
}

set edges [rising_edges $times [column $table v(clk)] $threshold]
set wrong [dict create]
set reads 0
set read_words [dict create]
foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
    if {[value_at $times [column $table v(rd)] $edge] < $threshold} continue
    set address 0
    foreach bit {0 1 2 3} {
        if {[value_at $times [column $table v(a$bit)] $edge] >= $threshold} {
            incr address [expr {1 << $bit}]
        }
    }
    if {![dict exists $pattern $address]} {
        fail "word $address is read but not in the pattern"
    }
    set expected [dict get $pattern $address]
    dict set read_words $address 1
    set sample [expr {$next - $setup}]
    set valid [expr {[value_at $times [column $table v(dvalid)] $sample] >= $threshold &&
                     [value_at $times [column $table v(dvalid)] [expr {$next + $hold}]] >= $threshold}]
    set got ""
    set bad 0
    foreach name $outputs bit [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $outputs] - 1}]] {
        set read [expr {[value_at $times [column $table $name] $sample] >= $threshold ? 1 : 0}]
        set got "$read$got"
        if {!$valid || $read != [string index $expected [expr {7 - $bit}]]} {
            incr bad
            dict set wrong $address,$bit 1
        }
    }
    set want [string range $expected [expr {8 - [llength $outputs]}] end]
    puts [format "read word %2d at %.2f ns: %s expected %s%s" $address [expr {$edge * 1e9}] $got $want \
              [expr {$valid ? ($bad ? " wrong" : "") : " without dvalid"}]]
    incr reads
}
if {$reads == 0} {
    fail "no read was started (no rising clk edge with rd high and a later edge)"
}
puts "reads = $reads"
if {$every_word} {
    foreach address [lsort -integer [dict keys $pattern]] {
        if {![dict exists $read_words $address]} {
            puts "word $address not read"
            foreach bit {0 1 2 3 4 5 6 7} {
                dict set wrong $address,$bit 1
            }
        }
    }
}

# with the sequencer in the bench, the words that it presents on data with data_valid, in autoload order 0 to 15;
# a bit is counted once when the core or the sequencer has it wrong, a missing word counts 8, an extra word 8, and an
# autoload that does not end with autoload_done high, or that raises read_error at any edge or at its end, 1
if {[dict exists $table v(data_valid)]} {
    set presented 0
    set extra 0
    set error 0
    foreach edge $edges {
        set sample [expr {$edge - $setup}]
        if {$sample < [lindex $times 0]} continue
        if {[value_at $times [column $table v(read_error)] $sample] >= $threshold} {
            set error 1
        }
        if {[value_at $times [column $table v(data_valid)] $sample] < $threshold} continue
        if {$presented > 15} {
            incr extra 8
            puts [format "extra word at %.2f ns" [expr {$edge * 1e9}]]
            continue
        }
        set expected [dict get $pattern $presented]
        set got ""
        foreach bit {0 1 2 3 4 5 6 7} {
            set read [expr {[value_at $times [column $table v(data$bit)] $sample] >= $threshold ? 1 : 0}]
            set got "$read$got"
            if {$read != [string index $expected [expr {7 - $bit}]]} {
                dict set wrong $presented,$bit 1
            }
        }
        puts [format "word %2d presented at %.2f ns: %s expected %s%s" $presented [expr {$edge * 1e9}] $got \
                  $expected [expr {$got eq $expected ? "" : " wrong"}]]
        incr presented
    }
    for {set address $presented} {$address < 16} {incr address} {
        puts "word $address not presented"
        foreach bit {0 1 2 3 4 5 6 7} {
            dict set wrong $address,$bit 1
        }
    }
    set end [lindex $times end]
    set done [expr {[value_at $times [column $table v(autoload_done)] $end] >= $threshold}]
    if {[value_at $times [column $table v(read_error)] $end] >= $threshold} {
        set error 1
    }
    puts "words = $presented"
    puts "autoload_done = $done"
    puts "read_error = $error"
    puts "errors = [expr {[dict size $wrong] + $extra + ($done && !$error ? 0 : 1)}]"
} else {
    puts "errors = [dict size $wrong]"
}
