set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join /tmp model_core_test.[pid]]
file mkdir $work
set binary [file join $work core.vvp]

if {[catch {exec iverilog -g2012 -o $binary [file join $root model fuse_core_model.sv] \
        [file join $here cases core_model_bench.sv] 2>@1} message]} {
    puts "not ok core_model_compiles ($message)"
    file delete -force $work
    exit 1
}
set parameters +model_parameters=[file join $here cases model_parameters.txt]
set status [catch {exec vvp -n $binary $parameters +pattern=[file join $here cases pattern.txt] 2>@1} output]

# pattern files with a short word, a stray digit and a missing word must stop the model
set stream [open [file join $here cases pattern.txt]]
set pattern [read $stream]
close $stream
set garbled 0
foreach {name old new} {short "5  00000010" "5  0000010" digit "5  00000010" "5  00000210" missing "5  00000010\n" ""} {
    set path [file join $work $name.txt]
    set stream [open $path w]
    puts -nonewline $stream [string map [list $old $new] $pattern]
    close $stream
    if {![catch {exec vvp -n $binary $parameters +pattern=$path 2>@1} message] ||
            ![regexp {unreadable pattern line|does not give all 16 words} $message]} {
        puts "not ok core_pattern_$name\_refused ([lindex [split [string trim $message] \n] 0])"
        incr garbled
    } else {
        puts "ok core_pattern_$name\_refused"
    }
}
file delete -force $work

# the bench prints its own ok and not ok lines; it must also get to its end
set expected {core_powered_down_idle core_read_before_wake_unknown core_back_to_back_pattern core_start_edge_previous_word
    core_access_time core_second_edge_word core_back_to_back_second_word core_valid_held_past_edge
    core_valid_cleared_after_hold core_failing_read_no_valid core_read_after_failures core_powered_down_in_read}
set failures $garbled
foreach line [split $output \n] {
    if {[regexp {^(not )?ok (\S+)} $line -> failed name]} {
        puts $line
        set expected [lsearch -all -inline -not -exact $expected $name]
        if {$failed ne ""} {
            incr failures
        }
    }
}
foreach name $expected {
    puts "not ok $name (the bench never reached it: [lindex [split [string trim $output] \n] end])"
    incr failures
}
if {$status && !$failures} {
    puts "not ok core_model_runs ($output)"
    incr failures
}
exit [expr {$failures > 0}]
