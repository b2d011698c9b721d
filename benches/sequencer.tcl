#!/usr/bin/env tclsh
# the sequencer's Icarus benches around the core model, and its reset test, on the RTL and on the flow's netlist

source [file join [file dirname [file normalize [info script]]] named_figures.tcl]

namespace eval sequencer {
    variable model model/fuse_core_model.sv
    variable netlist build/flow/results/sky130hd/autoload_seq/base/6_final.v
    variable defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
}

# whole-number figures of a bench's output as a dict; each name must be printed exactly once
proc sequencer::figures {text names} {
    ::figures::named $text $names {^\s*(\w+)\s*=\s*(.*?)\s*$} ::figures::count "no %s line in the bench's output"
}

# failures and reset unknowns of one view, from the two benches' outputs; the reset test's own checks of the
# autoload after each release count as failures too
proc sequencer::judge {bench_text reset_text} {
    set bench [figures $bench_text {checks failures}]
    set reset [figures $reset_text {samples reset_unknowns checks failures}]
    if {[dict get $bench checks] == 0} {
        error "the bench made no checks"
    }
    if {[dict get $reset samples] == 0} {
        error "the reset test took no samples"
    }
    if {[dict get $reset checks] == 0} {
        error "the reset test made no checks"
    }
    return [list [expr {[dict get $bench failures] + [dict get $reset failures]}] [dict get $reset reset_unknowns] \
        [expr {[dict get $bench checks] + [dict get $reset checks]}]]
}

proc sequencer::simulate {work name sources} {
    variable defines
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$sources $kit/primitives.v $kit/sky130_fd_sc_hd.v} message]} {
        error "iverilog failed on $name: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set stream [open [file join $work $name.log] w]
    puts $stream $output
    close $stream
    if {$status} {
        error "vvp failed on $name: [lindex [split $output \n] end]"
    }
    return $output
}

proc sequencer::main {} {
    variable model
    variable netlist
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach file [list $model $netlist] {
        if {![file exists $file]} {
            error "missing $file"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/sequencer"}]
    file mkdir $work

    set failures 0
    set unknowns 0
    foreach view {rtl gates} design [list rtl/autoload_seq.sv $netlist] {
        set start [clock milliseconds]
        set bench [simulate $work bench_$view [list benches/sequencer_tb.sv $design $model]]
        set reset [simulate $work reset_$view [list benches/sequencer_reset_tb.sv $design]]
        lassign [judge $bench $reset] view_failures view_unknowns checks
        puts [format "%s: %d checks, %d failures, %d unknown outputs after reset (%.1f s)" $view $checks \
            $view_failures $view_unknowns [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach line [split "$bench\n$reset" \n] {
            if {[string match "FAIL *" $line]} {
                puts "  $line"
            }
        }
        incr failures $view_failures
        incr unknowns $view_unknowns
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sequencer::main} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
