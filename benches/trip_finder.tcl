namespace eval trip {
    variable intact_ohm 500.0
    variable blown_ohm 5000.0
    variable search_low 1000.0
    variable search_high 4000.0
    variable steps 8
    variable serial 0
    variable log ""
    variable cut_stop ""
}

# simulator session

proc trip::open_session {deck simulator logfile} {
    variable log
    set log $logfile
    set channel [open |[list {*}$simulator -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    if {[catch {command $channel ""} message]} {
        catch {close $channel}
        error "the simulator could not load $deck: $message"
    }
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

proc trip::transient {channel settings params rfuse stop} {
    set lines [lmap {name value} [dict merge $params [list rfuse $rfuse]] {string cat "alterparam $name=$value"}]
    set tran "tran [dict get $settings step] $stop"
    if {[dict get $settings largest] ne ""} {
        append tran " 0 [dict get $settings largest]"
    }
    command $channel [join [list {*}$lines reset $tran] \n]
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

# The cell's current and bitline voltage are taken as sae rises, while the
# wordline is high and the clamp loop still holds the bitline.
proc trip::read_cell {channel settings params rfuse stop full_stop} {
    set half [expr {[dict get $settings vdd] / 2.0}]
    set hold [dict get $settings hold]
    transient $channel $settings $params $rfuse $stop
    set valid [strobed_valid $channel $half]
    if {($valid eq "" || $valid + $hold >= $stop) && $stop < $full_stop} {
        set stop $full_stop
        transient $channel $settings $params $rfuse $stop
        set valid [strobed_valid $channel $half]
    }
    if {$valid eq ""} {
        error "no value of valid_s at $rfuse ohm: dvalid never rose after a rise of sae within $stop s"
    }
    if {$valid + $hold >= $stop} {
        error "dvalid rose at $valid s, too late to read dout before the transient ends at $stop s"
    }

    set lines [command $channel [join [list \
        "meas tran bl_v find v(bl) when v(sae)=$half rise=1" \
        "meas tran cell_a find i(vcell) when v(sae)=$half rise=1" \
        "meas tran dout_v find v(dout) at=[expr {$valid + $hold}]"] \n]]
    set bitline [value $lines bl_v]
    set current [value $lines cell_a]
    set dout [value $lines dout_v]
    if {$current <= 0} {
        error "the cell current at $rfuse ohm is $current A, so the bitline is not being read"
    }
    set blown [expr {$dout > $half}]
    return [dict create rfuse $rfuse blown $blown dout $dout cell_ohm [expr {$bitline / $current}] valid $valid]
}

# The first search read runs over the whole window, and later ones stop a
# little after its dvalid, which cuts each transient by about a third. A read
# whose dvalid comes later is run again over the whole window.
proc trip::search_read {channel settings rfuse} {
    variable cut_stop
    set stop [dict get $settings stop]
    if {$cut_stop eq ""} {
        set read [read_cell $channel $settings [dict get $settings search_params] $rfuse $stop $stop]
        set cut_stop [expr {min($stop, 1.3 * [dict get $read valid] + 2e-9)}]
        return $read
    }
    return [read_cell $channel $settings [dict get $settings search_params] $rfuse $cut_stop $stop]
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

proc trip::settings {arguments} {
    set settings [dict merge {simulator {stdbuf -oL ngspice} vdd 1.8 step 20e-12 largest {} stop 60e-9 hold 0.5e-9 log {}
        margin_params {} margin_stop {} margin_largest {} search_params {}} $arguments]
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
    set window [list [dict get $settings margin_stop] [dict get $settings margin_stop]]
    set intact [read_cell {*}$margin $intact_ohm {*}$window]
    set blown [read_cell {*}$margin $blown_ohm {*}$window]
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

proc trip::find {deck args} {
    variable search_low
    variable search_high
    variable steps
    variable cut_stop
    set settings [settings $args]
    set cut_stop ""

    set channel [open_session $deck [dict get $settings simulator] [dict get $settings log]]
    set status [catch {
        set margin [margin $channel $settings]
        set search [bisect [list trip::search_read $channel $settings] $search_low $search_high $steps]
        set last [dict get $search last]
        set select_ohm [expr {[dict get $last cell_ohm] - [dict get $last rfuse]}]
        set trip_ohm [expr {[dict get $search rfuse] + $select_ohm}]
    } message options]
    close_session $channel
    if {$status} {
        return -options $options $message
    }
    return [dict merge $margin [dict create trip_ohm $trip_ohm rfuse [dict get $search rfuse] select_ohm $select_ohm]]
}
