source [file join [file dirname [file normalize [info script]]] trip_finder.tcl]

namespace eval column {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the blocks beside the channel, from the sign-off netlist where it lists them and otherwise from their schematics
    variable blocks {bias_gen read_timer row_decoder wl_driver fuse_bit ref_branch supply_switch sense_channel}
    variable clock {pulse(0 {vdd} 2n 0.5n 0.5n 24.5n 50n)}

    # The 500 ohm and 5 kohm reads are the first read after a wake, as at power-up, and the search reads start idle.
    # Each read must end by the edge after its own, so dvalid has to rise within 50 ns of the read edge.
    # The search keeps its largest step at the print step, because 0.2 ns already moves a trip point by more than the
    # search's resolution at 125 C. The two margin reads only have to read right, and at 0.3 ns they read as at 0.1 ns
    # at every corner of the drawn channel's bench, with dvalid within 0.2 ns.
    variable timing [list step 0.1e-9 largest 0.1e-9 margin_largest 0.3e-9 stop 50e-9 margin_stop 252e-9 \
        margin_params {wake 1} search_params {wake 0}]
}

# supply, reference current and include files of a bench's column deck, from the environment that signoff sets
proc column::environment {} {
    global env
    variable root
    variable blocks
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so the bench has no models or cells to simulate"
        }
    }

    # reference current, 10 uA unless the corner's params give iref in A
    set iref 10u
    if {[info exists env(SIGNOFF_IREF)]} {
        set iref $env(SIGNOFF_IREF)
        if {![string is double -strict $iref] || $iref <= 0} {
            error "SIGNOFF_IREF is '$iref', not a current in A"
        }
    }

    set stream [open $env(SIGNOFF_NETLIST)]
    set netlist [read $stream]
    close $stream
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    foreach cell $blocks {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            set path [file join $root cells $cell.spice]
            lappend includes $path
            set stream [open $path]
            append netlist \n [read $stream]
            close $stream
        }
    }

    # ngspice ignores an initial condition on a node that does not exist
    foreach node {run valid} {
        if {![regexp -nocase -line "^x\\S*(\\s+\\S+)*\\s+${node}(\\s|\$)" $netlist]} {
            error "read_timer has no node $node, so the deck cannot start the timer idle"
        }
    }
    return [dict create vdd $env(SIGNOFF_VDD) iref $iref includes $includes folder $env(SIGNOFF_DIR)]
}

# One column and one cell. Options: clock, the waveform of the clock source; cut and decoder_cut, timer and decoder
# outputs that are renamed timer_NAME and decoder_NAME at their instance so that they no longer reach the rest of the
# column; idle, 0 to leave out the timer's idle start; lines, added before .end; save, vectors saved beside the
# bench's own.
proc column::deck {includes iref args} {
    variable clock
    set options [dict merge [list clock $clock cut {} decoder_cut {} idle 1 lines {} save {}] $args]
    set idle ""
    if {[dict get $options idle]} {
        set idle {
* start idle, as after a wake; the operating points of the timer's read flop and valid latch are otherwise either
* state, a nodeset does not hold them after a reset, a read left running at the first clock edge swallows that edge,
* and a valid latch that resolves at the edge gives a dvalid rise with no read behind it
.ic v(xtimer.run)=0 v(xtimer.valid)=0
}
    }
    set timer {clk en rd done done done done done done done done nbias ck wlen rel kick track sae dvalid vdd vss}
    set timer [lmap net $timer {expr {$net in [dict get $options cut] ? "timer_$net" : $net}}]
    set decoder {a0 a1 a2 a3 ck rd en wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
        wrb vdd vss}
    set decoder [lmap net $decoder {expr {$net in [dict get $options decoder_cut] ? "decoder_$net" : $net}}]
    set save [list v(bl) v(sae) v(dvalid) v(dout) v(snf) v(snr) i(vcell) {*}[dict get $options save]]
    set added [join [dict get $options lines] \n]
    if {$added ne ""} {
        append added \n
    }
    format {* trip resistance, one column and one cell under a resistance search
%s
.param rfuse=2000 wake=0
%s
* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref %s

* controls through a source impedance; with wake=0 en and rd are high from the operating point and the read starts
* at the 2 ns edge, and with wake=1 the macro starts powered down, en rises at 2 ns and the read starts at the
* fifth edge, t_wake later
vclk clk_src 0 %s
ven en_src 0 pwl(0 {vdd*(1-wake)} 1.5n {vdd*(1-wake)} 2n {vdd})
vrd rd_src 0 pwl(0 {vdd*(1-wake)} 160n {vdd*(1-wake)} 160.5n {vdd})
rclk clk_src clk 100
ren en_src en 100
rrd rd_src rd 100
ra0 a0 vss 100
ra1 a1 vss 100
ra2 a2 vss 100
ra3 a3 vss 100

* bias, timing and decode; the other seven done inputs follow this column
xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xtimer %s read_timer
xdecoder %s row_decoder
xwl0 wlb0 wl0 vdd vss wl_driver
xwr wrb wr vdd vss wl_driver

* column under test
xswitch en vddmf vddmr vdd vss supply_switch
xchannel bl wr rel kick track sae vclamp vcasp vlim pbias nbias en dout done vddmf vddmr snf snr vss vdd vss sense_channel

* cell under test, a bench resistor in place of the strip, and the select device and capacitor of fuse_bit
* the capacitor joins the bitline ahead of vcell, so the cell current holds no displacement current
vcell bl cell 0
rfuse cell fuse {rfuse}
xselect fuse wl0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor bl fuse sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* bitline wire and the 15 unselected cells of the column
cwire_bl bl vss 0.15p
xoff1 bl vss vss fuse_bit
xoff2 bl vss vss fuse_bit
xoff3 bl vss vss fuse_bit
xoff4 bl vss vss fuse_bit
xoff5 bl vss vss fuse_bit
xoff6 bl vss vss fuse_bit
xoff7 bl vss vss fuse_bit
xoff8 bl vss vss fuse_bit
xoff9 bl vss vss fuse_bit
xoff10 bl vss vss fuse_bit
xoff11 bl vss vss fuse_bit
xoff12 bl vss vss fuse_bit
xoff13 bl vss vss fuse_bit
xoff14 bl vss vss fuse_bit
xoff15 bl vss vss fuse_bit

* the seven other cells of the row on wl0, and the seven other replicas on wr
cwire_wl wl0 vss 60f
xrow1 vss wl0 vss fuse_bit
xrow2 vss wl0 vss fuse_bit
xrow3 vss wl0 vss fuse_bit
xrow4 vss wl0 vss fuse_bit
xrow5 vss wl0 vss fuse_bit
xrow6 vss wl0 vss fuse_bit
xrow7 vss wl0 vss fuse_bit
cwire_wr wr vss 60f
xrefload1 vss wr vss ref_branch
xrefload2 vss wr vss ref_branch
xrefload3 vss wr vss ref_branch
xrefload4 vss wr vss ref_branch
xrefload5 vss wr vss ref_branch
xrefload6 vss wr vss ref_branch
xrefload7 vss wr vss ref_branch

* wires of the timing lines, and the sequencer inputs
cwire_rel rel vss 50f
cwire_kick kick vss 50f
cwire_track track vss 50f
cwire_sae sae vss 50f
cdout dout vss 5f
cdvalid dvalid vss 5f

.save %s
%s.end
} [join [lmap path $includes {string cat ".include \"$path\""}] \n] $idle $iref [dict get $options clock] [join $timer] [join $decoder] \
        [join $save] $added
}
