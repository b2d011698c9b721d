source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sequencer_spice.tcl]
source [file join [file dirname [file normalize [info script]]] spice_batch.tcl]

namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {bias_gen read_timer row_decoder wl_driver fuse_bit ref_branch supply_switch sense_channel
        fvf_clamp boost_mirror boost_amp sense_latch}
    variable sequencer_names {settled pd_from pd_to first_read idd_read_sequencer idd_pd_sequencer en_fall
        en_pd rd_pd data_valid_pd read_error_pd autoload_done_pd}
}

proc supply::include_lines {includes} {
    join [lmap path $includes {string cat ".include \"$path\""}] \n
}

# The macro alone in power-down, driven from its ports as the sequencer drives it in reset: en, rd and the address
# low, the clock running. It starts from its operating point, the state that its leakage settles to about 1.5 us
# after en falls at ff, 125 C. Device bypass is left off, since at tt it moved this current from 0.065 uA to 0.028 uA
# in one run and to 0.115 uA in another.
proc supply::power_down_deck {includes} {
    format {* supply current of the macro alone in power-down, the clock running
%s

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ren en vss 100
rrd rd vss 100
ra0 a0 vss 100
ra1 a1 vss 100
ra2 a2 vss 100
ra3 a3 vss 100

%s

.control
set num_threads=1
save v(en) v(iref) i(vdd)
tran 0.1n 101n 0 0.3n
meas tran idd_pd_macro avg i(vdd) from=20n to=100n
meas tran iref_pd_v avg v(iref) from=20n to=100n
.endc
.end
} [include_lines $includes] [core_lines]
}

# The macro alone reading the all-intact array back to back, driven from its ports as the sequencer drives it:
# en and rd high from the operating point, so the first read starts at the edge at 5 ns, and the address counting
# up from 0, each bit moving 1 ns after its clock edge. en and rd are tied to the macro's supply, so the charge that
# the read flop takes through rd at every edge (0.17 uA at tt) is counted with the macro. The timer's read flop and
# valid latch start idle, since their operating points are otherwise either state. The read current is the mean
# over words 1 and 2, two whole read cycles.
proc supply::read_deck {includes} {
    format {* supply current of the macro alone: back-to-back reads of the all-intact word
%s
.ic v(xcore.xtimer.run)=0 v(xcore.xtimer.valid)=0

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u

vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
va0 a0_src 0 pulse(0 {vdd} 6n 0.5n 0.5n 49.5n 100n)
va1 a1_src 0 pulse(0 {vdd} 56n 0.5n 0.5n 99.5n 200n)
rclk clk_src clk 100
ren en vdd 100
rrd rd vdd 100
ra0 a0_src a0 100
ra1 a1_src a1 100
ra2 a2 vss 100
ra3 a3 vss 100

%s

.option bypass=1

.control
set num_threads=1
save v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) i(vdd)
tran 0.1n 157n 0 0.3n
set wr_singlescale
set wr_vecnames
wrdata macro_reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7)
meas tran idd_read_macro avg i(vdd) from=55n to=155n
.endc
.end
} [include_lines $includes] [core_lines]
}

proc supply::core_lines {} {
    return {xcore iref en rd clk a0 a1 a2 a3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss fuse_core
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss fuse_array

* sequencer inputs as load
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f
cdvalid dvalid 0 5f}
}

# The sequencer's transistors alone on a supply of their own, beside a stand-in core. It gives the sequencer what
# the core gives it when reading the all-intact array: dout low, and dvalid high from 20 ns after each edge at
# which rd is high until 3 ns after the next edge, where the core's own hold ends. The stand-in uses no XSPICE
# device, since ngspice then tightens trtol from 7 to 1 for the whole run. The sequencer's current is that
# of its own gates, so it depends only on the levels and edges at its inputs, which are those of the core, and on
# the load on its outputs, which is the core's input capacitance. The charge that the core's read flop takes
# through rd at every edge is counted in the macro's read run instead, where rd is tied to the macro's supply. Reset
# is released before the first edge.
# The run stops once data_valid has fallen after autoload_done, when the clock gate is closed, and then runs two
# more cycles of the clock 1.5 cycles later for the power-down window, so a later start after reset moves the
# windows with it.
proc supply::sequencer_deck {includes} {
    format {* supply current of the sequencer alone: its autoload beside a stand-in core, then power-down with the clock running
%s
.csparam half={vdd/2}

vsequencer vdd_sequencer 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
vrst rst_src 0 pwl(0 0 2n 0 2.5n {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
vread_en read_en 0 0
vaddr addr 0 0

xsequencer clk rst_n read_en addr addr addr addr data0 data1 data2 data3 data4 data5 data6 data7 data_valid
+ autoload_done read_error en rd a0 a1 a2 a3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd_sequencer vss
+ autoload_seq

* stand-in core: rd one cycle and 4 ns late, from a buffer that draws nothing from rd into an rc of 78 ns that
* crosses half the supply 54 ns after rd does, and dvalid from it within the window of a read
vwindow window 0 pulse(0 {vdd} 24.5n 0.5n 0.5n 33n 50n)
erd rd_copy 0 rd 0 1
rdelay rd_copy rd_slow 78k
cdelay rd_slow 0 1p
bvalid dvalid_s 0 v=v(window) * (1 + tanh((v(rd_slow) - {vdd/2}) / 0.005)) / 2
rdvalid dvalid_s dvalid 100
vdout dout 0 0
rdout0 dout dout0 100
rdout1 dout dout1 100
rdout2 dout dout2 100
rdout3 dout dout3 100
rdout4 dout dout4 100
rdout5 dout dout5 100
rdout6 dout dout6 100
rdout7 dout dout7 100

* the core's inputs as load, from the charge that each port of the macro took at its edge in a run at tt, 1.80 V
* (en 1.28 pC, rd 15 fC, an address bit 9.1 fC)
cen en 0 0.7p
crd rd 0 8.5f
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f

* chip logic as load
cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cdata_valid data_valid 0 5f
cautoload_done autoload_done 0 5f
cread_error read_error 0 5f

.option bypass=1

.control
set num_threads=1
save v(clk) v(rd) v(en) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data_valid)
+ v(autoload_done) v(read_error) i(vsequencer)
stop when v(autoload_done) > $&half when v(data_valid) < $&half
tran 0.1n 1600n 0 0.3n
let settled = time[length(time)-1]
let pd_from = settled + 75n
let pd_to = pd_from + 100n
delete all
stop when time > $&pd_to
resume
print settled pd_from pd_to
set wr_singlescale
set wr_vecnames
wrdata sequencer_reads.txt v(clk) v(rd) v(a0) v(a1) v(a2) v(a3) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(data_valid) v(autoload_done) v(read_error)

* words 5 and 6 of the autoload over two whole read cycles, from five cycles after the edge that starts word 0
meas tran rd_rise when v(rd)=$&half rise=1
meas tran first_read when v(clk)=$&half rise=1 td=$&rd_rise
let read_from = first_read + 250n
let read_to = first_read + 350n
meas tran idd_read_sequencer avg i(vsequencer) from=$&read_from to=$&read_to

* power-down with the clock gate closed and the clock running
meas tran idd_pd_sequencer avg i(vsequencer) from=$&pd_from to=$&pd_to
meas tran en_fall when v(en)=$&half fall=1
meas tran en_pd max v(en) from=$&pd_from to=$&pd_to
meas tran rd_pd max v(rd) from=$&pd_from to=$&pd_to
meas tran data_valid_pd max v(data_valid) from=$&pd_from to=$&pd_to
meas tran read_error_pd max v(read_error) from=$&pd_from to=$&pd_to
meas tran autoload_done_pd min v(autoload_done) from=$&pd_from to=$&pd_to
.endc
.end
} [include_lines $includes]
}

# power-down window of the sequencer: en, rd, data_valid and read_error low and autoload_done high throughout
proc supply::power_down_state {figures vdd} {
    foreach node {en rd data_valid read_error} {
        if {[seqspice::level [dict get $figures ${node}_pd] $vdd $node] != 0} {
            error "$node is high in the sequencer's power-down window"
        }
    }
    if {[seqspice::level [dict get $figures autoload_done_pd] $vdd autoload_done] != 1} {
        error "autoload_done is low in the sequencer's power-down window"
    }
}

# figures of the two runs; both supplies deliver current, so their means are negative
proc supply::figures {macro sequencer} {
    set pd_macro_ua [seqspice::supply_ua [dict get $macro idd_pd_macro]]
    set pd_sequencer_ua [seqspice::supply_ua [dict get $sequencer idd_pd_sequencer]]
    set read_macro_ua [seqspice::supply_ua [dict get $macro idd_read_macro]]
    set read_sequencer_ua [seqspice::supply_ua [dict get $sequencer idd_read_sequencer]]
    dict create idd_pd_macro_ua $pd_macro_ua idd_pd_sequencer_ua $pd_sequencer_ua \
        idd_pd_ua [expr {$pd_macro_ua + $pd_sequencer_ua}] \
        idd_read_macro_ma [expr {$read_macro_ua * 1e-3}] idd_read_sequencer_ua $read_sequencer_ua \
        idd_read_ma [expr {($read_macro_ua + $read_sequencer_ua) * 1e-3}]
}

# the read checker's figures from its output; it must have read every word that it was given
proc supply::read_figures {output names} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "the read checker printed no $name"
        }
        dict set found $name $value
    }
    return $found
}

proc supply::check_reads {waveform vdd options} {
    variable root
    set pattern [file join $root tests cases pattern_intact.txt]
    if {[catch {exec tclsh [file join $root benches read_check.tcl] {*}$options $waveform $vdd $pattern 2>@1} output]} {
        error "the read check of $waveform failed: $output"
    }
    return $output
}

proc supply::main {} {
    variable root
    variable cells
    variable sequencer_names
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so the bench has no models or cells to simulate"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set sequencer_netlist [file join $root build seq autoload_seq.spice]
    if {![file readable $sequencer_netlist]} {
        error "no sequencer netlist $sequencer_netlist; make all builds it"
    }

    # cells that the sign-off netlist does not list come from their schematics
    set stream [open $env(SIGNOFF_NETLIST)]
    set netlist [read $stream]
    close $stream
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            lappend includes [file join $root cells $cell.spice]
        }
    }
    lappend includes [file join $root cells fuse_core.spice] [file join $root benches fuse_array_intact.spice]

    cd $env(SIGNOFF_DIR)
    set env(OMP_NUM_THREADS) 1
    foreach {name text} [list power_down.sp [power_down_deck $includes] read.sp [read_deck $includes] \
                             sequencer.sp [sequencer_deck [list $env(SIGNOFF_HEADER) $sequencer_netlist]]] {
        set stream [open $name w]
        puts -nonewline $stream $text
        close $stream
    }

    set macro [seqspice::measures [::spice::batch power_down.sp power_down.log] {idd_pd_macro iref_pd_v}]
    dict set macro idd_read_macro [dict get [seqspice::measures [::spice::batch read.sp read.log] idd_read_macro] idd_read_macro]
    set macro_reads [check_reads macro_reads.txt $vdd {}]
    set sequencer [seqspice::measures [::spice::batch sequencer.sp sequencer.log] $sequencer_names]
    set sequencer_reads [check_reads sequencer_reads.txt $vdd -all]
    power_down_state $sequencer $vdd

    set macro_checked [read_figures $macro_reads {reads errors}]
    set autoload [read_figures $sequencer_reads {reads words autoload_done read_error errors}]
    if {[dict get $macro_checked reads] != 3 || [dict get $macro_checked errors] != 0} {
        error "the macro read [dict get $macro_checked reads] words with [dict get $macro_checked errors] bits wrong, not words 0 to 2 right"
    }
    if {[dict get $autoload errors] != 0} {
        error "the sequencer's autoload beside the stand-in core has [dict get $autoload errors] errors"
    }

    puts [format "macro: power-down %.4f uA, iref at %.4f V; words 0 to 2 read right, %.4f mA over words 1 and 2" \
        [expr {-[dict get $macro idd_pd_macro] * 1e6}] [dict get $macro iref_pd_v] \
        [expr {-[dict get $macro idd_read_macro] * 1e3}]]
    puts [format "sequencer: 16 words presented, power-down from %.2f to %.2f ns after data_valid fell at %.2f ns" \
        [expr {[dict get $sequencer pd_from] * 1e9}] [expr {[dict get $sequencer pd_to] * 1e9}] \
        [expr {[dict get $sequencer settled] * 1e9}]]
    foreach name {idd_pd_macro idd_read_macro} {
        puts "$name = [dict get $macro $name]"
    }
    foreach name {idd_pd_sequencer idd_read_sequencer en_fall} {
        puts "$name = [dict get $sequencer $name]"
    }
    dict for {name value} [figures $macro $sequencer] {
        puts [format "%s = %.6g" $name $value]
    }
    puts "iref_pd_v = [dict get $macro iref_pd_v]"
    puts "words = [dict get $autoload words]"
    puts "autoload_done = [dict get $autoload autoload_done]"
    puts "read_error = [dict get $autoload read_error]"
    puts "errors = [dict get $autoload errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main} message]} {
        puts stderr "supply: $message"
        exit 1
    }
}
