#!/usr/bin/env tclsh
# closed-loop response of the sense nodes to a step of cell current, on the drawn channel and on its schematic

source [file join [file dirname [file normalize [info script]]] waveforms.tcl]

namespace eval step {
    # a step of 5 uA, about a tenth of the trip current, up at 50 ns and down at 250 ns
    variable edges {50e-9 250e-9}
    variable stop 450e-9
    variable amplitude 5e-6
    # the level before each edge and the level it settles to are the means of the last 10 ns before an edge
    variable window 10e-9
    # settled once within 1% of the step for good
    variable tolerance 0.01
}

proc step::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {!$count} {
        error "no points between $from and $to"
    }
    expr {$sum / $count}
}

# settling time and overshoot of the step at edge, which settles before next; as {seconds percent}
proc step::response {times values edge next} {
    variable window
    variable tolerance
    set before [mean $times $values [expr {$edge - $window}] $edge]
    set after [mean $times $values [expr {$next - $window}] $next]
    set size [expr {$after - $before}]
    if {$size == 0.0} {
        error "no step at [format %.3g $edge] s"
    }
    set band [expr {abs($size) * $tolerance}]

    # a slow tail would pass for a settled level, so the last window must be flat to a tenth of the band
    set low Inf
    set high -Inf
    foreach t $times v $values {
        if {$t >= $next - $window && $t <= $next} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$high - $low > $band / 10.0} {
        error "the step at [format %.3g $edge] s is still moving at [format %.3g $next] s"
    }
    set peak 0.0
    set outside $edge
    foreach t $times v $values {
        if {$t < $edge || $t > $next} continue
        set beyond [expr {($v - $after) / $size}]
        if {$beyond > $peak} {
            set peak $beyond
        }
        if {abs($v - $after) > $band} {
            set outside $t
        }
    }
    if {$outside > $next - $window} {
        error "the step at [format %.3g $edge] s does not settle within 1% before [format %.3g $next] s"
    }
    list [expr {$outside - $edge}] [expr {100.0 * $peak}]
}

# worst settling time and overshoot over every edge of one wave, as {seconds percent}
proc step::worst {times values edges stop} {
    set settle 0.0
    set overshoot 0.0
    foreach edge $edges next [concat [lrange $edges 1 end] $stop] {
        lassign [response $times $values $edge $next] seconds percent
        set settle [expr {max($settle, $seconds)}]
        set overshoot [expr {max($overshoot, $percent)}]
    }
    list $settle $overshoot
}

proc step::deck {includes schematic} {
    variable edges
    variable stop
    variable amplitude
    set deck "* sense-node step response, drawn and schematic channel side by side\n"
    foreach path $includes {
        append deck ".include \"$path\"\n"
    }
    append deck "\n$schematic\n"
    append deck [format {
* supplies and controls, released and idle as in the middle of a read
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k
vrel relin 0 {vdd}
rrel relin rel 1k
vkick kick 0 0
vsae sae 0 0
vwl wlin 0 {vdd}
rwl wlin wl 1k
rwr wlin wr 1k
}]
    foreach {view cell} {drawn sense_channel schematic sense_channel_schematic} {
        append deck [string map [list @cell $cell @ $view] [format {
* @ channel, with its own bias, supply switch, cell at the trip resistance and bitline load
iiref_@ vdd iref_@ 10u
xbias_@ iref_@ en vclamp_@ vcasp_@ vlim_@ pbias_@ nbias_@ vdd 0 bias_gen
xswitch_@ en vddmf_@ vddmr_@ vdd 0 supply_switch
xchannel_@ bl_@ wr rel kick rel sae vclamp_@ vcasp_@ vlim_@ pbias_@ nbias_@ en dout_@ done_@ vddmf_@ vddmr_@ snf_@ snr_@ 0 vdd 0 @cell
rcell_@ bl_@ cell_@ 2000
xselect_@ cell_@ wl 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor_@ bl_@ cell_@ sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
cbl_@ bl_@ 0 0.15p
istep_@ bl_@ 0 pulse(0 %g %g 1n 1n %g 1)
} $amplitude [lindex $edges 0] [expr {[lindex $edges 1] - [lindex $edges 0] - 1e-9}]]]
        for {set i 1} {$i <= 15} {incr i} {
            append deck "xoff${i}_$view bl_$view 0 0 fuse_bit\n"
        }
    }
    append deck [format {
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.05n %g 0 0.1n
wrdata step.data v(snf_drawn) v(snf_schematic)
.endc
.end
} $stop]
    return $deck
}

proc step::main {} {
    global env
    variable edges
    variable stop
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set, so the bench has no models or cells to simulate"
        }
    }
    set root [pwd]
    set stream [open $env(SIGNOFF_NETLIST)]
    set netlist [read $stream]
    close $stream

    # the drawn channel is the netlist's; a schematic copy under its own name stands beside it
    set stream [open [file join $root cells sense_channel.spice]]
    set schematic [read $stream]
    close $stream
    if {![regsub -nocase -line {^\.subckt\s+sense_channel\s} $schematic ".subckt sense_channel_schematic " schematic]} {
        error "cells/sense_channel.spice holds no subcircuit sense_channel"
    }
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set drawn [regexp -nocase -line {^\.subckt\s+sense_channel\s} $netlist]
    if {!$drawn} {
        lappend includes [file join $root cells sense_channel.spice]
    }
    foreach cell {bias_gen supply_switch fuse_bit} {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            lappend includes [file join $root cells $cell.spice]
        }
    }

    cd $env(SIGNOFF_DIR)
    set stream [open step.sp w]
    puts -nonewline $stream [deck $includes $schematic]
    close $stream
    file delete -force step.data
    if {[catch {exec ngspice -b step.sp -o step.log 2>@1} message]} {
        error "ngspice failed on step.sp: $message"
    }
    set stream [open step.log]
    set log [read $stream]
    close $stream
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported: $line"
    }
    set waves [waves::read step.data]
    foreach view {drawn schematic} suffix {"" _schematic} {
        if {![dict exists $waves v(snf_$view)]} {
            error "step.data holds no v(snf_$view)"
        }
        lassign [worst [dict get $waves time] [dict get $waves v(snf_$view)] $edges $stop] settle overshoot
        puts [format "settle%s_ns = %.3f" $suffix [expr {$settle * 1e9}]]
        puts [format "overshoot%s_pct = %.3f" $suffix $overshoot]
    }
    if {!$drawn} {
        puts "the netlist holds no drawn sense_channel, so both columns are the schematic"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {step::main} message]} {
        puts stderr "step: $message"
        exit 1
    }
}
