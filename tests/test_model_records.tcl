set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_records.tcl]

set work [file join /tmp model_records_test.[pid]]
file mkdir $work
set failures 0

proc check {name script} {
    global failures
    if {[catch {uplevel 1 $script} message]} {
        incr failures
        puts "not ok $name ($message)"
    } else {
        puts "ok $name"
    }
}

proc refuses {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "returned '$message' instead of failing"
    }
    if {![regexp -nocase $pattern $message]} {
        error "failed for another reason: $message"
    }
}

# a copy of the stand-in run folder, with text of one file replaced
proc standin_run {{file ""} {old ""} {new ""}} {
    global here work
    set run [file join $work run[clock clicks]]
    file copy [file join $here cases model_run] $run
    if {$file ne ""} {
        set path [file join $run spec model ss $file]
        set stream [open $path]
        set text [read $stream]
        close $stream
        if {[string first $old $text] < 0} {
            error "the stand-in $file holds no '$old'"
        }
        set stream [open $path w]
        puts -nonewline $stream [string map [list $old $new] $text]
        close $stream
    }
    return $run
}

# deck headers from the kit's combined library

check records_header_passives {
    set header [records::header ss 1.60 -40]
    foreach wanted {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice
            ".temp -40" ".param vdd=1.60"} {
        if {[string first $wanted $header] < 0} {
            error "the ss header holds no $wanted"
        }
    }
    if {[string first _nom $header] >= 0 || [string first typical $header] >= 0} {
        error "the ss header keeps nominal passives"
    }
    set header [records::header ff 1.98 125]
    foreach wanted {parameters_fet_ff.spice parameters_res_low.spice res_low__cap_low.spice} {
        if {[string first $wanted $header] < 0} {
            error "the ff header holds no $wanted"
        }
    }
    set header [records::header sf 1.60 125]
    foreach wanted {parameters_fet_sf.spice parameters_res_nom.spice res_typical__cap_typical.spice} {
        if {[string first $wanted $header] < 0} {
            error "the sf header holds no $wanted"
        }
    }
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path] && ![file exists $path]} {
            error "the header includes $path, which does not exist"
        }
    }
}

check records_header_unknown_process_fails {
    refuses {no section nokit} {records::header nokit 1.80 27}
}

# the bench's figures from a run folder

check records_bench_table {
    set csv [file join $work bench.csv]
    records::bench [standin_run] $csv
    set stream [open $csv]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 1] ne "ss,ss,1.6,-40,2188.26,2206.12,0.816"} {
        error "row '[lindex $lines 1]'"
    }
}

check records_bench_garbled_fails {
    refuses {not a number} {records::bench [standin_run command.log "= 2188.26" "= 2188.2.6"] [file join $work bad.csv]}
    refuses {no value of trip_error_pct} {records::bench [standin_run command.log "trip_error_pct = 0.816" ""] [file join $work bad.csv]}
    refuses {names no process} {records::bench [standin_run header.spice ".temp -40" ""] [file join $work bad.csv]}
    refuses {no model bench runs} {records::bench $work [file join $work bad.csv]}
}

check records_row_order {
    set record {process ss vdd 1.60 temp -40 model_trip_ohm 2206.1245 model_access_ns 26.7 clamp_fuse_v 0.1
        select_ohm 48 trip_resistor_ohm 2100 settled_fraction_fuse 0.86 settled_fraction_reference 0.876}
    if {[records::row $record] ne "ss,1.60,-40,2206.12,26.7,0.1,48,2100,0.86,0.876"} {
        error "row '[records::row $record]'"
    }
}

file delete -force $work
exit [expr {$failures > 0}]
