source [file join [file dirname [file normalize [info script]]] trip_finder.tcl]
source [file join [file dirname [file normalize [info script]]] spice_batch.tcl]

namespace eval model {
    # both legs are simulated at the nominal trip resistor, near the trip current
    variable block_fuse_ohm 2000.0
    variable blown_fuse_ohm 5000.0
    # the specification's wake time, which the timer does not set
    variable wake_ns 200.0
    variable timing_stop 60e-9
    variable held_stop 100e-9
    variable simulator {stdbuf -oL ngspice}
    variable search_low 1000.0
    variable search_high 4000.0
    variable search_steps 16
    variable parameter_names {
        clamp_fuse_v clamp_reference_v select_ohm replica_ohm trip_resistor_ohm intact_fuse_ohm blown_fuse_ohm
        bleed_less_ib1_fuse_a bleed_less_ib1_reference_a copy_ratio_fuse copy_ratio_reference
        copy_level_fuse_v copy_level_reference_v output_fuse_ohm output_reference_ohm
        load_fuse_ohm load_reference_ohm settled_fraction_fuse settled_fraction_reference
        decode_ns wordline_ns settle_ns strobe_ns done_ns hold_ns timeout_ns wake_ns
    }
}

proc model::include_lines {includes} {
    join [lmap path $includes {string cat ".include \"$path\""}] \n
}

# dc deck of both legs from the leaf cells, the sense loads taken from the channel's schematic
proc model::block_deck {includes load} {
    variable block_fuse_ohm
    format {* read path blocks at the trip current, for the model's parameters
%s
.param rfuse=%s

* supplies, reference current and controls of a read
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u
ven en 0 {vdd}
vrel rel 0 {vdd}
vkick kick 0 0
vtrack track 0 {vdd}

* bias, mirror supplies and select gates
xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xswitch en vddmfs vddmrs vdd vss supply_switch
vmirrorfuse vddmfs vddmf 0
vmirrorref vddmrs vddmr 0
xwl vss wl vdd vss wl_driver
xwr vss wr vdd vss wl_driver

* fuse leg
xclampfuse bl gafuse dsfuse vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorfuse gafuse dsfuse cdfuse cgfuse copyfuse vddmf vdd boost_mirror
xampfuse dsfuse cdfuse cgfuse nbias track en vdd vss boost_amp
vcopyfuse copyfuse snf 0
xloadfuse snf loadfuse vss %s
vloadfuse loadfuse vss 0
vcell bl cell 0
rfuse cell fuse {rfuse}
xselect fuse wl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcapacitor bl fuse sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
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

* reference leg
xclampref rl garef dsref vclamp vcasp vlim pbias nbias rel kick en vdd vss fvf_clamp
xmirrorref garef dsref cdref cgref copyref vddmr vdd boost_mirror
xampref dsref cdref cgref nbias track en vdd vss boost_amp
vcopyref copyref snr 0
xloadref snr loadref vss %s
vloadref loadref vss 0
vrefleg rl rlin 0
xreference rlin wr vss ref_branch

* an intact cell of the array at the clamp voltage
vintact intact 0 0.1
xintact intact wl vss fuse_bit

.control
op
let clamp_fuse_v = v(bl)
let clamp_reference_v = v(rl)
let cell_a = i(vcell)
let reference_a = i(vrefleg)
let select_ohm = v(fuse) / cell_a
let replica_ohm = v(xreference.mid) / reference_a
let trip_resistor_ohm = (v(rl) - v(xreference.mid)) / reference_a
let intact_fuse_ohm = (0.1 - v(xintact.fuse)) / -i(vintact)
let shunt_fuse_a = i(vmirrorfuse) - i(vcopyfuse)
let shunt_reference_a = i(vmirrorref) - i(vcopyref)
let bleed_less_ib1_fuse_a = shunt_fuse_a - cell_a
let bleed_less_ib1_reference_a = shunt_reference_a - reference_a
let copy_ratio_fuse = shunt_fuse_a / i(vcopyfuse)
let copy_ratio_reference = shunt_reference_a / i(vcopyref)
let copy_level_fuse_v = v(snf)
let copy_level_reference_v = v(snr)
let load_fuse_ohm = v(snf) / i(vcopyfuse)
let load_reference_ohm = v(snr) / i(vcopyref)
print clamp_fuse_v clamp_reference_v cell_a reference_a select_ohm replica_ohm trip_resistor_ohm intact_fuse_ohm
print bleed_less_ib1_fuse_a bleed_less_ib1_reference_a copy_ratio_fuse copy_ratio_reference
print copy_level_fuse_v copy_level_reference_v load_fuse_ohm load_reference_ohm

* output resistance of each copy, from the sense node moved 0.3 V each way through the foot of its load
dc vloadfuse -0.3 0.3 0.3
let output_fuse_ohm = (v(snf)[2] - v(snf)[0]) / (i(vcopyfuse)[0] - i(vcopyfuse)[2])
print output_fuse_ohm
dc vloadref -0.3 0.3 0.3
let output_reference_ohm = (v(snr)[2] - v(snr)[0]) / (i(vcopyref)[0] - i(vcopyref)[2])
print output_reference_ohm
.endc
.end
} [include_lines $includes] $block_fuse_ohm $load $load
}

# the sense-load instance of the channel's schematic, as "model w=.. l=.."
proc model::load_of {schematic} {
    set found [regexp -all -inline -nocase -line {^x\S+\s+snf\s+vload\s+vss\s+(\S+)((?:\s+\w+=\S+)+)\s*$} $schematic]
    if {[llength $found] != 3} {
        error "the sense channel's schematic holds no single load resistor from snf to vload"
    }
    return "[lindex $found 1][lindex $found 2]"
}

# the timer on its own, done never rising, for the time-out
proc model::timeout_deck {includes} {
    format {* read timer alone, a read whose done never comes
%s
.ic v(xtimer.run)=0 v(xtimer.valid)=0

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 3.3
iiref vbias iref 10u
vclk clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk 100
ven en 0 {vdd}
vrd rd 0 {vdd}

xbias iref en vclamp vcasp vlim pbias nbias vdd vss bias_gen
xtimer clk en rd vss vss vss vss vss vss vss vss nbias ck wlen rel kick track sae dvalid vdd vss read_timer

* timing lines loaded with the gates of the decoder and eight columns
cwlen wlen vss 0.3p
crel rel vss 0.3p
ckick kick vss 0.1p
ctrack track vss 0.1p
csae sae vss 0.1p
cdvalid dvalid vss 5f

.control
tran 0.1n 50n 0 0.1n
meas tran sae_s when v(sae)={vdd/2} rise=1
meas tran end_s when v(rel)={vdd/2} fall=1
meas tran valid_max max v(dvalid)
let timeout_ns = (end_s - sae_s) * 1e9
print timeout_ns valid_max
.endc
.end
} [include_lines $includes]
}

# ngspice in batch mode; its printed lines, or an error for any failure it reports
proc model::batch {deck log} {
    split [::spice::batch $deck $log] \n
}

proc model::values {lines names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [trip::value $lines $name]
    }
    return $result
}

# static parameters from the printed lines of the dc deck
proc model::static_parameters {lines} {
    set names {clamp_fuse_v clamp_reference_v select_ohm replica_ohm trip_resistor_ohm intact_fuse_ohm
        bleed_less_ib1_fuse_a bleed_less_ib1_reference_a copy_ratio_fuse copy_ratio_reference
        copy_level_fuse_v copy_level_reference_v load_fuse_ohm load_reference_ohm output_fuse_ohm output_reference_ohm}
    set found [values $lines $names]
    foreach name {clamp_fuse_v clamp_reference_v trip_resistor_ohm intact_fuse_ohm copy_ratio_fuse copy_ratio_reference
            copy_level_fuse_v copy_level_reference_v load_fuse_ohm load_reference_ohm output_fuse_ohm output_reference_ohm} {
        if {[dict get $found $name] <= 0} {
            error "$name is [dict get $found $name], so a leg of the block deck is not conducting as in a read"
        }
    }
    return $found
}

# the column deck of the trip search with the timing nodes saved
proc model::read_deck {trip_deck} {
    set stream [open $trip_deck]
    set text [read $stream]
    close $stream
    foreach node {clk wlen wl0 sae done dvalid snf snr} {
        if {![regexp -nocase "\\s$node\\s" $text]} {
            error "$trip_deck has no node $node"
        }
    }
    if {[regsub -line -nocase {^\.save\s.*$} $text ".save v(clk) v(wlen) v(wl0) v(sae) v(done) v(dvalid) v(dout) v(snf) v(snr) v(bl) i(vcell)" text] != 1} {
        error "$trip_deck holds no single .save line"
    }
    return $text
}

# one read from the idle state; its delays in ns and both sense nodes as the latch decides
proc model::timed_read {channel vdd rfuse} {
    variable timing_stop
    set half [expr {$vdd / 2.0}]
    set settings [dict create step 0.1e-9 largest 0.1e-9]
    trip::transient $channel $settings {wake 0} $rfuse $timing_stop
    set lines [trip::command $channel [join [list \
        "meas tran edge_s when v(clk)=$half rise=1" \
        "meas tran wlen_s when v(wlen)=$half rise=1" \
        "meas tran wordline_s when v(wl0)=[expr {0.9 * $vdd}] rise=1" \
        "meas tran sae_s when v(sae)=$half rise=1" \
        "meas tran done_s when v(done)=$half rise=1" \
        "meas tran valid_s when v(dvalid)=$half rise=1" \
        "meas tran next_s when v(clk)=$half rise=2" \
        "meas tran cleared_s when v(dvalid)=$half fall=1"] \n]]
    set times [values $lines {edge_s wlen_s wordline_s sae_s done_s valid_s next_s cleared_s}]
    dict with times {}
    if {!($edge_s < $wlen_s && $wlen_s < $wordline_s && $wordline_s < $sae_s && $sae_s < $done_s &&
            $done_s <= $valid_s && $valid_s < $next_s && $next_s < $cleared_s)} {
        error "the read at $rfuse ohm ran out of order: edge, wlen, wordline, sae, done, dvalid, next edge and clear at [lmap t [dict values $times] {format %.2f [expr {$t * 1e9}]}] ns"
    }
    set result [dict create \
        decode_ns [expr {($wlen_s - $edge_s) * 1e9}] \
        wordline_ns [expr {($wordline_s - $wlen_s) * 1e9}] \
        settle_ns [expr {($sae_s - $wordline_s) * 1e9}] \
        strobe_ns [expr {($done_s - $sae_s) * 1e9}] \
        done_ns [expr {($valid_s - $done_s) * 1e9}] \
        hold_ns [expr {($cleared_s - $next_s) * 1e9}]]
    set lines [trip::command $channel [join [list \
        "meas tran dout_v find v(dout) at=[expr {$valid_s + 0.5e-9}]" \
        "meas tran snf_v find v(snf) at=$done_s" \
        "meas tran snr_v find v(snr) at=$done_s"] \n]]
    dict set result blown [expr {[trip::value $lines dout_v] > $half}]
    return [dict merge $result [values $lines {snf_v snr_v}]]
}

# the same deck with sae held at vss through 1 ohm, against which the timer's buffer cannot lift it, so the latch
# never decides and the read runs on with the wordline high
proc model::held_deck {text} {
    if {[regsub -line -nocase {^\.end[ \t]*$} $text "rsaehold sae 0 1\n.end" text] != 1} {
        error "the column deck has no single .end line"
    }
    return $text
}

# both sense nodes in a read that never strobes, as their means over its last clock period; the clock edges ripple
# both nodes alike by about 2%, so only their ratio must hold still, within 0.5% over the last 20 ns
proc model::settled_levels {channel vdd rfuse} {
    variable held_stop
    set settings [dict create step 0.1e-9 largest 0.5e-9]
    trip::transient $channel $settings {wake 0} $rfuse $held_stop
    set period_start [expr {$held_stop - 50e-9}]
    set earlier [expr {$held_stop - 20e-9}]
    set lines [trip::command $channel [join [list \
        "meas tran done_max max v(done)" \
        "meas tran wordline_v find v(wl0) at=$held_stop" \
        "meas tran snf_mean avg v(snf) from=$period_start to=$held_stop" \
        "meas tran snr_mean avg v(snr) from=$period_start to=$held_stop" \
        "meas tran snf_v find v(snf) at=$held_stop" \
        "meas tran snr_v find v(snr) at=$held_stop" \
        "meas tran snf_before find v(snf) at=$earlier" \
        "meas tran snr_before find v(snr) at=$earlier"] \n]]
    set found [values $lines {done_max wordline_v snf_mean snr_mean snf_v snr_v snf_before snr_before}]
    dict with found {}
    if {$done_max > $vdd / 2.0 || $wordline_v < 0.9 * $vdd} {
        error "the held read at $rfuse ohm decided or dropped its wordline"
    }
    if {$snf_mean <= 0.05 || $snr_mean <= 0.05 || $snr_v <= 0 || $snr_before <= 0} {
        error "a sense node of the held read at $rfuse ohm did not rise: [format {%.4f V and %.4f V} $snf_mean $snr_mean]"
    }
    set ratio [expr {$snf_v / $snr_v}]
    set ratio_before [expr {$snf_before / $snr_before}]
    if {abs($ratio - $ratio_before) > 0.005 * $ratio} {
        error "the sense nodes of the held read at $rfuse ohm had not settled: [format {ratio %.4f, and %.4f 20 ns before} $ratio $ratio_before]"
    }
    return [list $snf_mean $snr_mean]
}

proc model::read_ns {read} {
    expr {[dict get $read decode_ns] + [dict get $read wordline_ns] + [dict get $read settle_ns] +
        [dict get $read strobe_ns] + [dict get $read done_ns]}
}

# delays of the later of an intact and a blown read, and the share of its settled level that each sense node has
# reached when the latch decides, in a read at the block deck's fuse resistance
# Near the trip point the latch decides while both nodes still rise, and at slow nfets and high temperature it waits
# several ns after sae for them to reach its input pair's threshold, so the nodes are taken at done and not at sae.
proc model::timing_parameters {read_deck held_deck vdd static log} {
    variable block_fuse_ohm
    variable blown_fuse_ohm
    variable simulator
    set channel [trip::open_session $read_deck $simulator $log]
    set status [catch {
        set intact [timed_read $channel $vdd [dict get $static intact_fuse_ohm]]
        set blown [timed_read $channel $vdd $blown_fuse_ohm]
        set near [timed_read $channel $vdd $block_fuse_ohm]
    } message options]
    trip::close_session $channel
    if {$status} {
        return -options $options $message
    }
    set channel [trip::open_session $held_deck $simulator $log]
    set status [catch {settled_levels $channel $vdd $block_fuse_ohm} levels options]
    trip::close_session $channel
    if {$status} {
        return -options $options $levels
    }
    if {[dict get $intact blown] || ![dict get $blown blown]} {
        error "the timing reads did not read an intact cell as 0 and a blown cell as 1"
    }
    set slower [expr {[read_ns $intact] >= [read_ns $blown] ? $intact : $blown}]
    set result [dict filter $slower key *_ns]
    lassign $levels snf snr
    dict set result settled_fraction_fuse [expr {[dict get $near snf_v] / $snf}]
    dict set result settled_fraction_reference [expr {[dict get $near snr_v] / $snr}]
    foreach name {settled_fraction_fuse settled_fraction_reference} {
        set fraction [dict get $result $name]
        if {$fraction <= 0.05 || $fraction > 1.5} {
            error "$name is $fraction, so a sense node had not risen when the latch decided or is far above its settled level"
        }
    }
    return $result
}

proc model::write_parameters {path parameters first_line} {
    variable parameter_names
    set text "# $first_line\n"
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            error "no value for the model parameter $name"
        }
        append text [format "%s %.6g\n" $name [dict get $parameters $name]]
    }
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# the core model with a probe that reads word 0 with every cell at one resistance
proc model::compile {root work} {
    set binary [file join $work trip_probe.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model fuse_core_model.sv] \
            [file join $root model trip_probe.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $binary
}

proc model::probe_read {binary parameters pattern rfuse} {
    if {[catch {exec vvp -n $binary +model_parameters=$parameters +pattern=$pattern +fuse_ohm=$rfuse 2>@1} output]} {
        error "the model run at $rfuse ohm failed: $output"
    }
    if {![regexp -line {^dvalid = ([01]) dout = ([01]{8})$} $output -> valid word]} {
        error "the model run at $rfuse ohm printed no read: $output"
    }
    if {!$valid} {
        error "the model's read at $rfuse ohm gave no dvalid"
    }
    if {$word ni {00000000 11111111}} {
        error "the model read $word at $rfuse ohm with every cell alike"
    }
    return [dict create rfuse $rfuse blown [expr {$word eq "11111111"}]]
}

# trip resistance of the model, select device included, by the trip bench's bisection
proc model::model_trip {binary parameters pattern select_ohm} {
    variable search_low
    variable search_high
    variable search_steps
    set search [trip::bisect [list model::probe_read $binary $parameters $pattern] $search_low $search_high $search_steps]
    expr {[dict get $search rfuse] + $select_ohm}
}

# dc and time-out block runs in the current folder, as one dict of the static parameters and timeout_ns
proc model::block_parameters {includes channel_schematic vdd} {
    set stream [open model_blocks.sp w]
    puts -nonewline $stream [block_deck $includes [load_of $channel_schematic]]
    close $stream
    set static [static_parameters [batch model_blocks.sp model_blocks.log]]

    set stream [open model_timeout.sp w]
    puts -nonewline $stream [timeout_deck $includes]
    close $stream
    set lines [batch model_timeout.sp model_timeout.log]
    if {[trip::value $lines valid_max] > $vdd / 2.0} {
        error "dvalid rose in the timer's read with no done"
    }
    dict set static timeout_ns [trip::value $lines timeout_ns]
    return $static
}

# the trip bench in the project's root, which writes its column deck trip.sp into the run folder; its output
# The search alone (mode search) makes no margin reads, and it fails where the read does not change over its range.
proc model::trip_bench {root arguments} {
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root benches trip.tcl] {*}$arguments 2>@1} output]
    cd $here
    if {$status} {
        error "the trip bench failed: $output"
    }
    if {[lindex $arguments 0] ne "search" && [trip::value [split $output \n] reads_ok] != 1} {
        error "the trip bench's reads of 500 ohm and 5 kohm failed, so the column has no trip point to compare"
    }
    return $output
}

# every parameter of the model, the timing from reads of the trip bench's column deck in the current folder
proc model::parameters {static vdd} {
    variable blown_fuse_ohm
    variable wake_ns
    set text [read_deck trip.sp]
    set stream [open model_read.sp w]
    puts -nonewline $stream $text
    close $stream
    set stream [open model_held.sp w]
    puts -nonewline $stream [held_deck $text]
    close $stream
    file delete -force model_read.log
    set timing [timing_parameters model_read.sp model_held.sp $vdd $static model_read.log]
    dict merge $static $timing [dict create blown_fuse_ohm $blown_fuse_ohm wake_ns $wake_ns]
}

proc model::error_pct {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors] || $transistors <= 0 || $model <= 0} {
        error "no error figure from trip resistances '$model' and '$transistors'"
    }
    expr {100.0 * abs($model - $transistors) / $transistors}
}
