#!/usr/bin/env tclsh
# rewrites the reference-current table of the datasheet from a signoff sim run of records/iref_range.toml
# usage: iref_table.tcl RUN DATASHEET LIMITS COMMIT

source [file join [file dirname [file normalize [info script]]] .. benches named_figures.tcl]

namespace eval iref {
    variable header "| Reference current | Corner | Temperature | Trip resistance | 500 ohm and 5 kohm reads | Access time | Run |"
    variable processes {tt ss}
}

proc iref::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# a SPICE number with its scale suffix, as a double
proc iref::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# "name = number" figures of a log, each of the names exactly once
proc iref::figures {text names} {
    ::figures::named $text $names {^\s*(\w+)\s*=\s*(\S+)\s*$} ::figures::finite "no %s in the log"
}

# reference current of a run: the trip deck writes it on its current source, and the access deck takes the last
# .param of iref, which is the corner's where it gives one and the deck's own default otherwise
proc iref::trip_current {deck} {
    set values [regexp -all -inline -line {^iiref\s+vbias\s+iref\s+(\S+)\s*$} $deck]
    if {[llength $values] != 2} {
        error "the trip deck has no single iiref source of a fixed value"
    }
    return [spice_number [lindex $values 1]]
}

proc iref::access_current {deck} {
    if {![regexp -line {^iiref\s+vbias\s+iref\s+\{iref\}\s*$} $deck]} {
        error "the access deck's iiref does not take the parameter iref"
    }
    set values [regexp -all -inline -line {^\.param\s+iref\s*=\s*(\S+)\s*$} $deck]
    if {[llength $values] == 0} {
        error "the access deck gives no value of iref"
    }
    return [spice_number [lindex $values end]]
}

# process, supply and temperature of an access run from the title that signoff gives its deck
proc iref::access_point {deck} {
    if {![regexp -line {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C} $deck -> process vdd temp]} {
        error "the access deck has no title line with its corner"
    }
    return [list $process $vdd $temp]
}

# the figures of one point from its trip and access folders
proc iref::point {trip_folder access_folder} {
    set access_deck [read_text [file join $access_folder run.sp]]
    lassign [access_point $access_deck] process vdd temp
    set current [access_current $access_deck]
    set trip_current [trip_current [read_text [file join $trip_folder trip.sp]]]
    if {abs($trip_current - $current) > 1e-3 * $current} {
        error "the trip run has iref = $trip_current A and the access run $current A at the same point"
    }
    set trip [figures [read_text [file join $trip_folder command.log]] {reads_ok trip_ohm}]
    set access [figures [read_text [file join $access_folder run.log]] {access_ns}]
    set reads [figures [read_text [file join $access_folder post.log]] {reads errors}]
    if {[dict get $trip reads_ok] ni {0 1}} {
        error "reads_ok is [dict get $trip reads_ok], not 0 or 1"
    }
    return [dict create process $process vdd $vdd temp $temp iref $current \
        trip_ohm [dict get $trip trip_ohm] reads_ok [dict get $trip reads_ok] \
        access_ns [dict get $access access_ns] reads [dict get $reads reads] errors [dict get $reads errors]]
}

# every point of a run folder, each with both benches
proc iref::collect {run} {
    set points {}
    set trip_folders [lsort [glob -nocomplain -type d -directory [file join $run spec trip] *]]
    set access_folders [lsort [glob -nocomplain -type d -directory [file join $run spec access] *]]
    if {[llength $trip_folders] == 0 || [llength $access_folders] == 0} {
        error "$run holds no trip or no access runs"
    }
    set trip_names [lmap folder $trip_folders {file tail $folder}]
    set access_names [lmap folder $access_folders {file tail $folder}]
    if {$trip_names ne $access_names} {
        error "the trip runs ([join $trip_names {, }]) and the access runs ([join $access_names {, }]) differ"
    }
    foreach name $trip_names {
        if {[string match *sample* $name]} {
            error "$name is a mismatch sample, and the range is judged without mismatch"
        }
        lappend points [point [file join $run spec trip $name] [file join $run spec access $name]]
    }
    return $points
}

# the access time limit from the specification's row
proc iref::access_limit {limits} {
    set text [read_text $limits]
    if {![regexp {name = "access_time"\n(?:[^\[]*?\n)?max = ([0-9.]+)\n} $text -> limit]} {
        error "$limits has no access_time row with a max"
    }
    return $limit
}

proc iref::format_current {amps} {
    return [format "%.3g uA" [expr {$amps * 1e6}]]
}

# table rows ordered by process, temperature and current; every process and temperature must have the same
# currents, at least two of them
proc iref::table {points limit commit} {
    variable header
    variable processes
    set currents [lsort -real -unique [lmap point $points {dict get $point iref}]]
    if {[llength $currents] < 2} {
        error "the run has only one reference current"
    }
    set keys {}
    foreach point $points {
        set key [list [dict get $point process] [dict get $point temp]]
        if {[dict get $point process] ni $processes} {
            error "unexpected process [dict get $point process]"
        }
        dict lappend keys $key [dict get $point iref]
    }
    dict for {key found} $keys {
        if {[lsort -real $found] ne $currents} {
            error "[join $key {, }] C has currents [join [lsort -real $found] {, }], not [join $currents {, }]"
        }
    }
    set ordered [lsort -command [list iref::compare $processes] $points]
    set lines [list $header "|---|---|---|---|---|---|---|"]
    foreach point $ordered {
        set reads [expr {[dict get $point reads_ok] == 1 ? "right" : "wrong, missed"}]
        set access [format "%.1f ns" [dict get $point access_ns]]
        if {[dict get $point access_ns] > $limit} {
            append access ", missed ($limit ns)"
        }
        if {[dict get $point errors] != 0} {
            append access ", [dict get $point errors] bits misread"
        }
        lappend lines [format "| %s | %s, %.2f V | %s C | %.0f ohm | %s | %s | `make iref-range`, %s |" \
            [format_current [dict get $point iref]] [dict get $point process] [dict get $point vdd] \
            [expr {round([dict get $point temp])}] [dict get $point trip_ohm] $reads $access $commit]
    }
    return $lines
}

proc iref::compare {processes a b} {
    foreach {key kind} {process list temp real iref real} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$kind eq "list"} {
            set x [lsearch $processes $x]
            set y [lsearch $processes $y]
        }
        if {$x < $y} {
            return -1
        } elseif {$x > $y} {
            return 1
        }
    }
    return 0
}

# the datasheet with its table, the run of lines from the header on, put in place of the old one
proc iref::replace {text lines} {
    variable header
    set old [split $text \n]
    set starts [lsearch -all -exact $old $header]
    if {[llength $starts] != 1} {
        error "the datasheet has [llength $starts] reference-current tables, not one"
    }
    set start [lindex $starts 0]
    set end $start
    while {$end + 1 < [llength $old] && [string match "|*" [lindex $old [expr {$end + 1}]]]} {
        incr end
    }
    return [join [lreplace $old $start $end {*}$lines] \n]
}

proc iref::main {run datasheet limits commit} {
    if {$commit eq "" || [string match *dirty* $commit]} {
        error "the commit '$commit' does not name a clean tree"
    }
    set lines [table [collect $run] [access_limit $limits] $commit]
    set text [replace [read_text $datasheet] $lines]
    set stream [open $datasheet w]
    puts -nonewline $stream $text
    close $stream
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: iref_table.tcl RUN DATASHEET LIMITS COMMIT"
        exit 2
    }
    if {[catch {iref::main {*}$argv} message]} {
        puts stderr "iref_table: $message"
        exit 1
    }
}
