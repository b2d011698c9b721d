#!/usr/bin/env tclsh
# writes doc/crossings.md from a signoff sim run of the crossings configuration
# usage: crossings.tcl RUN CONFIG LIMITS OUTPUT COMMAND COMMIT

proc fail {text} {
    puts stderr "crossings: $text"
    exit 1
}

# blocks, shown figures and the bench whose rows apply, for each bench of the crossings
set benches {
    mirror {blocks {fvf_clamp boost_mirror} figures {vbl copy_error_fuse_pct copy_error_ref_pct copy_error_pct} rows mirror}
    loop {blocks {fvf_clamp boost_mirror boost_amp} figures {fvf_pm_deg boost_pm_deg} rows loop}
    margin {blocks {sense_latch ref_branch read_timer} figures {reads_ok} rows trip}
    access {blocks {row_decoder wl_driver bias_gen supply_switch read_timer} figures {access_ns reads errors} rows access}
}

# blocks of the trip search with mismatch, whose crossings and samples come from its row in the configuration
set trip_blocks {sense_channel read_timer bias_gen}

# units of the figures that no row gives one
set units {vbl V copy_error_fuse_pct % copy_error_ref_pct %}

# the project's own bar on a read bench: every word read right
set own {errors {max 0 unit bits about "bits misread"}}

# tables of one kind from a TOML file, scalar keys and lists of strings only
proc tables {path kind} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set found {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$name eq $kind}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[((\s*"[^"]*"\s*,?)*)\]\s*(#.*)?$} $line -> key items]} {
            dict set current $key [regexp -all -inline {[^\s",]+} $items]
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# every "name = number" of a run's logs, the last one printed; a value that is no number is kept as text
proc figures {folder} {
    set values [dict create]
    set logs 0
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        incr logs
        set stream [open $path]
        foreach line [split [read $stream] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
                dict set values [string tolower $name] $value
            }
        }
        close $stream
    }
    if {$logs == 0} {
        fail "no log in $folder"
    }
    return $values
}

proc number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    string trim "[join $parts { and }] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]"
}

proc meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# trip_ohm and reads_ok of one trip sample from its command.log, or what the log says in place of a figure
proc trip_sample {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        fail "no command.log in $folder"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set found [dict create]
    set said ""
    set last ""
    foreach line $lines {
        set line [string trim $line]
        if {$line ne ""} {
            set last $line
        }
        if {[regexp {^(trip_ohm|reads_ok)\s*=\s*(.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                fail "$path gives $name twice"
            }
            if {![number $value] || ($name eq "trip_ohm" && $value <= 0) || ($name eq "reads_ok" && $value ni {0 1})} {
                fail "$path gives $name as '$value'"
            }
            dict set found $name $value
        } elseif {[string match "trip: *" $line]} {
            set said $line
        }
    }
    if {[dict exists $found trip_ohm]} {
        if {$said ne ""} {
            fail "$path gives trip_ohm and also says '$said'"
        }
        if {![dict exists $found reads_ok]} {
            fail "$path gives trip_ohm without reads_ok"
        }
        return $found
    }
    if {$said eq ""} {
        set said [expr {$last eq "" ? "an empty log" : $last}]
    }
    return [dict create said $said]
}

# the run must hold the channel as drawn, which is flat and carries its extracted capacitors
proc drawn_channel {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        fail "no cells.spice in $folder, so the channel that it ran is unknown"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set inside 0
    set capacitors 0
    set found 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+sense_channel\s} $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^c\S*\s} $line]} {
            incr capacitors
        }
    }
    if {!$found} {
        fail "$path holds no sense_channel"
    }
    if {$capacitors == 0} {
        fail "the sense_channel of $path has no extracted capacitance, so it is not the drawn channel"
    }
}

# mean, and sigma over mean with the sample deviation
proc spread {values} {
    set count [llength $values]
    if {$count < 2} {
        return {}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1)) / $mean}]]
}

lassign $argv run config limits output command commit
if {[llength $argv] != 6} {
    fail "usage: crossings.tcl RUN CONFIG LIMITS OUTPUT COMMAND COMMIT"
}
set corners [tables $config corner]
if {$corners eq {}} {
    fail "$config has no corner"
}
set rows {}
foreach row [tables $limits spec] {
    if {![dict exists $row name] || ![dict exists $row figure]} {
        fail "a spec row of $limits has no name or figure"
    }
    if {![dict exists $row min] && ![dict exists $row max]} continue
    lappend rows $row
}
if {$rows eq {}} {
    fail "$limits has no spec row with a limit"
}
foreach corner $corners {
    foreach key {name process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            fail "a corner of $config has no $key"
        }
    }
}
set trip_rows {}
foreach row [tables $config spec] {
    if {[dict exists $row figure] && [dict get $row figure] eq "trip.trip_ohm" && [dict exists $row samples]} {
        lappend trip_rows $row
    }
}
if {[llength $trip_rows] != 1} {
    fail "$config needs exactly one trip.trip_ohm row with samples, and has [llength $trip_rows]"
}
set trip_row [lindex $trip_rows 0]
set trip_samples [dict get $trip_row samples]
if {![string is integer -strict $trip_samples] || $trip_samples < 2} {
    fail "the trip row of $config asks for '$trip_samples' samples"
}
if {![dict exists $trip_row corners] || [dict get $trip_row corners] eq {}} {
    fail "the trip row of $config names no crossing"
}
set trip_crossings [dict get $trip_row corners]
foreach name $trip_crossings {
    if {$name ni [lmap corner $corners {dict get $corner name}]} {
        fail "the trip row of $config names $name, which is no corner of it"
    }
}
set spread_rows {}
set margin_rows {}
foreach row $rows {
    switch -- [dict get $row figure] {
        trip.trip_ohm {
            if {![dict exists $row statistic] || [dict get $row statistic] ne "sigma/mean"} {
                fail "the row [dict get $row name] of $limits judges trip_ohm other than by sigma/mean"
            }
            lappend spread_rows $row
        }
        trip.reads_ok {
            lappend margin_rows $row
        }
    }
}
if {$spread_rows eq {}} {
    fail "$limits has no sigma/mean row on trip.trip_ohm"
}

# rows and bars that apply to each bench figure
proc bars {bench figure} {
    global benches rows own
    set found {}
    foreach row $rows {
        if {[dict get $row figure] eq "[dict get $benches $bench rows].$figure"} {
            lappend found $row
        }
    }
    if {[dict exists $own $figure]} {
        lappend found [dict merge [dict get $own $figure] [dict create name "$bench reads"]]
    }
    return $found
}

set text {}
set misses {}
set stretches {}
foreach {bench about} $benches {
    set figure_names [dict get $about figures]
    set labels {}
    foreach figure $figure_names {
        set label [expr {[dict exists $units $figure] ? "$figure ([dict get $units $figure])" : $figure}]
        foreach row [bars $bench $figure] {
            if {[dict exists $row unit] && [dict get $row unit] ne ""} {
                set label "$figure ([dict get $row unit])"
                break
            }
        }
        lappend labels $label
    }
    set header "| Crossing | [join $labels { | }] | Status |"
    set table [list $header "|[string repeat ---| [expr {[llength $figure_names] + 2}]]"]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $run spec $bench $name]
        if {![file isdirectory $folder]} {
            fail "no run of bench $bench at $name under $run"
        }
        set values [figures $folder]
        set cells {}
        set status {}
        foreach figure $figure_names {
            if {![dict exists $values $figure]} {
                fail "bench $bench at $name printed no $figure"
            }
            set value [dict get $values $figure]
            if {![number $value]} {
                lappend cells "none"
                lappend status "no $figure"
                lappend misses "$bench at $name: $figure has no value ($value)"
                continue
            }
            lappend cells [format %.4g $value]
            foreach row [bars $bench $figure] {
                if {[meets $row $value]} continue
                set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
                set word [expr {$stretch ? "stretch missed" : "missed"}]
                lappend status "$word [dict get $row name] ([limit_text $row])"
                if {$stretch} {
                    dict lappend stretches [dict get $row name] $name
                } else {
                    lappend misses "$bench at $name: [dict get $row name] missed, $figure = [format %.4g $value] ([limit_text $row])"
                }
            }
        }
        if {$status eq {}} {
            set status {met}
        }
        lappend table "| $name | [join $cells { | }] | [join $status {, }] |"
    }
    lappend text "## $bench" "" "Blocks: [join [dict get $about blocks] {, }]." "" {*}$table ""
}

set spread_labels [lmap row $spread_rows {string cat [dict get $row name] " " [limit_text $row]}]
set table [list "| Crossing | Samples | With a figure | Mean trip_ohm (ohm) | Sigma over mean | Margin reads right | Status |" \
    "|---|---|---|---|---|---|---|"]
set listed {}
foreach name $trip_crossings {
    set values {}
    set right 0
    set without {}
    for {set sample 1} {$sample <= $trip_samples} {incr sample} {
        set folder [file join $run spec trip ${name}_sample_$sample]
        if {![file isdirectory $folder]} {
            fail "no run of sample $sample of bench trip at $name under $run"
        }
        drawn_channel $folder
        set result [trip_sample $folder]
        if {[dict exists $result said]} {
            lappend without $sample [dict get $result said]
            continue
        }
        lappend values [dict get $result trip_ohm]
        if {[dict get $result reads_ok] == 1} {
            incr right
        }
    }
    set status {}
    set result [spread $values]
    if {$result eq {}} {
        set cells [list none none]
        lappend status "no spread"
        lappend misses "trip at $name: [llength $values] samples with a figure give no spread"
    } else {
        lassign $result mean ratio
        set cells [list [format %.1f $mean] [format %.4f $ratio]]
        foreach row $spread_rows {
            if {[meets $row $ratio]} continue
            if {[dict exists $row stretch] && [dict get $row stretch]} {
                lappend status "stretch missed [dict get $row name] ([limit_text $row])"
                dict lappend stretches [dict get $row name] $name
            } else {
                lappend status "missed [dict get $row name] ([limit_text $row])"
                lappend misses "trip at $name: [dict get $row name] missed, sigma over mean = [format %.4f $ratio] ([limit_text $row])"
            }
        }
    }
    if {$without ne {}} {
        set count [expr {[llength $without] / 2}]
        lappend status "$count without a figure"
        lappend misses "trip at $name: $count of $trip_samples samples have no figure"
        lappend listed "Samples without a figure at $name:" ""
        foreach {sample said} $without {
            lappend listed "- sample $sample: `$said`"
        }
        lappend listed ""
    }
    if {$right < [llength $values]} {
        foreach row $margin_rows {
            lappend status "missed [dict get $row name] in [expr {[llength $values] - $right}] samples"
            lappend misses "trip at $name: [dict get $row name] missed in [expr {[llength $values] - $right}] samples"
        }
    }
    if {$status eq {}} {
        set status {met}
    }
    lappend table "| $name | $trip_samples | [llength $values] | [join $cells { | }] | $right | [join $status {, }] |"
}
lappend text "## trip" "" "Blocks: [join $trip_blocks {, }]." "" \
    "The trip search of sign-off with its two margin reads runs on the fixed-seed mismatch samples 1 to $trip_samples at each crossing below, on the drawn channel extracted for capacitance. The mean and sigma over mean of trip_ohm are taken over the samples that have a figure, and are judged against [join $spread_labels { and }]. A sample has no figure when a search read did not end with dvalid or the run failed, and every such sample is a miss." "" \
    {*}$table "" {*}$listed

set corner_table [list "| Crossing | Process | Supply | Temperature | Resistors | Capacitors |" "|---|---|---|---|---|---|"]
foreach corner $corners {
    dict with corner {
        lappend corner_table [format "| %s | %s | %.2f V | %s C | %s | %s |" $name $process $vdd $temp $res $cap]
    }
}

set summary [expr {$misses eq {}
    ? "Every row of the specification that these benches print is met at every crossing."
    : "The following cases miss a row of the specification or give no value:"}]
set page [list "# Crossings" "" \
    "This page is generated by scripts/crossings.tcl from the run named below (`make crossings`). Edit the script or rerun it, never the page." "" \
    "The sign-off corners tie each process corner to one supply, and the passives to the transistors, high with ss and low with ff. The crossings below are further points inside the specification's ranges of 1.60 V to 1.98 V and -40 C to 125 C: slow and cold at both supply ends, fast and hot at low supply, and the passives at the opposite end from the transistors. The shortest bench of each block runs once at each crossing, without mismatch, on the netlists that its configuration names. The trip search also runs with mismatch at the crossings of the passives." "" \
    {*}$corner_table "" \
    "Run: `$command` on commit $commit." "" \
    "## Results" "" $summary ""]
foreach miss $misses {
    lappend page "- $miss"
}
if {$misses ne {}} {
    lappend page ""
}
dict for {row where} $stretches {
    lappend page "The stretch row $row is missed at [join $where {, }]." ""
}
set stream [open $output w]
puts -nonewline $stream [join [concat $page $text] \n]
close $stream
puts "crossings: wrote $output, [llength $misses] misses"
