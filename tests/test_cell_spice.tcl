#!/usr/bin/env tclsh
# the cell netlist writer's reading of the kit's subcircuits and its instance lines

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cell_spice.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

set stream [open [file join $root tests cases cell_netlists.spice]]
set cells [cell_spice::subcircuits [read $stream]]
close $stream

# ports in the subcircuit's own order, continuation lines included
report cell_spice_port_order [expr {[lindex [dict get $cells sky130_fd_sc_hd__nand2_1] 0] eq {A B VGND VNB VPB VPWR Y}}]
report cell_spice_body_kept [regexp {X3 a_113_47# A Y VNB} [lindex [dict get $cells sky130_fd_sc_hd__nand2_1] 1]]
report cell_spice_two_cells [expr {[lsort [dict keys $cells]] eq {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__tapvpwrvgnd_1}}]
report cell_spice_no_ends [refuses {cell_spice::subcircuits ".subckt broken A Y\nX0 Y A 0 0 nfet\n"} "*has no .ends"]

# node names: bus bits lose their brackets, other characters become _
report cell_spice_bus_bit [expr {[cell_spice::node {data[3]}] eq "data3"}]
report cell_spice_escaped_name [expr {[cell_spice::node {count[1]$_DFF_PN0_}] eq "count_1___DFF_PN0_"}]
report cell_spice_numeric_name [refuses {cell_spice::node 7} "*no usable node"]

# the instance line follows the master's port order whatever the order of the pins, with supplies by name
set ports [lindex [dict get $cells sky130_fd_sc_hd__nand2_1] 0]
set line [cell_spice::instance u1 sky130_fd_sc_hd__nand2_1 $ports {Y out B inb A ina}]
report cell_spice_instance_order [expr {$line eq "xu1 ina inb vss vss vdd vdd out sky130_fd_sc_hd__nand2_1"}]
report cell_spice_tap_supplies [expr {[cell_spice::instance t1 sky130_fd_sc_hd__tapvpwrvgnd_1 {VGND VPWR} {}] eq "xt1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1"}]
report cell_spice_missing_pin [refuses {cell_spice::instance u1 sky130_fd_sc_hd__nand2_1 $ports {A ina Y out}} "*no net on B"]
report cell_spice_extra_pin [refuses {cell_spice::instance u1 sky130_fd_sc_hd__nand2_1 $ports {A ina B inb Y out C inc}} "*connects C*"]

# the whole netlist: one subcircuit with the given ports, then the cells used, once each
set instances [list \
    [list u1 sky130_fd_sc_hd__nand2_1 {A a B b Y y}] \
    [list u2 sky130_fd_sc_hd__nand2_1 {A y B b Y z}] \
    [list TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 {}]]
set text [cell_spice::netlist top {a b z vdd vss} $instances $cells kit.spice]
report cell_spice_netlist_header [regexp -line {^\.subckt top a b z vdd vss$} $text]
report cell_spice_netlist_cells_once [expr {[regexp -all {\.subckt sky130_fd_sc_hd__nand2_1 } $text] == 1}]
report cell_spice_netlist_unknown_master [refuses {cell_spice::netlist top {a vdd vss} [list [list u9 sky130_fd_sc_hd__inv_1 {A a Y b}]] $cells kit.spice} "*no subcircuit sky130_fd_sc_hd__inv_1"]
report cell_spice_netlist_name_clash [refuses {cell_spice::netlist top {a vdd vss} [list [list {u[1]} sky130_fd_sc_hd__tapvpwrvgnd_1 {}] [list u1 sky130_fd_sc_hd__tapvpwrvgnd_1 {}]] $cells kit.spice} "*same name"]
