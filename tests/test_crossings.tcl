#!/usr/bin/env tclsh
# the crossings page writer on made-up runs whose answer is known

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]

proc write {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc check {name condition} {
    puts [expr {$condition ? "ok $name" : "not ok $name"}]
}

set config {
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.60
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.60
temp = 125
res = "low"
cap = "low"

[[bench]]
name = "mirror"

[[spec]]
name = "trip_samples"
figure = "trip.trip_ohm"
statistic = "sigma/mean"
corners = ["slow_cold", "fast_hot"]
samples = 40
stretch = true
}

set limits {
kind = "models"

[[corner]]
name = "tt"
vdd = 1.80

[[spec]]
name = "copy_error"
figure = "mirror.copy_error_pct"
max = 1.0
unit = "%"
at = {vdd = 1.60}

[[spec]]
name = "read_margin"
figure = "trip.reads_ok"
min = 1
samples = 40

[[spec]]
name = "trip_spread"
figure = "trip.trip_ohm"
statistic = "sigma/mean"
max = 0.0833
samples = 40

[[spec]]
name = "trip_spread_stretch"
figure = "trip.trip_ohm"
statistic = "sigma/mean"
max = 0.05
samples = 40
stretch = true

[[spec]]
name = "fvf_stability"
figure = "loop.fvf_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "boost_stability"
figure = "loop.boost_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "access_time"
figure = "access.access_ns"
max = 40
unit = "ns"

[[spec]]
name = "access_time_stretch"
figure = "access.access_ns"
max = 20
unit = "ns"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.trip_error_pct"
max = 10
}

# one corner's logs; values is a dict of figure overrides, drop a figure to leave out
proc runs {case corner values {drop {}}} {
    global folder
    set figures [dict merge {vbl 0.0985 copy_error_fuse_pct 0.25 copy_error_ref_pct 0.31 copy_error_pct 0.31
        fvf_pm_deg 71.1 boost_pm_deg 65.7 reads_ok 1 access_ns 18.5 reads 2 errors 0} $values]
    set logs {
        mirror {run.log {vbl copy_error_fuse_pct copy_error_ref_pct copy_error_pct}}
        loop {post.log {fvf_pm_deg boost_pm_deg}}
        margin {command.log {reads_ok}}
        access {run.log {access_ns} post.log {reads errors}}
    }
    if {![file isdirectory [file join $folder $case spec trip ${corner}_sample_1]]} {
        global recorded
        trips $case $corner $recorded
    }
    foreach {bench files} $logs {
        foreach {log names} $files {
            set text "Circuit: * run\n"
            foreach name $names {
                if {$name ne $drop} {
                    append text "$name = [dict get $figures $name]\n"
                }
            }
            write [file join $folder $case spec $bench $corner $log] $text
        }
    }
}

# the recorded trip_ohm of 40 samples
set recorded {}
set stream [open [file join $root tests cases trip_samples.txt]]
foreach entry [split [read $stream] \n] {
    if {[regexp {^\s*(\d+)\s+(\S+)\s*$} $entry -> sample value]} {
        lappend recorded $value
    }
}
close $stream

# one crossing's trip samples: value and reads_ok per sample, with some logs replaced whole; the drawn channel unless
# a schematic one is asked for
proc trips {case corner values {logs {}} {channel drawn}} {
    global folder
    set cells [dict get {
        drawn ".subckt sense_channel bl sae vdd vss\nX0 snr garef cdref vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2\nC0 snr vss 1.2f\n.ends\n"
        schematic ".subckt sense_channel bl sae vdd vss\nxclampfuse bl gafuse vdd vss fvf_clamp\n.ends\nC9 bl vss 1f\n"
    } $channel]
    set sample 0
    foreach value $values {
        incr sample
        set path [file join $folder $case spec trip ${corner}_sample_$sample]
        write [file join $path cells.spice] ".subckt fuse_bit bl wl vss\n.ends\n$cells"
        if {[dict exists $logs $sample]} {
            write [file join $path command.log] [dict get $logs $sample]
        } else {
            write [file join $path command.log] "500 ohm read 0.000 V, 5000 ohm read 1.601 V\nreads_ok = 1\ntrip at 2308.2 ohm of fuse\ntrip_ohm = $value\n"
        }
    }
}

proc scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

# the same mean, the deviations doubled
proc widened {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    lmap value $values {expr {$mean + 2 * ($value - $mean)}}
}

proc page {case} {
    global folder script
    set output [file join $folder $case crossings.md]
    set status [catch {exec tclsh $script [file join $folder $case] [file join $folder config.toml] \
        [file join $folder limits.toml] $output "make crossings" abc1234 2>@1} message]
    if {$status} {
        return [list 1 $message]
    }
    set stream [open $output]
    set text [read $stream]
    close $stream
    return [list 0 $text]
}

# the table line of one crossing in one bench's section
proc line {text bench corner} {
    set section [lindex [regexp -inline "## $bench\n(.*?)(\n## |\$)" $text] 1]
    foreach row [split $section \n] {
        if {[string match "| $corner |*" $row]} {
            return $row
        }
    }
    return ""
}

write [file join $folder config.toml] $config
write [file join $folder limits.toml] $limits

# all met: values as printed, run and generator named
runs clean slow_cold {}
runs clean fast_hot {copy_error_pct 0.6184 fvf_pm_deg 48.2}
lassign [page clean] status text
check crossings_clean_runs [expr {$status == 0}]
check crossings_names_generator [string match "*generated by scripts/crossings.tcl*" $text]
check crossings_names_run [string match "*`make crossings` on commit abc1234*" $text]
check crossings_copy_error_value [string match "| fast_hot | 0.0985 | 0.25 | 0.31 | 0.6184 | met |" [line $text mirror fast_hot]]
check crossings_margin_value [string match "| fast_hot | 48.2 | 65.7 | met |" [line $text loop fast_hot]]
check crossings_corner_table [string match "*| slow_cold | ss | 1.60 V | -40 C | high | high |*" $text]
check crossings_all_met [string match "*is met at every crossing*" $text]
check crossings_units [string match "*| Crossing | vbl (V) | copy_error_fuse_pct (%) | copy_error_ref_pct (%) | copy_error_pct (%) | Status |*" $text]

# a max row missed at the first crossing, then at the second
foreach {case bad good} {max_first slow_cold fast_hot max_second fast_hot slow_cold} {
    runs $case $bad {copy_error_pct 1.2}
    runs $case $good {}
    lassign [page $case] status text
    check crossings_${case}_runs [expr {$status == 0}]
    check crossings_${case}_missed [string match "*missed copy_error (at most 1.0 %)*" [line $text mirror $bad]]
    check crossings_${case}_other_met [string match "*| met |" [line $text mirror $good]]
    check crossings_${case}_listed [string match "*- mirror at $bad: copy_error missed, copy_error_pct = 1.2*" $text]
}

# a min row just below and just above its bar
runs min_row slow_cold {boost_pm_deg 44.9}
runs min_row fast_hot {boost_pm_deg 45.1}
lassign [page min_row] status text
check crossings_min_below [string match "*missed boost_stability*" [line $text loop slow_cold]]
check crossings_min_above [string match "*| met |" [line $text loop fast_hot]]

# a stretch row is shown but is no miss; the plain row is
runs stretch slow_cold {access_ns 26.6}
runs stretch fast_hot {access_ns 41}
lassign [page stretch] status text
check crossings_stretch_shown [string match "*stretch missed access_time_stretch*" [line $text access slow_cold]]
check crossings_stretch_not_listed [expr {![string match "*- access at slow_cold*" $text]}]
check crossings_plain_listed [string match "*- access at fast_hot: access_time missed*" $text]
check crossings_stretch_summary [string match "*The stretch row access_time_stretch is missed at slow_cold, fast_hot.*" $text]

# a misread word and a failed margin read, the latter through the trip bench's row
runs reads slow_cold {errors 3 reads_ok 0}
runs reads fast_hot {}
lassign [page reads] status text
check crossings_misread [string match "*missed access reads (at most 0 bits)*" [line $text access slow_cold]]
check crossings_margin_failed [string match "*missed read_margin (at least 1)*" [line $text margin slow_cold]]

# a measure that found nothing is shown and listed
runs failed slow_cold {access_ns failed}
runs failed fast_hot {}
lassign [page failed] status text
check crossings_failed_shown [string match "| slow_cold | none |*no access_ns*" [line $text access slow_cold]]
check crossings_failed_listed [string match "*- access at slow_cold: access_ns has no value*" $text]

# the trip spread of the recorded samples, and the mean with it, at both crossings
lassign [page clean] status text
check crossings_trip_recorded [string match "| slow_cold | 40 | 40 | 2157.6 | 0.0629 | 40 | stretch missed trip_spread_stretch (at most 0.05) |" [line $text trip slow_cold]]
check crossings_trip_stretch_summary [string match "*The stretch row trip_spread_stretch is missed at slow_cold, fast_hot.*" $text]
check crossings_trip_limits_named [string match "*judged against trip_spread at most 0.0833 and trip_spread_stretch at most 0.05.*" $text]
trips scaled slow_cold $recorded
trips scaled fast_hot [scaled $recorded 1.2]
runs scaled slow_cold {}
runs scaled fast_hot {}
lassign [page scaled] status text
check crossings_trip_scaled_mean [string match "| fast_hot | 40 | 40 | 2589.1 | 0.0629 | 40 |*" [line $text trip fast_hot]]

# a spread over the limit at the first crossing, then at the second
foreach {case wide narrow} {wide_first slow_cold fast_hot wide_second fast_hot slow_cold} {
    trips $case $wide [widened $recorded]
    trips $case $narrow $recorded
    runs $case slow_cold {}
    runs $case fast_hot {}
    lassign [page $case] status text
    check crossings_${case}_runs [expr {$status == 0}]
    check crossings_${case}_missed [string match "| $wide | 40 | 40 | 2157.6 | 0.1259 | 40 | missed trip_spread (at most 0.0833), stretch missed*" [line $text trip $wide]]
    check crossings_${case}_other [string match "| $narrow | 40 | 40 | 2157.6 | 0.0629 | 40 | stretch missed*" [line $text trip $narrow]]
    check crossings_${case}_listed [string match "*- trip at $wide: trip_spread missed, sigma over mean = 0.1259 (at most 0.0833)*" $text]
    check crossings_${case}_other_not_listed [expr {![string match "*- trip at $narrow:*" $text]}]
}

# a search read without dvalid, an empty log and a run that failed otherwise: listed by number with what the log
# says, left out of the spread, and a miss
set said "trip: no value of valid_s at 2138.6570986941806 ohm: dvalid never rose after a rise of sae within 50e-9 s"
trips missing fast_hot $recorded [dict create 7 "$said\n" 12 "" 31 "500 ohm read 0.000 V\ntimed out after 20 min\n"]
runs missing slow_cold {}
runs missing fast_hot {}
lassign [page missing] status text
check crossings_trip_missing_runs [expr {$status == 0}]
check crossings_trip_missing_row [string match "| fast_hot | 40 | 37 | * | * | 37 | *3 without a figure |" [line $text trip fast_hot]]
check crossings_trip_missing_listed [string match "*Samples without a figure at fast_hot:\n\n- sample 7: `$said`\n- sample 12: `an empty log`\n- sample 31: `timed out after 20 min`\n*" $text]
check crossings_trip_missing_summary [string match "*- trip at fast_hot: 3 of 40 samples have no figure*" $text]
check crossings_trip_missing_not_met [expr {![string match "*is met at every crossing*" $text]}]
check crossings_trip_other_complete [string match "| slow_cold | 40 | 40 |*" [line $text trip slow_cold]]
trips one_missing slow_cold $recorded [dict create 7 "$said\n"]
runs one_missing slow_cold {}
runs one_missing fast_hot {}
lassign [page one_missing] status text
check crossings_trip_without_one [string match "| slow_cold | 40 | 39 | 2162.4 | 0.0619 | 39 |*" [line $text trip slow_cold]]

# a margin read wrong in one sample
trips margin_wrong slow_cold $recorded [dict create 3 "reads_ok = 0\ntrip_ohm = 2074.08\n"]
runs margin_wrong slow_cold {}
runs margin_wrong fast_hot {}
lassign [page margin_wrong] status text
check crossings_trip_margin_wrong [string match "| slow_cold | 40 | 40 | 2157.6 | 0.0629 | 39 | *missed read_margin in 1 samples |" [line $text trip slow_cold]]
check crossings_trip_margin_listed [string match "*- trip at slow_cold: read_margin missed in 1 samples*" $text]

# garbled or missing trip input fails
foreach {case log says} {
    garbled_value "reads_ok = 1\ntrip_ohm = 2.1e3x\n" "*gives trip_ohm as '2.1e3x'*"
    negative_value "reads_ok = 1\ntrip_ohm = -2100\n" "*gives trip_ohm as '-2100'*"
    twice "reads_ok = 1\ntrip_ohm = 2100\ntrip_ohm = 2200\n" "*gives trip_ohm twice*"
    no_reads "trip_ohm = 2100\n" "*without reads_ok*"
    figure_and_failure "reads_ok = 1\ntrip_ohm = 2100\n@said\n" "*gives trip_ohm and also says*"
} {
    trips $case fast_hot $recorded [dict create 5 [string map [list @said $said] $log]]
    runs $case slow_cold {}
    runs $case fast_hot {}
    lassign [page $case] status text
    check crossings_trip_${case}_fails [expr {$status == 1 && [string match $says $text]}]
}
runs trip_no_log slow_cold {}
runs trip_no_log fast_hot {}
file delete [file join $folder trip_no_log spec trip fast_hot_sample_40 command.log]
lassign [page trip_no_log] status text
check crossings_trip_no_log_fails [expr {$status == 1 && [string match "*no command.log in*fast_hot_sample_40*" $text]}]
runs trip_no_sample slow_cold {}
runs trip_no_sample fast_hot {}
file delete -force [file join $folder trip_no_sample spec trip slow_cold_sample_17]
lassign [page trip_no_sample] status text
check crossings_trip_no_sample_fails [expr {$status == 1 && [string match "*no run of sample 17 of bench trip at slow_cold*" $text]}]
trips schematic fast_hot $recorded {} schematic
runs schematic slow_cold {}
runs schematic fast_hot {}
lassign [page schematic] status text
check crossings_trip_schematic_fails [expr {$status == 1 && [string match "*not the drawn channel*" $text]}]
runs no_netlist slow_cold {}
runs no_netlist fast_hot {}
file delete [file join $folder no_netlist spec trip slow_cold_sample_1 cells.spice]
lassign [page no_netlist] status text
check crossings_trip_no_netlist_fails [expr {$status == 1 && [string match "*no cells.spice*" $text]}]

# missing and garbled input fails
runs missing_run slow_cold {}
lassign [page missing_run] status text
check crossings_missing_run_fails [expr {$status == 1 && [string match "*no run of bench*fast_hot*" $text]}]
runs missing_figure slow_cold {} boost_pm_deg
runs missing_figure fast_hot {}
lassign [page missing_figure] status text
check crossings_missing_figure_fails [expr {$status == 1 && [string match "*printed no boost_pm_deg*" $text]}]
runs no_log slow_cold {}
runs no_log fast_hot {}
file delete [file join $folder no_log spec margin fast_hot command.log]
lassign [page no_log] status text
check crossings_no_log_fails [expr {$status == 1 && [string match "*no log*" $text]}]
write [file join $folder config.toml] [string map {"samples = 40\nstretch" "stretch"} $config]
lassign [page clean] status text
check crossings_no_trip_row_fails [expr {$status == 1 && [string match "*exactly one trip.trip_ohm row with samples*" $text]}]
write [file join $folder config.toml] [string map {"\"fast_hot\"\]" "\"fast_hot\", \"nowhere\"\]"} $config]
lassign [page clean] status text
check crossings_trip_unknown_crossing_fails [expr {$status == 1 && [string match "*names nowhere, which is no corner*" $text]}]
write [file join $folder config.toml] $config
file rename [file join $folder limits.toml] [file join $folder limits.hidden]
lassign [page clean] status text
check crossings_no_limits_fails [expr {$status == 1 && [string match "*cannot read*" $text]}]
write [file join $folder limits.toml] "kind = \"models\"\n"
lassign [page clean] status text
check crossings_no_rows_fails [expr {$status == 1 && [string match "*no spec row*" $text]}]

file delete -force $folder
