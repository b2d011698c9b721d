namespace eval trip {
    variable intact_ohm 500.0
    variable blown_ohm 5000.0
    variable search_low 1000.0
    variable search_high 4000.0
    variable resolution 1.005
    variable balance_window {0.925 1.0}
    variable most_reads 20
    variable serial 0
    variable log ""
    variable loaded {}
}

# simulator session

proc trip::open_session {deck simulator logfile} {
    variable log
    variable loaded
    set log $logfile
    set channel [open |[list {*}$simulator -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    if {[catch {command $channel ""} message]} {
        catch {close $channel}
        error "the simulator could not load $deck: $message"
    }
    dict unset loaded $channel
    return $channel
}

# Closing the write side first gives the simulator an end of input, so that
# close, which waits for the process, cannot hang on a question at quit.
proc trip::close_session {channel} {
    catch {puts $channel quit; flush $channel}
    catch {chan close $channel write}
    catch {close $channel}
}

# Each batch ends with an echo of a fresh marker, because ngspice in pipe mode
# prints no end-of-output line of its own.
proc trip::command {channel text {excused {}}} {
    variable serial
    variable log
    set marker "@@end [incr serial]"
    if {$text ne ""} {
        puts $channel $text
    }
    puts $channel "echo $marker"
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "the simulator ended before it answered: [join [lrange $lines end-4 end] { | }]"
        }
        if {[string trim $line] eq $marker} break
        lappend lines $line
    }
    if {$log ne ""} {
        set stream [open $log a]
        if {$text ne ""} {
            puts $stream $text
        }
        puts $stream [join $lines \n]
        close $stream
    }
    set pattern {(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|singular matrix|no such command|unable to open|no circuit loaded|could not find}
    foreach line $lines {
        if {[regexp $pattern $line] && ($excused eq "" || ![regexp $excused $line])} {
            error "the simulator failed: [string trim $line]"
        }
    }
    return $lines
}

proc trip::value {lines name} {
    set found ""
    foreach line $lines {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> text]} {
            set found $text
        }
    }
    if {$found eq ""} {
        error "the simulator printed no value of $name"
    }
    if {![string is double -strict $found] || [string match -nocase *nan* $found] || [string match -nocase *inf* $found]} {
        error "the simulator printed $name as '$found', which is not a number"
    }
    return [expr {double($found)}]
}

# one read

# With the setting alter, a read with the same parameters as the one before it only changes the fuse resistor, which
# needs no reload of the deck; the transient starts from its own operating point either way. Any expression of the
# deck's parameter rfuse other than the resistor's own then keeps its old value.
proc trip::transient {channel settings params rfuse stop {before {}}} {
    variable loaded
    if {[dict exists $settings alter] && [dict get $settings alter] && [dict exists $loaded $channel] &&
            [dict get $loaded $channel] eq $params} {
        set lines [list "alter rfuse = $rfuse"]
    } else {
        set lines [lmap {name value} [dict merge $params [list rfuse $rfuse]] {string cat "alterparam $name=$value"}]
        lappend lines reset
        dict set loaded $channel $params
    }
    set tran "tran [dict get $settings step] $stop"
    if {[dict get $settings largest] ne ""} {
        append tran " 0 [dict get $settings largest]"
    }
    command $channel [join [list {*}$lines {*}$before $tran] \n]
}

# A measure that finds no crossing is excused here, so that the caller can
# run a longer transient before it gives up.
proc trip::crossing {channel name expression} {
    set lines [command $channel "meas tran $name $expression" "(?i)measure\\s+$name\\M|\\m$name\\M.*failed"]
    if {[catch {value $lines $name} time]} {
        if {[string match "*no value*" $time]} {
            return ""
        }
        error $time
    }
    return $time
}

# Only a dvalid rise after the strobe counts, since a timer that starts
# part way through a read can raise dvalid with no decision behind it.
proc trip::strobed_valid {channel half} {
    set strobe [crossing $channel sae_s "when v(sae)=$half rise=1"]
    if {$strobe eq ""} {
        return ""
    }
    return [crossing $channel valid_s "when v(dvalid)=$half rise=1 td=$strobe"]
}

# The cell's current, bitline voltage and both sense nodes are taken as sae rises, while the wordline is high and the
# clamp loop still holds the bitline. Nothing after dout is measured, so the transient halts at the first dvalid
# with sae high and again after dout has been taken; a read whose dvalid does not follow sae runs to the end of its
# window. ngspice shortens the step that crosses a stop time, so that stop lies two largest steps beyond dout, where
# the points around dout are those of a whole transient.
proc trip::read_cell {channel settings params rfuse stop} {
    set half [expr {[dict get $settings vdd] / 2.0}]
    set hold [dict get $settings hold]
    set largest [expr {[dict get $settings largest] eq "" ? [dict get $settings step] : [dict get $settings largest]}]
    set halted [halted [transient $channel $settings $params $rfuse $stop \
        [list "delete all" "stop when v(dvalid) > $half when v(sae) > $half"]]]
    set valid [strobed_valid $channel $half]
    if {$halted && ($valid eq "" || $valid + $hold >= $stop)} {
        set halted [halted [command $channel "delete all\nresume"]]
        set valid [strobed_valid $channel $half]
    }
    if {$valid eq ""} {
        error "no value of valid_s at $rfuse ohm: dvalid never rose after a rise of sae within $stop s"
    }
    if {$valid + $hold >= $stop} {
        error "dvalid rose at $valid s, too late to read dout before the transient ends at $stop s"
    }
    if {$halted} {
        command $channel "delete all\nstop when time > [expr {$valid + $hold + 2 * $largest}]\nresume"
    }
    command $channel "delete all"

    set lines [command $channel [join [list \
        "meas tran bl_v find v(bl) when v(sae)=$half rise=1" \
        "meas tran cell_a find i(vcell) when v(sae)=$half rise=1" \
        "meas tran snf_v find v(snf) when v(sae)=$half rise=1" \
        "meas tran snr_v find v(snr) when v(sae)=$half rise=1" \
        "meas tran dout_v find v(dout) at=[expr {$valid + $hold}]"] \n]]
    set bitline [value $lines bl_v]
    set current [value $lines cell_a]
    set dout [value $lines dout_v]
    if {$current <= 0} {
        error "the cell current at $rfuse ohm is $current A, so the bitline is not being read"
    }
    set blown [expr {$dout > $half}]
    return [dict create rfuse $rfuse blown $blown dout $dout cell_ohm [expr {$bitline / $current}] valid $valid \
        snf [value $lines snf_v] snr [value $lines snr_v]]
}

# ngspice reports a transient that stopped at a breakpoint as interrupted
proc trip::halted {lines} {
    expr {[lsearch -regexp $lines {simulation interrupted}] >= 0}
}

proc trip::search_read {channel settings rfuse} {
    read_cell $channel $settings [dict get $settings search_params] $rfuse [dict get $settings stop]
}

# search

proc trip::bisect {reader from to steps} {
    set low $from
    set high $to
    set seen {}
    set last {}
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set last [{*}$reader $middle]
        lappend seen [dict get $last blown]
        if {[dict get $last blown]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {[llength [lsort -unique $seen]] < 2} {
        error "the read gave [lindex $seen 0] at every step from $from to $to ohm, so the trip point is outside the search range"
    }
    return [dict create rfuse [expr {sqrt($low * $high)}] last $last]
}

# resistance at which the sense nodes balance at sae, linear in cell conductance through the first two reads; from one
# read, or two that lie close together, the fuse node is taken as proportional to the cell conductance and the
# reference node as fixed
proc trip::balance {reads from to} {
    set first [lindex $reads 0]
    set select [expr {[dict get $first cell_ohm] - [dict get $first rfuse]}]
    set conductance [expr {1.0 / [dict get $first cell_ohm]}]
    set difference [expr {[dict get $first snf] - [dict get $first snr]}]
    set balanced ""
    if {[llength $reads] > 1} {
        set second [lindex $reads 1]
        set other [expr {1.0 / [dict get $second cell_ohm]}]
        set other_difference [expr {[dict get $second snf] - [dict get $second snr]}]
        if {abs($other - $conductance) > 0.01 * $conductance} {
            set slope [expr {($other_difference - $difference) / ($other - $conductance)}]
            if {$slope <= 0} {
                error [format "snf - snr at sae is %.4f V at %.1f ohm and %.4f V at %.1f ohm, so it does not rise with\
                    the cell current and the sense nodes are swapped" $difference [dict get $first rfuse] \
                    $other_difference [dict get $second rfuse]]
            }
            set balanced [expr {$conductance - $difference / $slope}]
        }
    }
    if {$balanced eq ""} {
        if {[dict get $first snf] <= 0 || [dict get $first snr] <= 0} {
            error [format "the sense nodes at sae are snf %.4f V and snr %.4f V at %.1f ohm, so they give no balance" \
                [dict get $first snf] [dict get $first snr] [dict get $first rfuse]]
        }
        set balanced [expr {$conductance * [dict get $first snr] / [dict get $first snf]}]
    }
    if {$balanced <= 0} {
        return $to
    }
    expr {min(max(1.0 / $balanced - $select, $from), $to)}
}

# The latch decides with the fuse node still above the reference node at sae by its own offset, 3 to 35 mV at ss, so
# the trip lies up to 8% below the resistance at which the nodes balance (balance_window). The search reads the
# range's centre and then that read's estimate of the balance, and bisects the window around the balance of both
# reads down to the resolution. A window end that no read stands behind is read last. Where the reads lie beyond the
# window, it is widened on that side, twice as far each time up to the range's ends, and each widened end is read
# before the bisection goes on.
proc trip::search {reader from to} {
    variable resolution
    variable balance_window
    variable most_reads
    lassign $balance_window window_low window_high
    set span [expr {$window_high / $window_low}]
    set reads {}
    set intact ""
    set blown ""
    set widened_low 0
    set widened_high 0
    set next [expr {sqrt($from * $to)}]
    while {1} {
        if {[llength $reads] == $most_reads} {
            error "no trip point within a step of [expr {$resolution - 1}] after $most_reads reads from $from to $to ohm"
        }
        set read [{*}$reader $next]
        lappend reads $read

        # bracket from the reads
        set rfuse [dict get $read rfuse]
        if {[dict get $read blown]} {
            if {$intact ne "" && $rfuse <= $intact} {
                error "the read is inverted: $rfuse ohm reads blown and $intact ohm intact"
            }
            if {$rfuse <= $from} {
                error "$rfuse ohm reads blown, so the trip point is outside the search range from $from to $to ohm"
            }
            if {$blown eq "" || $rfuse < $blown} {
                set blown $rfuse
            }
        } else {
            if {$blown ne "" && $rfuse >= $blown} {
                error "the read is inverted: $rfuse ohm reads intact and $blown ohm blown"
            }
            if {$rfuse >= $to} {
                error "$rfuse ohm reads intact, so the trip point is outside the search range from $from to $to ohm"
            }
            if {$intact eq "" || $rfuse > $intact} {
                set intact $rfuse
            }
        }
        if {$intact ne "" && $blown ne "" && $blown <= $intact * $resolution} {
            break
        }

        # second read, at the first read's balance, on the side of the trip that the first read leaves open
        if {[llength $reads] == 1} {
            set balance [balance $reads $from $to]
            set next [expr {[dict get $read blown] ? min($balance, $rfuse / 1.02) : max($balance, $rfuse * 1.02)}]
            set next [expr {min(max($next, $from), $to)}]
            continue
        }
        if {[llength $reads] == 2} {
            set balance [balance $reads $from $to]
        }

        # window, widened where the reads lie beyond it
        set known_low [expr {$intact eq "" ? $from : $intact}]
        set known_high [expr {$blown eq "" ? $to : $blown}]
        while {1} {
            set low [expr {max($balance * $window_low / $span ** (2 ** $widened_low - 1), $from)}]
            if {$low < $known_high} break
            incr widened_low
        }
        while {1} {
            set high [expr {min($balance * $window_high * $span ** (2 ** $widened_high - 1), $to)}]
            if {$high > $known_low} break
            incr widened_high
        }
        set lower_read [expr {$intact ne "" && $intact >= $low}]
        set lower [expr {$lower_read ? $intact : $low}]
        set upper_read [expr {$blown ne "" && $blown <= $high}]
        set upper [expr {$upper_read ? $blown : $high}]

        if {!$lower_read && $widened_low} {
            set next $lower
        } elseif {!$upper_read && $widened_high} {
            set next $upper
        } elseif {$upper > $lower * $resolution} {
            set next [expr {sqrt($lower * $upper)}]
        } elseif {!$lower_read} {
            set next $lower
        } else {
            set next $upper
        }
    }
    return [dict create rfuse [expr {sqrt($intact * $blown)}] last $read reads [llength $reads] \
        intact $intact blown $blown]
}

proc trip::settings {arguments} {
    set settings [dict merge {simulator {stdbuf -oL ngspice} vdd 1.8 step 20e-12 largest {} stop 60e-9 hold 0.5e-9 log {}
        margin_params {} margin_stop {} margin_largest {} search_params {} alter 1} $arguments]
    if {[dict get $settings margin_stop] eq ""} {
        dict set settings margin_stop [dict get $settings stop]
    }
    if {[dict get $settings margin_largest] eq ""} {
        dict set settings margin_largest [dict get $settings largest]
    }
    return $settings
}

# the read margin: 500 ohm must read intact and 5 kohm blown
proc trip::margin {channel settings} {
    variable intact_ohm
    variable blown_ohm
    set margin [list $channel [dict replace $settings largest [dict get $settings margin_largest]] \
        [dict get $settings margin_params]]
    set intact [read_cell {*}$margin $intact_ohm [dict get $settings margin_stop]]
    set blown [read_cell {*}$margin $blown_ohm [dict get $settings margin_stop]]
    if {[dict get $intact blown] && ![dict get $blown blown]} {
        error "the read is inverted: $intact_ohm ohm reads blown and $blown_ohm ohm reads intact"
    }
    set reads_ok [expr {![dict get $intact blown] && [dict get $blown blown]}]
    return [dict create reads_ok $reads_ok intact_dout [dict get $intact dout] blown_dout [dict get $blown dout] \
        valid_s [dict get $intact valid]]
}

# the read margin alone, for a bench that needs no trip resistance
proc trip::check {deck args} {
    set settings [settings $args]
    set channel [open_session $deck [dict get $settings simulator] [dict get $settings log]]
    set status [catch {margin $channel $settings} result options]
    close_session $channel
    return -options $options $result
}

# the trip resistance, after the read margin unless the setting margin is 0
proc trip::find {deck args} {
    variable search_low
    variable search_high
    set settings [settings [dict merge {margin 1} $args]]

    set channel [open_session $deck [dict get $settings simulator] [dict get $settings log]]
    set status [catch {
        set margin [expr {[dict get $settings margin] ? [margin $channel $settings] : {}}]
        set search [search [list trip::search_read $channel $settings] $search_low $search_high]
        set last [dict get $search last]
        set select_ohm [expr {[dict get $last cell_ohm] - [dict get $last rfuse]}]
        set trip_ohm [expr {[dict get $search rfuse] + $select_ohm}]
    } message options]
    close_session $channel
    if {$status} {
        return -options $options $message
    }
    return [dict merge $margin [dict create trip_ohm $trip_ohm rfuse [dict get $search rfuse] select_ohm $select_ohm \
        search_reads [dict get $search reads]]]
}
