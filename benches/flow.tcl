#!/usr/bin/env tclsh
# routing and antenna violations of the sequencer after the stock flow, and its worst slack at the slow and the
# fast corner, timed here with one corner loaded at a time

source [file join [file dirname [file normalize [info script]]] named_figures.tcl]

namespace eval flow {
    variable run build/flow
    variable results build/flow/results/sky130hd/autoload_seq/base
    variable route_log build/flow/logs/sky130hd/autoload_seq/base/5_2_route.log
    variable drc_report build/flow/reports/sky130hd/autoload_seq/base/5_route_drc.rpt
    # the corners that the flow repaired, and the Liberty that times each
    variable corners {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc flow::read_file {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# the detailed router's violation count after its last iteration
proc flow::route_violations {log} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        error "the route log gives no violation count"
    }
    return [lindex $counts end]
}

# entries of the router's DRC report, which is empty when the routing is clean
proc flow::report_entries {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && $count == 0} {
            error "unreadable DRC report line '$line'"
        }
    }
    return $count
}

# figures printed by the timing script as "name = value", each exactly once
proc flow::figures {text names} {
    ::figures::named $text $names {^(\w+) = (.*)$} ::figures::real "the timing run printed no %s"
}

# the worse of setup and hold
proc flow::worst {setup hold} {
    expr {min($setup, $hold)}
}

# OpenSTA in OpenROAD on the final database with its extracted parasitics, one corner's Liberty alone
proc flow::timing_script {liberty results} {
    return [join [list \
        "read_liberty $liberty" \
        "read_db $results/6_final.odb" \
        "read_sdc flow/constraint.sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef $results/6_final.spef" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "puts \"setup_ns = \[sta::time_sta_ui \[sta::worst_slack_cmd max\]\]\"" \
        "puts \"hold_ns = \[sta::time_sta_ui \[sta::worst_slack_cmd min\]\]\"" \
        "check_antennas" \
        "report_checks -path_delay max -format full_clock_expanded" \
        "report_checks -path_delay min -format full_clock_expanded"] \n]
}

# the antenna checker's counts of violating nets and pins
proc flow::antenna_violations {log} {
    set total 0
    foreach {code kind} {ANT-0002 net ANT-0001 pin} {
        if {![regexp -line "^\\\[INFO $code\\\] Found (\\d+) $kind violations\\.\\s*\$" $log -> count]} {
            error "the timing run printed no antenna $kind count"
        }
        incr total $count
    }
    return $total
}

proc flow::main {} {
    variable results
    variable route_log
    variable drc_report
    variable corners
    foreach name {PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    foreach file {6_final.odb 6_final.spef} {
        if {![file exists [file join $results $file]]} {
            error "missing $results/$file; make flow builds it"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/flow_bench"}]
    file mkdir $work

    set drc [route_violations [read_file $route_log]]
    set entries [report_entries [read_file $drc_report]]
    if {$entries != $drc} {
        error "the route log gives $drc violations and its DRC report $entries"
    }

    set antenna {}
    set slack [dict create]
    foreach {corner liberty} $corners {
        set script [file join $work timing_$corner.tcl]
        set stream [open $script w]
        puts $stream [timing_script $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty $results]
        close $stream
        set status [catch {exec openroad -no_init -no_splash -threads 1 -exit $script 2>@1} log]
        set stream [open [file join $work timing_$corner.log] w]
        puts $stream $log
        close $stream
        if {$status} {
            error "openroad failed on the $corner corner: [lindex [split $log \n] end]"
        }
        if {[regexp -line {^\[(ERROR|WARNING) (STA|ORD|ODB)-\d+\].*$} $log line]} {
            error "the $corner timing run reported: $line"
        }
        set found [figures $log {setup_ns hold_ns}]
        dict set slack $corner [worst [dict get $found setup_ns] [dict get $found hold_ns]]
        puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner [dict get $found setup_ns] \
            [dict get $found hold_ns]]
        set count [antenna_violations $log]
        if {$antenna ne "" && $count != $antenna} {
            error "the antenna check gives $antenna and $count violations on one database"
        }
        set antenna $count
    }

    puts "routing $drc, antenna $antenna"
    puts "violations = [expr {$drc + $antenna}]"
    puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
    puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
