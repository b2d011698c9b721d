set root [pwd]
source [file join $root benches sense_reads.tcl]

proc fail {text} {
    puts stderr "sense: $text"
    exit 1
}

proc sense::vectors {names} {
    join [lmap name $names {string cat v($name)}]
}

# the normal read of one cell as the first read after a wake, halted 2 ns after sae has risen through half supply
proc sense::normal_read {channel vdd rfuse} {
    variable timer_outputs
    variable decoder_outputs
    variable read_settings
    set half [expr {$vdd / 2.0}]
    set lines [trip::transient $channel $read_settings {wake 1} $rfuse 300e-9 \
        [list "delete all" "stop when v(sae) > $half"]]
    set strobe [trip::crossing $channel sae_s "when v(sae)=$half rise=1"]
    if {![trip::halted $lines] || $strobe eq ""} {
        error "the read of $rfuse ohm gave no sae within 300 ns"
    }
    trip::command $channel "delete all\nstop when time > [expr {$strobe + 2e-9}]\nresume"
    set path [format read_%.0f.txt $rfuse]
    trip::command $channel "delete all\nwrdata $path [vectors [list sae snf snr clk_src {*}$timer_outputs {*}$decoder_outputs]]"
    set waves [waves::read $path]

    # The difference is taken where sae has risen through a tenth of the supply, and the held read holds from there.
    # Later in the edge the latch's input pair couples it onto both sense nodes, by about 80 mV on snf at tt.
    set time [dict get $waves time]
    set hold [crossing $time [dict get $waves v(sae)] [expr {0.1 * $vdd}]]
    if {$hold eq ""} {
        error "the recorded read of $rfuse ohm holds no rise of sae"
    }
    set difference [difference [dict get $waves v(snf)] [dict get $waves v(snr)]]
    dict create rfuse $rfuse waves $waves hold $hold strobed [at $time $difference $hold]
}

# timer outputs replayed from a normal read and held from its hold time, with sae held low
proc sense::held_lines {read} {
    variable timer_outputs
    variable replay_step
    set waves [dict get $read waves]
    set lines {}
    foreach name $timer_outputs {
        lappend lines "v$name $name 0 [replay [dict get $waves time] [dict get $waves v($name)] [dict get $read hold] \
            $replay_step]"
    }
    lappend lines "vsae sae 0 0"
    return $lines
}

proc sense::held_deck {includes iref read vdd} {
    variable timer_outputs
    variable replay_step
    set waves [dict get $read waves]
    set clock [dict get $waves v(clk_src)]
    set clock [replay [dict get $waves time] $clock [clock_hold [dict get $waves time] $clock [dict get $read hold] $vdd] \
        $replay_step]
    column::deck $includes $iref clock $clock cut [list {*}$timer_outputs sae] lines [held_lines $read] \
        save {v(done) v(wl0)}
}

# The held read runs at least 100 ns past the hold time and then 50 ns at a time, up to five times, until both the
# difference and snr have moved by less than 0.1% over the last 20 ns, which leaves under 0.25% to go for a time
# constant of 50 ns. A 500 ohm cell at 125 C settles slowest, with snf creeping up to the supply with a time constant
# of about 45 ns at ff and fs. The held read must match its normal read at the strobe.
proc sense::held_read {includes iref vdd read} {
    variable read_settings
    variable settle_time
    variable settle_extension
    variable settle_extensions
    variable settle_window
    variable settle_tolerance
    variable replay_tolerance
    variable settle_share
    set rfuse [dict get $read rfuse]
    set hold [dict get $read hold]
    set deck [format held_%.0f.sp $rfuse]
    set stream [open $deck w]
    puts -nonewline $stream [held_deck $includes $iref $read $vdd]
    close $stream
    set path [format held_%.0f.txt $rfuse]
    set channel [trip::open_session $deck {stdbuf -oL ngspice} sense_session.log]
    set status [catch {
        trip::command $channel "set wr_singlescale\nset wr_vecnames"
        set end [expr {$hold + $settle_time}]
        trip::transient $channel $read_settings {wake 1} $rfuse [expr {$end + $settle_extensions * $settle_extension}] \
            [list "delete all" "stop when time > $end"]
        for {set extension 0} {1} {incr extension} {
            trip::command $channel "wrdata $path [vectors {snf snr done wl0}]"
            set waves [waves::read $path]
            set time [dict get $waves time]
            set difference [difference [dict get $waves v(snf)] [dict get $waves v(snr)]]
            set unsettled [catch {settled $time $difference $settle_window $settle_tolerance} settled]
            incr unsettled [catch {settled $time [dict get $waves v(snr)] $settle_window $settle_tolerance} reference]
            if {!$unsettled} {
                break
            }
            if {$extension == $settle_extensions} {
                error [format "the held read of %.0f ohm %.0f ns after the hold time, snf - snr: %s, snr: %s" $rfuse \
                    [expr {([lindex $time end] - $hold) * 1e9}] $settled $reference]
            }
            set end [expr {$end + $settle_extension}]
            trip::command $channel "delete all\nstop when time > $end\nresume"
        }
    } message options]
    trip::close_session $channel
    if {$status} {
        return -options $options $message
    }
    if {[lindex [lsort -real [dict get $waves v(done)]] end] > $vdd / 2.0 || [lindex [dict get $waves v(wl0)] end] < 0.9 * $vdd} {
        error "the held read of $rfuse ohm decided or dropped its wordline"
    }
    set replayed [at $time $difference $hold]
    if {abs($replayed - [dict get $read strobed]) > $replay_tolerance * abs($settled)} {
        error [format "the held read of %.0f ohm left its normal read before sae: %.5f V against %.5f V" $rfuse \
            $replayed [dict get $read strobed]]
    }
    dict create settled $settled replayed $replayed reference $reference length [expr {[lindex $time end] - $hold}] \
        settle [settled_from $time $difference $settled $settle_share]
}

# The read state held at its values at the hold time, for the dc sweep and the latch reads; sae rises once, from the
# latch strobe time, with the edge of the normal read. The decoder's selected outputs are held as well, because its
# address flops have no operating point of their own (wl0 fell at ss, 125 C). The timer's idle start is left out: its
# outputs are cut, and with it the transient's operating point at tt fell into a second solution with the fuse leg
# off (snf at 0.14 V).
proc sense::state_deck {includes iref read vdd} {
    variable timer_outputs
    variable decoder_outputs
    variable latch_strobe
    set waves [dict get $read waves]
    set time [dict get $waves time]
    set hold [dict get $read hold]
    set lines {}
    foreach name [list {*}$timer_outputs {*}$decoder_outputs] {
        lappend lines [format "v%s %s 0 %.6g" $name $name [at $time [dict get $waves v($name)] $hold]]
    }
    set sae [dict get $waves v(sae)]
    set start [crossing $time $sae [expr {0.01 * $vdd}]]
    set shift [expr {$latch_strobe - $start}]
    set edge {}
    foreach t $time v $sae {
        if {$t > $start} {
            lappend edge [format %.9g [expr {$t + $shift}]] [format %.6g $v]
        }
    }
    lappend lines "vsae sae 0 pwl(0 0 $latch_strobe [format %.6g [at $time $sae $start]] [join $edge])"
    set clock [format %.6g [at $time [dict get $waves v(clk_src)] $hold]]
    column::deck $includes $iref clock $clock cut [list {*}$timer_outputs sae] decoder_cut $decoder_outputs idle 0 \
        lines $lines \
        save {v(done) v(wl0) v(wr)}
}

proc sense::sweep {channel vdd centre} {
    variable sweep_span
    variable sweep_points
    variable sweep_windows
    for {set window 1} {1} {incr window} {
        set low [expr {max($centre * (1 - $sweep_span), $trip::search_low)}]
        set high [expr {min($centre * (1 + $sweep_span), $trip::search_high)}]
        set step [expr {($high - $low) / $sweep_points}]
        trip::command $channel "dc rfuse $low $high $step\nwrdata sweep.txt [vectors {snf snr bl wl0 wr done}] i(vcell)"
        set waves [waves::read sweep.txt res-sweep]
        foreach name {wl0 wr} {
            if {[lindex [lsort -real [dict get $waves v($name)]] 0] < 0.9 * $vdd} {
                error "$name is low in the held state, so the sweep does not read the cell"
            }
        }
        if {[lindex [lsort -real [dict get $waves v(done)]] end] > $vdd / 2.0} {
            error "the latch reports done in the held state with sae low"
        }
        set resistance [dict get $waves res-sweep]
        set difference [difference [dict get $waves v(snf)] [dict get $waves v(snr)]]
        if {[lindex $difference 0] * [lindex $difference end] <= 0} {
            return $waves
        }
        if {$window == $sweep_windows} {
            error [format "snf - snr does not cross zero in %d sweeps, the last from %.1f to %.1f ohm" $window $low $high]
        }
        set centre [recentre $resistance $difference]
    }
}

# one latch decision from the held state at rfuse
proc sense::latch_read {channel vdd rfuse} {
    variable latch_stop
    set half [expr {$vdd / 2.0}]
    set lines [list "alterparam rfuse=$rfuse" reset "delete all" "stop when v(done) > $half" \
        "tran 0.01n $latch_stop 0 0.05n"]
    trip::command $channel [join $lines \n]
    set path [format latch_%.0f.txt [expr {$rfuse * 100}]]
    trip::command $channel "delete all\nwrdata $path [vectors {sae done snf snr}]"
    set waves [waves::read $path]
    set time [dict get $waves time]
    set start [expr {[lindex [dict get $waves v(snf)] 0] - [lindex [dict get $waves v(snr)] 0]}]
    set delay [delay $time [dict get $waves v(sae)] [dict get $waves v(done)] $half]
    dict create rfuse $rfuse start $start delay $delay
}

# user and system time of this process and of the simulators that it has waited for, in clock ticks of 10 ms
proc sense::cpu_seconds {} {
    set stream [open /proc/[pid]/stat]
    set text [read $stream]
    close $stream
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / 100.0}
}

proc sense::main {} {
    variable timer_outputs
    variable decoder_outputs
    variable cells
    variable state_tolerance
    variable offset_v
    variable offset_tolerance
    variable settle_share
    set setup [column::environment]
    set vdd [dict get $setup vdd]
    set includes [dict get $setup includes]
    set iref [dict get $setup iref]
    cd [dict get $setup folder]
    file delete -force sense_session.log trip_session.log

    # normal reads with the timer's outputs recorded
    set stream [open sense_read.sp w]
    puts -nonewline $stream [column::deck $includes $iref save [vectors [list clk_src {*}$timer_outputs {*}$decoder_outputs]]]
    close $stream
    set channel [trip::open_session sense_read.sp {stdbuf -oL ngspice} sense_session.log]
    set status [catch {
        trip::command $channel "set wr_singlescale\nset wr_vecnames"
        set reads [lmap rfuse $cells {normal_read $channel $vdd $rfuse}]
    } message options]
    trip::close_session $channel
    if {$status} {
        return -options $options $message
    }

    # held reads and the share of the settled difference at sae
    set shares {}
    set references {}
    set settles {}
    foreach read $reads {
        set held [held_read $includes $iref $vdd $read]
        lappend references [dict get $held reference]
        set share [share [dict get $read strobed] [dict get $held settled]]
        lappend shares $share
        set waves [dict get $read waves]
        set edge [last_rise [dict get $waves time] [dict get $waves v(clk_src)] [expr {$vdd / 2.0}] [dict get $read hold]]
        set settle [expr {[dict get $held settle] - $edge}]
        lappend settles $settle
        puts [format "%.0f ohm: sae at a tenth of vdd at %.2f ns, snf - snr %.4f V there (%.4f V in the held read),\
            settled %.4f V %.0f ns later, share %.4f; share %.2f from %.2f ns after the read edge on" \
            [dict get $read rfuse] [expr {[dict get $read hold] * 1e9}] [dict get $read strobed] \
            [dict get $held replayed] [dict get $held settled] [expr {[dict get $held length] * 1e9}] $share \
            $settle_share [expr {$settle * 1e9}]]
    }

    # strobed trip by the trip bench's own search without mismatch
    set stream [open trip.sp w]
    puts -nonewline $stream [column::deck $includes $iref]
    close $stream
    set strobed [trip::find trip.sp vdd $vdd {*}$column::timing margin 0 log trip_session.log]
    set strobed_ohm [dict get $strobed trip_ohm]

    # dc trip point of the held state, and the resistances of 1 mV either way
    set stream [open sense_state.sp w]
    puts -nonewline $stream [state_deck $includes $iref [lindex $reads 0] $vdd]
    close $stream
    set channel [trip::open_session sense_state.sp {stdbuf -oL ngspice} sense_session.log]
    set status [catch {
        trip::command $channel "set wr_singlescale\nset wr_vecnames"
        set waves [sweep $channel $vdd [dict get $strobed rfuse]]
        set resistance [dict get $waves res-sweep]
        set difference [difference [dict get $waves v(snf)] [dict get $waves v(snr)]]
        set cell_ohm [lmap rfuse $resistance bitline [dict get $waves v(bl)] current [dict get $waves i(vcell)] {
            if {$current <= 0} {
                error "the cell current at $rfuse ohm is $current A in the held state, so the bitline is not read"
            }
            expr {$bitline / $current}
        }]
        set balanced [balance $resistance $difference 0.0]
        set dc_ohm [at $resistance $cell_ohm $balanced]

        # The held state has a second operating point, with the fuse leg off (snf at 0.12 V with a 500 ohm cell at ss,
        # 125 C), so the sweep must fall without a jump and its reference node must be where the held reads settled.
        falling $resistance $difference
        set reference [at $resistance [dict get $waves v(snr)] $balanced]
        foreach read $reads level $references {
            if {abs($reference - $level) > $state_tolerance * $level} {
                error [format "snr is %.4f V at the dc trip point, and the held read of %.0f ohm settled at %.4f V" \
                    $reference [dict get $read rfuse] $level]
            }
        }
        set latches {}
        foreach offset [list $offset_v [expr {-$offset_v}]] {
            set rfuse [balance $resistance $difference $offset]
            set latch [latch_read $channel $vdd $rfuse]
            if {abs([dict get $latch start] - $offset) > $offset_tolerance} {
                error [format "the latch read at %.2f ohm starts at %.4f mV, not %.1f mV" $rfuse \
                    [expr {[dict get $latch start] * 1e3}] [expr {$offset * 1e3}]]
            }
            lappend latches $latch
        }
    } message options]
    trip::close_session $channel
    if {$status} {
        return -options $options $message
    }

    puts [format "strobed trip %.1f ohm in %d reads, dc trip %.1f ohm (fuse %.1f ohm) with snr at %.4f V" $strobed_ohm \
        [dict get $strobed search_reads] $dc_ohm $balanced $reference]
    foreach latch $latches {
        puts [format "%+.2f mV at %.2f ohm: done %.3f ns after sae" [expr {[dict get $latch start] * 1e3}] \
            [dict get $latch rfuse] [expr {[dict get $latch delay] * 1e9}]]
    }
    puts [format "settled_share = %.4f" [lindex [worst min $shares] 0]]
    puts [format "trip_error_pct = %.3f" [error_pct $strobed_ohm $dc_ohm]]
    puts [format "settle_ns = %.2f" [expr {[lindex [worst max $settles] 0] * 1e9}]]
    puts [format "latch_ns = %.3f" [expr {[lindex [worst max [lmap latch $latches {dict get $latch delay}]] 0] * 1e9}]]
    puts [format "cpu %.1f s, user and system of the bench and its simulators" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sense::main} message]} {
        fail $message
    }
}
