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

# units of the figures that no row gives one
set units {vbl V copy_error_fuse_pct % copy_error_ref_pct %}

# the project's own bar on a read bench: every word read right
set own {errors {max 0 unit bits about "bits misread"}}

# tables of one kind from a TOML file, scalar keys only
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
    "The sign-off corners tie each process corner to one supply, and the passives to the transistors, high with ss and low with ff. The crossings below are further points inside the specification's ranges of 1.60 V to 1.98 V and -40 C to 125 C: slow and cold at both supply ends, fast and hot at low supply, and the passives at the opposite end from the transistors. The shortest bench of each block runs once at each crossing, without mismatch, on the netlists that its configuration names." "" \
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
