# answers every measure with a number broken in the middle
while {[gets stdin line] >= 0} {
    if {[regexp {^meas tran (\w+)} $line -> name]} {
        puts "$name                  =  9.1e-1x3"
    } elseif {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    }
    flush stdout
    if {$line eq "quit"} break
}
