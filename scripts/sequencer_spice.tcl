#!/usr/bin/env tclsh
# the sequencer's cell netlist as transistors: an autoload start at tt, 1.80 V, 27 C, and its supply current in
# power-down at ff, 1.98 V, 125 C
# usage: sequencer_spice.tcl NETLIST WORK_FOLDER

source [file join [file dirname [file normalize [info script]]] .. benches named_figures.tcl]

namespace eval seqspice {
    variable period 50e-9
    # clk rises at 5 ns and every period after, rst_n is released at 115 ns and leaves the reset synchroniser at the
    # second edge, so en rises at the edge at 255 ns and rd four cycles later; the core's word is taken at the second
    # edge after each request
    variable release 115e-9
    variable first_edge 5e-9
    variable reset_edges 2
    variable ports {clk rst_n read_en addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6 data7
        data_valid autoload_done read_error en rd a0 a1 a2 a3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid
        vdd vss}
    # device of the clock gate whose drawn size is checked: nfet W 0.65 um, L 0.15 um in the kit's netlist
    variable probe_device m.xdut.xclock_gate.x1.msky130_fd_pr__nfet_01v8
    variable probe_size {0.65e-6 0.15e-6}
}

# edge k after the reset release, counting the one that raises en as 0
proc seqspice::edge {k} {
    variable period
    variable first_edge
    variable release
    variable reset_edges
    set first [expr {$first_edge + (ceil(($release - $first_edge) / $period) + $reset_edges) * $period}]
    return [expr {$first + $k * $period}]
}

# the deck: the clock runs for clock_cycles cycles, dvalid pulses high from 30 ns after each edge to 1 ns after the
# next for dvalid_cycles cycles, and dout0 alternates with it while dout1, dout3 and dout7 are high and the rest
# low; every input goes through 100 ohm
proc seqspice::deck {title corner vdd temp netlist clock_cycles dvalid_cycles stop measures} {
    variable ports
    set end [format %.6gn [expr {$dvalid_cycles * 50 + 36}]]
    set lines [list $title \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".include $netlist" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".options klu" \
        "" \
        "vdd vdd 0 {vdd}" \
        "vss vss 0 0" \
        "vclk clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n $clock_cycles)" \
        "vrst rst_s 0 pwl(0 0 115n 0 115.5n {vdd})" \
        "vread read_en_s 0 0" \
        "vdvalid dvalid_s 0 pulse(0 {vdd} 35n 0.5n 0.5n 20.5n 50n $dvalid_cycles)" \
        "vdout0 dout0_s 0 pulse(0 {vdd} 35n 0.5n 0.5n 49.5n 100n [expr {($dvalid_cycles + 1) / 2}])"]
    foreach bit {1 3 7} {
        lappend lines "vdout$bit dout${bit}_s 0 pwl(0 {vdd} $end {vdd} [format %.6gn [expr {$dvalid_cycles * 50 + 36.5}]] 0)"
    }
    foreach bit {2 4 5 6} {
        lappend lines "vdout$bit dout${bit}_s 0 0"
    }
    foreach bit {0 1 2 3} {
        lappend lines "vaddr$bit addr${bit}_s 0 0"
    }
    foreach input {clk rst_n read_en addr0 addr1 addr2 addr3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid} {
        set source [string map {rst_n rst read_en read_en} $input]
        lappend lines "r$input ${source}_s $input 100"
    }
    lappend lines "" "xdut [join $ports] autoload_seq" "" ".control" "set num_threads=1"
    lappend lines "save en rd a0 a1 a2 a3 data0 data1 data2 data3 data4 data5 data6 data7 data_valid autoload_done\
        read_error vdd#branch" "tran 0.1n $stop 0 0.5n"
    lappend lines {*}$measures ".endc" ".end"
    return [join $lines \n]
}

# "name = value" lines of an ngspice log as a dict; every name once, every value a number
proc seqspice::measures {log names} {
    ::figures::named $log $names {^([^\s=]+)\s*=\s*(\S+)} ::figures::real "no measure %s in the log"
}

# logic level of a node voltage; a node between 20% and 80% of the supply is an error
proc seqspice::level {volts vdd what} {
    if {$volts > 0.8 * $vdd} {
        return 1
    } elseif {$volts < 0.2 * $vdd} {
        return 0
    }
    error "$what sits at $volts V, between the levels"
}

# word on a bus from the dict of sampled bit voltages name0, name1 ...
proc seqspice::word {values name width vdd} {
    set word 0
    for {set bit 0} {$bit < $width} {incr bit} {
        set word [expr {$word | ([level [dict get $values $name$bit] $vdd $name$bit] << $bit)}]
    }
    return $word
}

# supply current in uA from the mean of i(vdd) over a window, which is negative while vdd delivers current
proc seqspice::supply_ua {current} {
    if {$current >= 0} {
        error "the supply sinks current ($current A)"
    }
    return [expr {-$current * 1e6}]
}

proc seqspice::run {work name text} {
    set deck [file join $work $name.sp]
    set stream [open $deck w]
    puts $stream $text
    close $stream
    set ::env(OMP_NUM_THREADS) 1
    # ngspice writes its model check file into the folder that it runs in
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    set stream [open [file join $work $name.log]]
    set log [read $stream]
    close $stream
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line {^.*(Error|error:|failed).*$} $log line]} {
        error "ngspice reported in $name: $line"
    }
    return $log
}

# autoload start at tt: sizes, en and rd edges, the address count and the first two words
proc seqspice::start_check {work netlist} {
    variable probe_device
    variable probe_size
    set vdd 1.8
    set measures [list "print @$probe_device\[w\] @$probe_device\[l\]"]
    lappend measures "meas tran en_rise when v(en)=0.9 rise=1" "meas tran rd_rise when v(rd)=0.9 rise=1"
    # mid-cycle samples, 25 ns after edges 5 to 10
    set samples {}
    foreach k {5 6 7 8 9 10} {
        set at [format %.4gn [expr {([edge $k] + 25e-9) * 1e9}]]
        foreach node {a0 a1 a2 a3 data_valid data0 data1 data2 data3 data4 data5 data6 data7 en rd} {
            lappend measures "meas tran ${node}_$k find v($node) at=$at"
            lappend samples ${node}_$k
        }
    }
    lappend measures "meas tran idd_run avg i(vdd) from=[format %.4gn [expr {[edge 5] * 1e9}]]\
        to=[format %.4gn [expr {[edge 11] * 1e9}]]"
    set stop [format %.4gn [expr {([edge 10] + 30e-9) * 1e9}]]
    set log [run $work start_tt [deck "sequencer autoload start at tt, 1.80 V, 27 C" tt $vdd 27 $netlist 20 20 $stop $measures]]

    set figures [measures $log [list @$probe_device\[w\] @$probe_device\[l\] en_rise rd_rise idd_run {*}$samples]]
    foreach key {w l} expected $probe_size {
        set value [dict get $figures @$probe_device\[$key\]]
        if {abs($value / $expected - 1.0) > 0.01} {
            error "the clock gate's nfet has $key = $value m, not $expected m: the cell netlist's units do not match the models"
        }
    }
    set problems {}
    if {abs([dict get $figures en_rise] - [edge 0]) > 3e-9} {
        lappend problems "en rose at [dict get $figures en_rise] s, not at the edge at [edge 0] s"
    }
    if {abs([dict get $figures rd_rise] - [edge 4]) > 3e-9} {
        lappend problems "rd rose at [dict get $figures rd_rise] s, not at the edge at [edge 4] s"
    }
    # words are taken from edge 6 on; dout0 is high at even edges counted from 0 and the other bits fixed
    foreach k {5 6 7 8 9 10} {
        set values [dict create]
        foreach node {a0 a1 a2 a3 data_valid data0 data1 data2 data3 data4 data5 data6 data7 en rd} {
            dict set values $node [dict get $figures ${node}_$k]
        }
        set address [word $values a 4 $vdd]
        if {$address != $k - 4} {
            lappend problems "a = $address after edge $k, expected [expr {$k - 4}]"
        }
        if {[level [dict get $values en] $vdd en] != 1 || [level [dict get $values rd] $vdd rd] != 1} {
            lappend problems "en or rd low after edge $k"
        }
        set valid [level [dict get $values data_valid] $vdd data_valid]
        if {$valid != ($k >= 6)} {
            lappend problems "data_valid = $valid after edge $k"
        }
        if {$k >= 6} {
            set expected [expr {0x8a | ($k % 2 == 0)}]
            set data [word $values data 8 $vdd]
            if {$data != $expected} {
                lappend problems [format "data = 0x%02x after edge %d, expected 0x%02x" $data $k $expected]
            }
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    return [supply_ua [dict get $figures idd_run]]
}

# the whole autoload at ff, then power-down with the clock running, then with the clock stopped
proc seqspice::power_down_check {work netlist} {
    set vdd 1.98
    # word 15 is taken at edge 21, the last dvalid pulse covers it, and the clock runs to edge 30 and stops; both
    # counts of the deck start at the clock's first edge, five before edge 0
    set running_from [edge 24]
    set running_to [edge 30]
    set stopped_from [expr {[edge 30] + 200e-9}]
    set stopped_to [expr {[edge 30] + 400e-9}]
    set measures {}
    foreach {name from to} [list running $running_from $running_to stopped $stopped_from $stopped_to] {
        lappend measures "meas tran idd_$name avg i(vdd) from=[format %.5gn [expr {$from * 1e9}]]\
            to=[format %.5gn [expr {$to * 1e9}]]"
        foreach node {en rd autoload_done data_valid read_error} {
            # the highest level of the nodes that must stay low, and the lowest of autoload_done
            set extreme [expr {$node eq "autoload_done" ? "min" : "max"}]
            lappend measures "meas tran ${node}_$name $extreme v($node) from=[format %.5gn [expr {$from * 1e9}]]\
                to=[format %.5gn [expr {$to * 1e9}]]"
        }
    }
    set stop [format %.5gn [expr {$stopped_to * 1e9 + 1}]]
    set log [run $work power_down_ff [deck "sequencer power-down at ff, 1.98 V, 125 C" ff $vdd 125 $netlist 36 26 $stop $measures]]
    set names {idd_running idd_stopped}
    foreach window {running stopped} {
        foreach node {en rd autoload_done data_valid read_error} {
            lappend names ${node}_$window
        }
    }
    set figures [measures $log $names]
    foreach window {running stopped} {
        foreach node {en rd data_valid read_error} expected {0 0 0 0} {
            if {[level [dict get $figures ${node}_$window] $vdd $node] != $expected} {
                error "$node is high in the $window power-down window"
            }
        }
        if {[level [dict get $figures autoload_done_$window] $vdd autoload_done] != 1} {
            error "autoload_done is low in the $window power-down window"
        }
    }
    return [list [supply_ua [dict get $figures idd_running]] [supply_ua [dict get $figures idd_stopped]]]
}

proc seqspice::main {netlist work} {
    if {![file exists $netlist]} {
        error "missing $netlist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file mkdir $work
    set netlist [file normalize $netlist]
    set start [clock seconds]
    set run_ua [start_check $work $netlist]
    puts [format "tt, 1.80 V, 27 C: en, rd, a and data as expected over edges 0 to 10, supply %.1f uA while reading\
        (%d s)" $run_ua [expr {[clock seconds] - $start}]]
    set start [clock seconds]
    lassign [power_down_check $work $netlist] running_ua stopped_ua
    puts [format "ff, 1.98 V, 125 C: power-down supply %.3f uA with the clock running at 20 MHz, %.3f uA with it\
        stopped (%d s)" $running_ua $stopped_ua [expr {[clock seconds] - $start}]]
    puts [format "idd_read_ua = %.2f" $run_ua]
    puts [format "idd_pd_clock_ua = %.4f" $running_ua]
    puts [format "idd_leak_ua = %.4f" $stopped_ua]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: sequencer_spice.tcl NETLIST WORK_FOLDER"
        exit 2
    }
    if {[catch {seqspice::main {*}$argv} message]} {
        puts stderr "sequencer_spice: $message"
        exit 1
    }
}
