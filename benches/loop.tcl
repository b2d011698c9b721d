#!/usr/bin/env tclsh
# phase margins of the clamp and boost loops from the double-injection runs of benches/loop.sp

namespace eval loop {
    variable loops {fvf boost}
    variable cells {5000 2000 400}
    variable sides {1 2}
}

# rows of {frequency real imaginary} from one wrdata file
proc loop::read_response {path} {
    if {![file exists $path]} {
        error "missing response $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set rows {}
    set last 0.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match frequency* $line]} continue
        if {[llength $line] != 3} {
            error "garbled line in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "garbled value in $path: $value"
            }
        }
        lassign $line frequency real imaginary
        if {$frequency <= $last} {
            error "frequencies out of order in $path"
        }
        set last $frequency
        lappend rows [list $frequency $real $imaginary]
    }
    if {[llength $rows] < 10} {
        error "too few points in $path"
    }
    return $rows
}

# Middlebrook's combination of the voltage and current injection ratios
proc loop::combine {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "injection runs differ in length"
    }
    set rows {}
    foreach v $voltage i $current {
        lassign $v frequency vr vi
        lassign $i other ir ii
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "injection runs differ in frequency at $frequency"
        }
        # (tv ti - 1) / (tv + ti + 2)
        set nr [expr {$vr * $ir - $vi * $ii - 1.0}]
        set ni [expr {$vr * $ii + $vi * $ir}]
        set dr [expr {$vr + $ir + 2.0}]
        set di [expr {$vi + $ii}]
        set denominator [expr {$dr * $dr + $di * $di}]
        if {$denominator == 0.0} {
            error "loop gain undefined at $frequency"
        }
        lappend rows [list $frequency \
            [expr {($nr * $dr + $ni * $di) / $denominator}] \
            [expr {($ni * $dr - $nr * $di) / $denominator}]]
    }
    return $rows
}

# worst phase margin over every unity crossing, as {margin frequency}
proc loop::phase_margin {rows} {
    set pi [expr {acos(-1.0)}]
    set previous {}
    set crossings {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} {
            error "zero loop gain at $frequency"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous eq ""} {
            if {$magnitude <= 1.0} {
                # a loop gain below one everywhere cannot oscillate, so it has no crossing and no margin to lose
                foreach other $rows {
                    if {hypot([lindex $other 1], [lindex $other 2]) > 1.0} {
                        error "loop gain below one at the lowest frequency but above one later"
                    }
                }
                return [list 180.0 {}]
            }
            # a loop that starts near 180 degrees feeds back positively
            if {abs($phase) > 90.0} {
                return [list 0.0 $frequency]
            }
            set unwrapped $phase
        } else {
            lassign $previous lastfrequency lastdb lastphase
            set step [expr {$phase - fmod($lastphase, 360.0)}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set unwrapped [expr {$lastphase + $step}]
        }
        set db [expr {20.0 * log10($magnitude)}]
        if {$previous ne "" && ($lastdb > 0.0) != ($db > 0.0)} {
            set fraction [expr {$lastdb / ($lastdb - $db)}]
            set at [expr {exp(log($lastfrequency) + $fraction * (log($frequency) - log($lastfrequency)))}]
            set crossing [expr {$lastphase + $fraction * ($unwrapped - $lastphase)}]
            lappend crossings [list [expr {180.0 + $crossing}] $at]
        }
        set previous [list $frequency $db $unwrapped]
    }
    if {[lindex $previous 1] > 0.0} {
        error "loop gain still above one at the highest frequency"
    }
    return [lindex [lsort -real -index 0 $crossings] 0]
}

proc loop::main {folder} {
    variable loops
    variable cells
    variable sides
    foreach name $loops {
        set worst {}
        set crossed 0
        foreach cell $cells {
            foreach side $sides {
                set stem [file join $folder ${name}_${cell}_${side}]
                set rows [combine [read_response ${stem}_tv.data] [read_response ${stem}_ti.data]]
                lassign [phase_margin $rows] margin frequency
                if {$frequency eq ""} {
                    puts [format "case %s, %s ohm, side %s: loop gain below one" $name $cell $side]
                } else {
                    incr crossed
                    puts [format "case %s, %s ohm, side %s: %.1f deg at %.3g Hz" $name $cell $side $margin $frequency]
                }
                if {$worst eq "" || $margin < $worst} {
                    set worst $margin
                }
            }
        }
        if {!$crossed} {
            error "no case of the $name loop reaches a loop gain of one"
        }
        puts [format "%s_pm_deg = %.2f" $name $worst]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "no run folder: give one or set SIGNOFF_DIR"
        exit 1
    }
    if {[catch {loop::main $folder} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
