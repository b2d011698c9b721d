#!/usr/bin/env tclsh
# the transistor check's reading of ngspice measures, logic levels, bus words and supply current

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequencer_spice.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

# measures, including a name that runs into its equals sign, and a printed device parameter
set log [join {
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"
    "@m.xdut.xclock_gate.x1.msky130_fd_pr__nfet_01v8[w] = 6.500000e-07"
    "idd_running         =  -4.194067e-07 from=  1.355000e-06 to=  1.655050e-06"
    "autoload_done_running=  1.980000e+00 at=  1.654828e-06"
} \n]
set names {idd_running autoload_done_running @m.xdut.xclock_gate.x1.msky130_fd_pr__nfet_01v8[w]}
set found [seqspice::measures $log $names]
report spice_measures_known [expr {[dict get $found idd_running] == -4.194067e-07 && [dict get $found autoload_done_running] == 1.98}]
report spice_measures_device [expr {[dict get $found @m.xdut.xclock_gate.x1.msky130_fd_pr__nfet_01v8\[w\]] == 6.5e-07}]
report spice_measures_missing [refuses {seqspice::measures $log {idd_running idd_stopped}} "no measure idd_stopped*"]
report spice_measures_garbled [refuses {seqspice::measures "idd_stopped = -2.1e-07x" {idd_stopped}} "garbled*"]
report spice_measures_twice [refuses {seqspice::measures "idd_stopped = 1\nidd_stopped = 2" {idd_stopped}} "*twice"]

# supply current: the source delivers current as a negative i(vdd), reported in uA
report spice_supply_scale [expr {abs([seqspice::supply_ua -4.194067e-07] - 0.4194067) < 1e-9}]
report spice_supply_sign [refuses {seqspice::supply_ua 4.194067e-07} "the supply sinks*"]

# levels with a band between them, and words with bit 0 first
report spice_level_high [expr {[seqspice::level 1.75 1.8 en] == 1}]
report spice_level_low [expr {[seqspice::level 0.02 1.8 en] == 0}]
report spice_level_between [refuses {seqspice::level 0.9 1.8 en} "en sits at 0.9 V*"]
set bits [dict create a0 1.8 a1 0.0 a2 0.0 a3 0.0]
report spice_word_bit0 [expr {[seqspice::word $bits a 4 1.8] == 1}]
dict set bits a0 0.0
dict set bits a3 1.79
report spice_word_bit3 [expr {[seqspice::word $bits a 4 1.8] == 8}]

# edges of the stimulus: the first after the release at 115 ns is at 155 ns and the synchroniser lets go at the
# second, so en rises at 255 ns, then every 50 ns
report spice_edge_first [expr {abs([seqspice::edge 0] - 255e-9) < 1e-15}]
report spice_edge_fourth [expr {abs([seqspice::edge 4] - 455e-9) < 1e-15}]
