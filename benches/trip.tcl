set root [pwd]
source [file join $root benches column_deck.tcl]

proc fail {text} {
    puts stderr "trip: $text"
    exit 1
}

if {[catch {column::environment} setup]} {
    fail $setup
}
set vdd [dict get $setup vdd]
cd [dict get $setup folder]
set stream [open trip.sp w]
puts -nonewline $stream [column::deck [dict get $setup includes] [dict get $setup iref]]
close $stream
file delete -force trip_session.log

set timing $column::timing
# the margin reads alone (margin), the search alone (search), or both
set mode [lindex $argv 0]
if {$mode ni {"" margin search}} {
    fail "unknown mode '$mode', which is margin, search or none"
}
if {$mode eq "margin"} {
    set status [catch {trip::check trip.sp vdd $vdd {*}$timing log trip_session.log} result]
} else {
    set status [catch {trip::find trip.sp vdd $vdd {*}$timing margin [expr {$mode eq ""}] log trip_session.log} result]
}
if {$status} {
    fail $result
}

if {$mode ne "search"} {
    puts [format "500 ohm read %.3f V, 5000 ohm read %.3f V, dvalid of the 500 ohm read at %.2f ns" \
        [dict get $result intact_dout] [dict get $result blown_dout] [expr {[dict get $result valid_s] * 1e9}]]
    puts "reads_ok = [dict get $result reads_ok]"
}
if {$mode ne "margin"} {
    puts [format "trip at %.1f ohm of fuse with %.1f ohm of select device, found in %d reads" [dict get $result rfuse] \
        [dict get $result select_ohm] [dict get $result search_reads]]
    puts [format "trip_ohm = %.2f" [dict get $result trip_ohm]]
}
