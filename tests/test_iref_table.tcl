#!/usr/bin/env tclsh
# the reference-current table's reading of trip and access runs and its rewrite of the datasheet

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts iref_table.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# one point of a fake run: the decks as signoff and the trip bench write them, and the benches' logs
proc fake_point {run name process vdd temp trip_value access_params trip_ohm reads_ok access_ns errors} {
    set trip [file join $run spec trip $name]
    set access [file join $run spec access $name]
    write [file join $trip trip.sp] "* trip\nvbias vbias 0 3.3\niiref vbias iref $trip_value\n.end\n"
    write [file join $trip command.log] "500 ohm read 0.000 V\nreads_ok = $reads_ok\ntrip_ohm = $trip_ohm\n"
    set deck "* run at $process, $vdd V, $temp C\n"
    foreach value [lrange $access_params 0 end-1] {
        append deck ".param iref=$value\n"
    }
    append deck "access time\n.param iref=10u\niiref vbias iref {iref}\n"
    if {[llength $access_params] > 1} {
        append deck ".param iref=[lindex $access_params end]\n"
    }
    write [file join $access run.sp] $deck
    write [file join $access run.log] "access_first = 2.3e-08\naccess_ns = $access_ns\n"
    write [file join $access post.log] "reads = 2\nerrors = $errors\n"
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] iref_table_test_[pid]]
file delete -force $work

# SPICE numbers with and without a scale
report iref_number_suffix [expr {abs([iref::spice_number 10u] - 1e-5) < 1e-18}]
report iref_number_exponent [expr {abs([iref::spice_number 8e-06] - 8e-6) < 1e-18}]
report iref_number_meg [expr {[iref::spice_number 1meg] == 1e6 && [iref::spice_number 2m] == 2e-3}]
report iref_number_garbled [refuses {iref::spice_number 10uA} "*not a number"]

# the corner's value wins over the deck's default, and the default holds without one
report iref_access_corner [expr {abs([iref::access_current ".param iref=1.2e-05\n.param iref=10u\niiref vbias iref {iref}\n.param iref=1.2e-05\n"] - 1.2e-5) < 1e-18}]
report iref_access_default [expr {abs([iref::access_current ".param iref=10u\niiref vbias iref {iref}\n"] - 1e-5) < 1e-18}]
report iref_access_fixed [refuses {iref::access_current "iiref vbias iref 10u\n"} "*does not take the parameter*"]
report iref_trip_missing [refuses {iref::trip_current "vbias vbias 0 3.3\n"} "*no single iiref*"]

# a run of two currents at two temperatures at tt, in an order that the table must sort
set run [file join $work run]
fake_point $run tt_iref_max_temp_125.0 tt 1.8 125 1.2e-05 {1.2e-05 1.2e-05} 2301.4 1 21.04 0
fake_point $run tt_iref_min_temp_-40.0 tt 1.8 -40 8e-06 {8e-06 8e-06} 2102.6 1 41.26 0
fake_point $run tt_iref_min_temp_125.0 tt 1.8 125 8e-06 {8e-06 8e-06} 2350.0 0 30.5 1
fake_point $run tt_iref_max_temp_-40.0 tt 1.8 -40 1.2e-05 {1.2e-05 1.2e-05} 2080.2 1 19.96 0
set lines [iref::table [iref::collect $run] 40 abc1234]
report iref_table_rows [expr {[llength $lines] == 6}]
report iref_table_order [expr {[string match "| 8 uA | tt, 1.80 V | -40 C | 2103 ohm | right | 41.3 ns, missed (40 ns) |*" [lindex $lines 2]]
    && [string match "| 12 uA | tt, 1.80 V | -40 C | 2080 ohm |*" [lindex $lines 3]]
    && [string match "| 8 uA | tt, 1.80 V | 125 C | 2350 ohm | wrong, missed | 30.5 ns, 1 bits misread |*" [lindex $lines 4]]
    && [string match "| 12 uA | tt, 1.80 V | 125 C | 2301 ohm | right | 21.0 ns | `make iref-range`, abc1234 |" [lindex $lines 5]]}]

# the limit is taken from the specification, and a time under it is not marked
set limits [file join $work limits.toml]
write $limits "\[\[spec\]\]\nname = \"access_time\"\nfigure = \"access.access_ns\"\nmax = 40\nunit = \"ns\"\n\n\[\[spec\]\]\nname = \"access_time_stretch\"\nmax = 20\n"
report iref_limit_row [expr {[iref::access_limit $limits] == 40}]
write $limits "\[\[spec\]\]\nname = \"access_time_stretch\"\nmax = 20\n"
report iref_limit_missing [refuses {iref::access_limit $limits} "*no access_time row*"]

# the datasheet's table is replaced, and the text around it kept
set sheet "## Electrical characteristics\n\nText.\n\n$iref::header\n|---|\n| old | row |\n\nAfter.\n"
set new [iref::replace $sheet $lines]
report iref_replace_table [expr {[string first "| old | row |" $new] < 0 && [string first [lindex $lines 5] $new] > 0
    && [string match "*Text.\n\n$iref::header\n*" $new] && [string match "*\n\nAfter.\n" $new]}]
report iref_replace_missing [refuses {iref::replace "## Electrical characteristics\n" $lines} "*0 reference-current tables*"]

# a point without its access run, a garbled or repeated figure, a single current and a disagreeing current fail
file delete -force [file join $run spec access tt_iref_max_temp_125.0]
report iref_missing_access [refuses {iref::collect $run} "*differ"]
fake_point $run tt_iref_max_temp_125.0 tt 1.8 125 1.2e-05 {1.2e-05 1.2e-05} 2301.4x 1 21.04 0
report iref_garbled_trip [refuses {iref::collect $run} "garbled*"]
fake_point $run tt_iref_max_temp_125.0 tt 1.8 125 1.2e-05 {1.2e-05 1.2e-05} 2301.4 1 21.04 0
write [file join $run spec trip tt_iref_max_temp_125.0 command.log] "reads_ok = 1\ntrip_ohm = 2301.4\ntrip_ohm = 2301.4\n"
report iref_repeated_figure [refuses {iref::collect $run} "*twice"]
fake_point $run tt_iref_max_temp_125.0 tt 1.8 125 1e-05 {1.2e-05 1.2e-05} 2301.4 1 21.04 0
report iref_currents_disagree [refuses {iref::collect $run} "*the access run*"]
fake_point $run tt_iref_max_temp_125.0 tt 1.8 125 1.2e-05 {1.2e-05 1.2e-05} 2301.4 2 21.04 0
report iref_reads_ok_range [refuses {iref::collect $run} "reads_ok is 2*"]

set single [file join $work single]
fake_point $single tt_temp_-40.0 tt 1.8 -40 10u {10u} 2100 1 27 0
report iref_single_current [refuses {iref::table [iref::collect $single] 40 abc1234} "*only one reference current"]

# a temperature that lacks one of the currents fails
set uneven [file join $work uneven]
fake_point $uneven tt_iref_min_temp_-40.0 tt 1.8 -40 8e-06 {8e-06 8e-06} 2100 1 30 0
fake_point $uneven tt_iref_max_temp_-40.0 tt 1.8 -40 1.2e-05 {1.2e-05 1.2e-05} 2080 1 20 0
fake_point $uneven tt_iref_min_temp_125.0 tt 1.8 125 8e-06 {8e-06 8e-06} 2350 1 30 0
report iref_uneven_points [refuses {iref::table [iref::collect $uneven] 40 abc1234} "tt, 125 C has currents*"]

# a mismatch sample and a dirty tree are refused
set sampled [file join $work sampled]
fake_point $sampled ss_temp_-40_vdd_1.6_sample_1 ss 1.6 -40 10u {10u} 2100 1 27 0
report iref_refuses_samples [refuses {iref::collect $sampled} "*mismatch sample*"]
report iref_refuses_dirty [refuses {iref::main $run [file join $work none.md] $limits abc1234-dirty} "*clean tree"]

file delete -force $work
