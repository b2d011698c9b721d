source [file join [file dirname [file normalize [info script]]] column_deck.tcl]
source [file join [file dirname [file normalize [info script]]] waveforms.tcl]
source [file join [file dirname [file normalize [info script]]] named_figures.tcl]

namespace eval sense {
    # the timer's outputs that reach the decoder and the channel, sae apart; the held reads replay these from the
    # normal read and then hold them
    variable timer_outputs {wlen rel kick track}
    # the decoder's outputs of the selected row and the reference, held in the dc sweep and the latch reads
    variable decoder_outputs {wlb0 wrb}
    variable cells {500.0 5000.0}
    # the share of the settled difference that sense_settled asks for, also the bar of the printed settle time
    variable settle_share 0.95
    # Against a largest step of 0.1 ns at ss, 1.60 V, -40 C and 125 C, 0.2 ns moved the difference at the strobe by
    # 0.5 mV at most and the latch decision by 0.01 ns, while 0.3 ns moved the difference by 6 mV at 125 C, because
    # the nodes still slew there and the strobe moved by 0.17 ns.
    variable read_settings {step 0.1e-9 largest 0.2e-9}
    variable settle_time 100e-9
    variable settle_extension 50e-9
    variable settle_extensions 5
    variable settle_window 20e-9
    variable settle_tolerance 0.001
    # a held read must start as its normal read did, so its difference at the strobe is checked against it, in a share
    # of the settled difference
    variable replay_tolerance 0.02
    # The dc sweep spans 10% either side of its centre in 1% steps. Under signoff's HSPICE compatibility every point
    # of a dc sweep of this deck takes a gmin stepping, about 0.7 s, so the sweep is centred on the strobed trip and
    # moved to the crossing's estimate when it misses it.
    variable sweep_span 0.1
    variable sweep_points 20
    variable sweep_windows 3
    # snr at the dc trip point against the end of each held read
    variable state_tolerance 0.01
    variable offset_v 1e-3
    # the interpolated offset is checked at the start of the latch run
    variable offset_tolerance 0.2e-3
    variable latch_strobe 1e-9
    variable latch_stop 40e-9
    # a replayed line keeps a point wherever it has moved by more than this from the last point kept
    variable replay_step 1e-3
}

# measurements

proc sense::check_lengths {scale values} {
    if {[llength $scale] != [llength $values] || [llength $scale] < 2} {
        error "a waveform of [llength $values] values on a scale of [llength $scale] points"
    }
}

# the first crossing of level in the given direction at or after from, interpolated on the scale
proc sense::crossing {scale values level {direction rise} {from ""}} {
    check_lengths $scale $values
    if {$direction ni {rise fall}} {
        error "a crossing is a rise or a fall, not '$direction'"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set last_x ""
    foreach x $scale v $values {
        if {$from ne "" && $x < $from} {
            set last_x ""
            continue
        }
        if {$last_x ne "" && $sign * ($last_v - $level) < 0 && $sign * ($v - $level) >= 0} {
            return [expr {$last_x + ($level - $last_v) * ($x - $last_x) / ($v - $last_v)}]
        }
        set last_x $x
        set last_v $v
    }
    return ""
}

# linear interpolation of values at x, which must lie on the scale
proc sense::at {scale values x} {
    check_lengths $scale $values
    if {$x < [lindex $scale 0] || $x > [lindex $scale end]} {
        error "$x lies outside the waveform from [lindex $scale 0] to [lindex $scale end]"
    }
    set last_x ""
    foreach u $scale v $values {
        if {$u >= $x} {
            if {$last_x eq "" || $u == $last_x} {
                return $v
            }
            return [expr {$last_v + ($v - $last_v) * ($x - $last_x) / ($u - $last_x)}]
        }
        set last_x $u
        set last_v $v
    }
}

proc sense::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "two waveforms of [llength $first] and [llength $second] values"
    }
    lmap a $first b $second {expr {$a - $b}}
}

# the difference at the strobe over its settled value; a settled difference under 10 mV gives no share
proc sense::share {strobed settled} {
    if {![figures::finite $strobed] || ![figures::finite $settled]} {
        error "no share from '$strobed' and '$settled'"
    }
    if {abs($settled) < 0.01} {
        error [format "the settled difference is %.4f V, too small to take a share of" $settled]
    }
    expr {$strobed / $settled}
}

# the last value, once it has moved by less than tolerance of itself over the window before the end
proc sense::settled {scale values window tolerance} {
    check_lengths $scale $values
    set end [lindex $scale end]
    if {$end - [lindex $scale 0] < $window} {
        error "the waveform is shorter than its settling window"
    }
    set last [lindex $values end]
    set before [at $scale $values [expr {$end - $window}]]
    if {abs($last - $before) > $tolerance * abs($last)} {
        error [format "not settled: %.5f V at the end and %.5f V %.1f ns before" $last $before [expr {$window * 1e9}]]
    }
    return $last
}

# the earliest strobe time from which the difference stays at or above share of its settled value to the end of the
# held read; a held read whose last point is still under it has not settled
proc sense::settled_from {scale difference settled share} {
    check_lengths $scale $difference
    if {![figures::finite $settled] || abs($settled) < 0.01} {
        error "no settling time on a settled difference of '$settled'"
    }
    set earliest ""
    set last_x ""
    foreach x $scale v $difference {
        set below [expr {$v / $settled < $share}]
        if {$below} {
            set earliest ""
        } elseif {$earliest eq ""} {
            set earliest [expr {$last_x eq "" ? $x :
                $last_x + ($share * $settled - $last_v) * ($x - $last_x) / ($v - $last_v)}]
        }
        set last_x $x
        set last_v $v
    }
    if {$earliest eq ""} {
        error [format "the difference ends at %.4f V, under %.2f of its settled %.4f V" [lindex $difference end] \
            $share $settled]
    }
    return $earliest
}

# the last rise of a clock through level before the given time
proc sense::last_rise {scale clock level before} {
    set edge ""
    set from ""
    while {[set next [crossing $scale $clock $level rise $from]] ne "" && $next < $before} {
        set edge $next
        set from [expr {$next + 1e-12}]
    }
    if {$edge eq ""} {
        error "the clock has no rising edge before [format %.2f [expr {$before * 1e9}]] ns"
    }
    return $edge
}

# the one point of a dc sweep at which values cross target, in either direction
proc sense::balance {scale values target} {
    check_lengths $scale $values
    set found {}
    set last_x ""
    foreach x $scale v $values {
        if {$last_x ne "" && (($last_v - $target) * ($v - $target) < 0 || ($v == $target && $last_v != $target))} {
            lappend found [expr {$last_x + ($target - $last_v) * ($x - $last_x) / ($v - $last_v)}]
        }
        set last_x $x
        set last_v $v
    }
    if {[llength $found] == 0} {
        error [format "the sweep from %g to %g never reaches %.4f V" [lindex $scale 0] [lindex $scale end] $target]
    }
    if {[llength $found] > 1} {
        error [format "the sweep reaches %.4f V %d times, at %s" $target [llength $found] [join $found {, }]]
    }
    lindex $found 0
}

# from the rise of the strobe through half to the first rise of the response through half after it
proc sense::delay {scale strobe response half} {
    set start [crossing $scale $strobe $half rise]
    if {$start eq ""} {
        error "the strobe never rises through $half V"
    }
    set end [crossing $scale $response $half rise $start]
    if {$end eq ""} {
        error "the response never rises through $half V after the strobe"
    }
    expr {$end - $start}
}

# the worst of a list of figures, the smallest (min) or the largest (max), and its position
proc sense::worst {direction figures} {
    if {$direction ni {min max}} {
        error "the worst is the min or the max, not '$direction'"
    }
    if {[llength $figures] == 0} {
        error "no figures to take the worst of"
    }
    set index 0
    set position 0
    foreach figure $figures {
        if {![figures::finite $figure]} {
            error "'$figure' is not a figure"
        }
        if {($direction eq "min" && $figure < [lindex $figures $index]) ||
                ($direction eq "max" && $figure > [lindex $figures $index])} {
            set index $position
        }
        incr position
    }
    list [lindex $figures $index] $index
}

proc sense::error_pct {strobed dc} {
    if {![figures::finite $strobed] || ![figures::finite $dc] || $strobed <= 0 || $dc <= 0} {
        error "no trip error from trip resistances '$strobed' and '$dc'"
    }
    expr {100.0 * abs($strobed - $dc) / $dc}
}

# a dc sweep whose values fall at every step, as snf - snr does with the cell resistance on one operating point
proc sense::falling {scale values} {
    check_lengths $scale $values
    foreach x [lrange $scale 1 end] v [lrange $values 1 end] u [lrange $values 0 end-1] {
        if {$v >= $u} {
            error [format "snf - snr does not fall at %g ohm (%.4f V after %.4f V)" $x $v $u]
        }
    }
}

# the centre of the next sweep window, from the straight line through the differences at the window's ends in cell
# conductance; a window that the difference crosses needs none
proc sense::recentre {resistance difference} {
    check_lengths $resistance $difference
    set low [lindex $resistance 0]
    set high [lindex $resistance end]
    set low_difference [lindex $difference 0]
    set high_difference [lindex $difference end]
    if {$low_difference * $high_difference <= 0} {
        error "the sweep from $low to $high ohm already crosses zero"
    }
    if {$low_difference == $high_difference} {
        error "snf - snr does not change from $low to $high ohm"
    }
    set conductance [expr {1.0 / $low + (1.0 / $high - 1.0 / $low) * $low_difference / ($low_difference - $high_difference)}]
    if {$conductance <= 0} {
        error "snf - snr from $low to $high ohm points to no positive resistance"
    }
    expr {1.0 / $conductance}
}

# replay

# the time up to which the clock is replayed: the hold time, or where the clock starts to fall after the read edge,
# its last rise through half supply before the hold time, if that comes first
proc sense::clock_hold {time clock hold vdd} {
    set edge [last_rise $time $clock [expr {$vdd / 2.0}] $hold]
    set fall [crossing $time $clock [expr {0.9 * $vdd}] fall $edge]
    expr {$fall eq "" || $fall > $hold ? $hold : $fall}
}

# a waveform up to until as a pwl source that holds its value from then on; a point is kept wherever the waveform has
# moved by more than step since the last point kept, together with the point before it, so flat stretches cost
# nothing and every edge keeps its own points
proc sense::replay {scale values until step} {
    check_lengths $scale $values
    if {$until <= [lindex $scale 0] || $until > [lindex $scale end]} {
        error "no waveform to replay up to $until"
    }
    set points [list [lindex $scale 0] [lindex $values 0]]
    set kept [lindex $values 0]
    set previous ""
    foreach x [lrange $scale 1 end] v [lrange $values 1 end] {
        if {$x >= $until} break
        if {abs($v - $kept) > $step} {
            if {$previous ne "" && [lindex $points end-1] != [lindex $previous 0]} {
                lappend points {*}$previous
            }
            lappend points $x $v
            set kept $v
        }
        set previous [list $x $v]
    }
    if {$previous ne "" && [lindex $points end-1] != [lindex $previous 0]} {
        lappend points {*}$previous
    }
    lappend points $until [at $scale $values $until]
    return "pwl([join [lmap {x v} $points {format "%.9g %.6g" $x $v}]])"
}
