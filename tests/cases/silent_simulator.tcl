# answers the end-of-batch echo and nothing else, like a simulator whose measures print nothing
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
        flush stdout
    }
    if {$line eq "quit"} break
}
