namespace eval waves {}

# columns of a wrdata file with vector names, as a dict from name to list; the first column is the scale, time for a
# transient and res-sweep for a dc sweep of a resistor, and it must rise from line to line
proc waves::read {path {scale time}} {
    if {![file exists $path]} {
        error "missing waveform $path"
    }
    set stream [open $path]
    set lines [split [string trim [::read $stream]] \n]
    close $stream
    set names [lindex $lines 0]
    if {[lindex $names 0] ne $scale || [llength $names] < 2} {
        error "$path has no header line of vector names"
    }
    set waves [dict create]
    foreach name $names {
        dict set waves $name {}
    }
    set last ""
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "garbled line in $path: $line"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] ||
                    [string match -nocase *inf* $value]} {
                error "garbled value in $path: $value"
            }
            dict lappend waves $name $value
        }
        if {$last ne "" && [lindex $line 0] <= $last} {
            error "$scale out of order in $path at [lindex $line 0]"
        }
        set last [lindex $line 0]
    }
    if {[llength [dict get $waves $scale]] < 20} {
        error "too few points in $path"
    }
    return $waves
}
