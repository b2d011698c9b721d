set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model_blocks.tcl]

set work [file join /tmp model_test.[pid]]
file mkdir $work
set failures 0
set serial 0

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

proc near {name value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$name is $value, not $expected"
    }
}

# a copy of a stand-in file with text replaced
proc standin {name {edits {}}} {
    global here work serial
    set stream [open [file join $here cases $name]]
    set text [read $stream]
    close $stream
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "the stand-in $name holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $work [incr serial]_$name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

set binary [model::compile $root $work]
set pattern [file join $here cases pattern.txt]

proc model_trip {edits} {
    global binary pattern
    model::model_trip $binary [standin model_parameters.txt $edits] $pattern 50
}

# model trip search on the core model, equal legs trip at the reference leg's 2050 ohm

check model_trip_equal_legs {
    near trip_ohm [model_trip {}] 2050 2
}

check model_trip_settled_fractions_both_orders {
    near trip_ohm [model_trip {"settled_fraction_fuse 1" "settled_fraction_fuse 1.2"}] 2460 3
    near trip_ohm [model_trip {"settled_fraction_reference 1" "settled_fraction_reference 1.2"}] [expr {2050 / 1.2}] 3
}

check model_trip_copy_ratio {
    near trip_ohm [model_trip {"copy_ratio_fuse 4" "copy_ratio_fuse 3.2"}] 2562.5 3
}

check model_trip_bleed_and_clamp {
    # 10 uA more shunt current on the fuse side is 2.5 uA of copy, which the cell makes up at 2050 ohm total
    set edits {"bleed_less_ib1_fuse_a 0" "bleed_less_ib1_fuse_a 10e-6"}
    near trip_ohm [model_trip $edits] [expr {0.1 / (0.1 / 2050 - 10e-6)}] 3
    near trip_ohm [model_trip {"clamp_fuse_v 0.1" "clamp_fuse_v 0.12"}] 2460 3
}

check model_trip_outside_range_fails {
    refuses {outside the search range} {model_trip {"trip_resistor_ohm 2000" "trip_resistor_ohm 4500"}}
}

check model_parameters_missing_fails {
    refuses {gives 26 of the 27} {model_trip {"hold_ns 2\n" ""}}
}

check model_parameters_garbled_fails {
    refuses {no single number} {model_trip {"load_fuse_ohm 64000" "load_fuse_ohm 64O00"}}
    refuses {no single number} {model_trip {"select_ohm 50" "select_ohm"}}
}

check model_parameters_unknown_and_twice_fail {
    refuses {unknown parameter} {model_trip {"wake_ns 200" "wake_ns 200\nwake_time 200"}}
    refuses {twice} {model_trip {"wake_ns 200" "wake_ns 200\nselect_ohm 50"}}
}

check model_parameters_file_missing_fails {
    refuses {cannot open} {model::model_trip $binary [file join $work nothing.txt] $pattern 50}
}

# parameter file written by the bench, read back by the model

check model_parameters_written_and_read {
    set parameters {}
    foreach name $model::parameter_names {
        dict set parameters $name 1.0
    }
    dict set parameters trip_resistor_ohm 2000
    dict set parameters select_ohm 50
    dict set parameters replica_ohm 50
    set path [file join $work written.txt]
    model::write_parameters $path $parameters "written by the test"
    near trip_ohm [model::model_trip $binary $path $pattern 50] 2050 2
    dict unset parameters wake_ns
    refuses {no value for the model parameter wake_ns} {model::write_parameters $path $parameters "test"}
}

# figures of the block deck

proc block_lines {edits} {
    set stream [open [standin model_blocks.log $edits]]
    set lines [split [read $stream] \n]
    close $stream
    return $lines
}

check model_blocks_parsed {
    set found [model::static_parameters [block_lines {}]]
    near select_ohm [dict get $found select_ohm] 47.5 1e-9
    near replica_ohm [dict get $found replica_ohm] 48.5 1e-9
    near output_reference_ohm [dict get $found output_reference_ohm] 1.25e8 1
    near bleed_less_ib1_fuse_a [dict get $found bleed_less_ib1_fuse_a] 1.1e-5 1e-12
}

check model_blocks_missing_fails {
    refuses {no value of copy_ratio_fuse} {model::static_parameters [block_lines {"copy_ratio_fuse = 4.01" ""}]}
}

check model_blocks_garbled_fails {
    refuses {not a number} {model::static_parameters [block_lines {"load_fuse_ohm = 6.4e+04" "load_fuse_ohm = 6.4e+0x"}]}
    refuses {not a number} {model::static_parameters [block_lines {"clamp_fuse_v = 0.1" "clamp_fuse_v = nan"}]}
}

check model_blocks_dead_leg_fails {
    refuses {not conducting} {model::static_parameters [block_lines {"load_reference_ohm = 6.5e+04" "load_reference_ohm = -6.5e+04"}]}
}

check model_batch_reports_failure {
    set deck [file join $work broken.sp]
    set stream [open $deck w]
    puts $stream "broken deck\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end"
    close $stream
    refuses {ngspice failed} {model::batch $deck [file join $work broken.log]}
    set deck [file join $work good.sp]
    set stream [open $deck w]
    puts $stream "good deck\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end"
    close $stream
    near half_v [trip::value [model::batch $deck [file join $work good.log]] half_v] 0.75 1e-6
}

check model_load_from_schematic {
    set load [model::load_of "XR1 snf vload vss sky130_fd_pr__res_high_po w=0.69 l=133.9\nXR2 snr vload vss sky130_fd_pr__res_high_po w=0.69 l=133.9\n"]
    if {$load ne "sky130_fd_pr__res_high_po w=0.69 l=133.9"} {
        error "load '$load'"
    }
    refuses {no single load} {model::load_of "XR2 snr vload vss sky130_fd_pr__res_high_po w=0.69 l=133.9\n"}
}

# read timing on a stand-in column with known edges

check model_read_deck_saves {
    set text [model::read_deck [standin model_read_standin.sp]]
    if {![regexp -line {^\.save v\(clk\) v\(wlen\) v\(wl0\) v\(sae\) v\(done\) v\(dvalid\)} $text]} {
        error "the timing nodes are not saved"
    }
    refuses {has no node done} {model::read_deck [standin model_read_standin.sp {"vdone done" "vdone other"}]}
    refuses {no single .save} {model::read_deck [standin model_read_standin.sp {".save v(clk) v(dvalid)" ""}]}
}

proc timing {edits {held_edits {}}} {
    set deck [file join $::work timing[incr ::serial].sp]
    set stream [open $deck w]
    puts -nonewline $stream [model::read_deck [standin model_read_standin.sp $edits]]
    close $stream
    set held [file join $::work held[incr ::serial].sp]
    set stream [open $held w]
    puts -nonewline $stream [model::held_deck [model::read_deck [standin model_held_standin.sp $held_edits]]]
    close $stream
    model::timing_parameters $deck $held 1.8 {intact_fuse_ohm 400} [file join $::work timing.log]
}

check model_timing_known_edges {
    set found [timing {}]
    foreach {name expected} {decode_ns 2.0 wordline_ns 1.3 settle_ns 14.7 strobe_ns 3.0 done_ns 1.0 hold_ns 3.0
            settled_fraction_fuse 0.5 settled_fraction_reference 1.0} {
        near $name [dict get $found $name] $expected 0.02
    }
}

check model_timing_later_read_kept {
    # the blown read's done and dvalid 1 ns and 2 ns later, then the intact read's, so its delays are kept
    set later {done_at=23e-9 valid_at=24e-9}
    set found [timing [list $later {done_at={rfuse > 2000 ? 24e-9 : 23e-9} valid_at={rfuse > 2000 ? 26e-9 : 24e-9}}]]
    near strobe_ns [dict get $found strobe_ns] 4.0 0.02
    near done_ns [dict get $found done_ns] 2.0 0.02
    set found [timing [list $later {done_at={rfuse > 2000 ? 23e-9 : 24e-9} valid_at={rfuse > 2000 ? 24e-9 : 26e-9}}]]
    near strobe_ns [dict get $found strobe_ns] 4.0 0.02
    near done_ns [dict get $found done_ns] 2.0 0.02
}

check model_timing_swapped_edges_fail {
    refuses {out of order} {timing {done_at=23e-9 done_at=19e-9}}
}

check model_timing_inverted_read_fails {
    refuses {intact cell as 0} {timing {"(rfuse > 2000 ? 1 : 0)" "(rfuse > 2000 ? 0 : 1)"}}
}

check model_timing_unrisen_node_fails {
    refuses {had not risen} {timing {"vsnr snr 0 pwl(0 0 10n 0.5 30n 0.5" "vsnr snr 0 pwl(0 0 10n 0.01 30n 0.01"}}
}

check model_timing_missing_edge_fails {
    refuses {sae_s} {timing {"vsae sae 0 pwl(0 0 20n 0 20.2n {vdd} 26n {vdd} 26.2n 0)" "vsae sae 0 0"}}
}

check model_timing_held_read_checked {
    refuses {decided} {timing {} {"vdone done 0 0" "vdone done 0 pwl(0 0 30n 0 30.2n {vdd})"}}
    refuses {had not settled} {timing {} {"bsnf snf 0 v = 1.2" "bsnf snf 0 v = (1.2 - 2e6 * time)"}}
    refuses {did not rise} {timing {} {"bsnr snr 0 v = 0.5" "bsnr snr 0 v = 0.01"}}
}

check model_held_deck {
    set text [model::held_deck "title\nr1 a 0 1\n.end\n"]
    if {![regexp -line {^rsaehold sae 0 1$} $text] || ![regexp {\n\.end\n$} $text]} {
        error "no hold of sae before .end: $text"
    }
    refuses {no single .end} {model::held_deck "title\nr1 a 0 1\n"}
}

check model_timing_broken_simulator_fails {
    set model::simulator [list tclsh [file join $here cases silent_simulator.tcl]]
    refuses {no value} {timing {}}
    set model::simulator [list tclsh [file join $here cases garbled_simulator.tcl]]
    refuses {not a number} {timing {}}
    set model::simulator {stdbuf -oL ngspice}
}

# error figure

check model_error_both_orders {
    near error_pct [model::error_pct 2200 2000] 10.0 1e-9
    near error_pct [model::error_pct 1800 2000] 10.0 1e-9
    near error_pct [model::error_pct 2000 2200] [expr {100 * 200 / 2200.0}] 1e-9
}

check model_error_bad_input_fails {
    refuses {no error figure} {model::error_pct 2200 0}
    refuses {no error figure} {model::error_pct "" 2000}
    refuses {no error figure} {model::error_pct 2200 2.0e3x}
}

file delete -force $work
exit [expr {$failures > 0}]
