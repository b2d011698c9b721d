namespace eval spice {}

# ngspice in batch mode in the current folder; its log, or an error for any failure that it reports
proc spice::batch {deck log} {
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    if {![file readable $log]} {
        error "ngspice left no log for $deck: $message"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    set pattern {(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|singular matrix|no such command|unable to open|could not find|measure.*failed|failed.*measure}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            error "ngspice failed on $deck: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    return $text
}
