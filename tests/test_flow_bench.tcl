#!/usr/bin/env tclsh
# the flow bench's reading of the router's log and report and of its own timing runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

# the router's count after its last iteration, not its first or largest
set log [join {
    "\[INFO DRT-0199\]   Number of violations = 46."
    "\[INFO DRT-0199\]   Number of violations = 12."
    "\[INFO DRT-0199\]   Number of violations = 3."
} \n]
report flow_route_last_count [expr {[flow::route_violations $log] == 3}]
report flow_route_no_count [refuses {flow::route_violations "Completing 100% with 0 violations."} "*no violation count"]

# the DRC report: empty when clean, one entry per violation, anything else unreadable
report flow_drc_report_empty [expr {[flow::report_entries ""] == 0}]
set entries [join {
    "violation type: Short"
    "    srcs: net1 net2"
    "    bbox = ( 1, 2 ) - ( 3, 4) on Layer met1"
    "violation type: Cut spacing"
    "    srcs: net3"
} \n]
report flow_drc_report_two [expr {[flow::report_entries $entries] == 2}]
report flow_drc_report_garbled [refuses {flow::report_entries "Segmentation fault\n"} "unreadable*"]

# timing figures: known answer, garbled, missing, repeated
set timing "OpenROAD 26Q2\nsetup_ns = 7.706571599006528\nhold_ns = 0.2687615761570273\n"
set found [flow::figures $timing {setup_ns hold_ns}]
report flow_figures_known [expr {[dict get $found setup_ns] == 7.706571599006528 && [dict get $found hold_ns] == 0.2687615761570273}]
report flow_figures_garbled [refuses {flow::figures "setup_ns = 7.7x\nhold_ns = 0.2" {setup_ns hold_ns}} "garbled*"]
report flow_figures_missing [refuses {flow::figures "setup_ns = 7.7" {setup_ns hold_ns}} "*no hold_ns"]
report flow_figures_repeated [refuses {flow::figures "setup_ns = 7.7\nsetup_ns = 1\nhold_ns = 0.2" {setup_ns hold_ns}} "*twice"]

# the worse of setup and hold, in both orders and with a negative slack
report flow_worst_hold [expr {[flow::worst 7.7 0.27] == 0.27}]
report flow_worst_setup [expr {[flow::worst 0.27 7.7] == 0.27}]
report flow_worst_negative [expr {[flow::worst -0.5 0.3] == -0.5 && [flow::worst 0.3 -0.5] == -0.5}]

# antenna counts of nets and pins add up, and a missing count fails
set antenna "\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 3 pin violations.\n"
report flow_antenna_known [expr {[flow::antenna_violations $antenna] == 5}]
report flow_antenna_missing [refuses {flow::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n"} "*no antenna pin count"]
