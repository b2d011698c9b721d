#!/usr/bin/env tclsh
# the supply bench's sums of its two runs, its power-down state check and its reading of the read checker

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches supply.tcl]

proc report {name passed} {
    puts [expr {$passed ? "ok $name" : "not ok $name"}]
}

proc refuses {script pattern} {
    expr {[catch {uplevel 1 $script} message] && [string match $pattern $message]}
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# each part's mean supply current is negative while its source delivers it
set macro [dict create idd_pd_macro -1.82e-06 idd_read_macro -1.654e-03 iref_pd_v 0.0012]
set sequencer [dict create idd_pd_sequencer -4.5e-07 idd_read_sequencer -1.6e-05]
set figures [supply::figures $macro $sequencer]
report supply_pd_sum [near [dict get $figures idd_pd_ua] 2.27]
report supply_pd_parts [expr {[near [dict get $figures idd_pd_macro_ua] 1.82] && [near [dict get $figures idd_pd_sequencer_ua] 0.45]}]
report supply_read_sum [near [dict get $figures idd_read_ma] 1.67]
report supply_read_parts [expr {[near [dict get $figures idd_read_macro_ma] 1.654] && [near [dict get $figures idd_read_sequencer_ua] 16.0]}]

# the sum is not the larger part alone, in either order of sizes
set small_macro [dict replace $macro idd_pd_macro -1.0e-07]
report supply_pd_sum_other_order [near [dict get [supply::figures $small_macro $sequencer] idd_pd_ua] 0.55]

# a part whose supply sinks current, and a missing part, fail
report supply_sequencer_sign [refuses {supply::figures $macro [dict replace $sequencer idd_pd_sequencer 4.5e-07]} "the supply sinks*"]
report supply_macro_sign [refuses {supply::figures [dict replace $macro idd_read_macro 1.654e-03] $sequencer} "the supply sinks*"]
report supply_missing_part [expr {[catch {supply::figures $macro [dict create idd_pd_sequencer -4.5e-07]}]}]

# the sequencer in power-down: en, rd, data_valid and read_error low, autoload_done high
set state [dict create en_pd 0.01 rd_pd 0.0 data_valid_pd 0.02 read_error_pd 0.0 autoload_done_pd 1.79]
report supply_power_down_state [expr {![catch {supply::power_down_state $state 1.8}]}]
report supply_power_down_en_high [refuses {supply::power_down_state [dict replace $state en_pd 1.8] 1.8} "en is high*"]
report supply_power_down_not_done [refuses {supply::power_down_state [dict replace $state autoload_done_pd 0.0] 1.8} "autoload_done is low*"]
report supply_power_down_valid_pulse [refuses {supply::power_down_state [dict replace $state data_valid_pd 1.75] 1.8} "data_valid is high*"]
report supply_power_down_between [refuses {supply::power_down_state [dict replace $state rd_pd 0.9] 1.8} "rd sits at 0.9 V*"]

# the read checker's figures
set output "read word  0 at 355.25 ns: 00000000 expected 00000000\nreads = 7\nerrors = 0"
set read [supply::read_figures $output {reads errors}]
report supply_read_figures [expr {[dict get $read reads] == 7 && [dict get $read errors] == 0}]
report supply_read_figures_missing [refuses {supply::read_figures $output {reads words}} "*printed no words"]
report supply_read_figures_garbled [refuses {supply::read_figures "reads = 7x\nerrors = 0" {reads errors}} "*printed no reads"]

# the decks: the macro's power-down window before any edge of en, its read window over two whole cycles of words
# 1 and 2, and the sequencer's run stopping on its own events
set power_down_deck [supply::power_down_deck {header.spice netlist.spice}]
report supply_power_down_window [expr {[regexp {idd_pd_macro avg i\(vdd\) from=20n to=100n} $power_down_deck] && [regexp -line {^ren en vss 100$} $power_down_deck]}]
report supply_power_down_without_bypass [expr {![regexp {bypass=1} $power_down_deck]}]
set read_deck [supply::read_deck {header.spice netlist.spice}]
report supply_read_window [regexp {idd_read_macro avg i\(vdd\) from=55n to=155n} $read_deck]
report supply_read_address [expr {[regexp {va0 a0_src 0 pulse\(0 \{vdd\} 6n 0.5n 0.5n 49.5n 100n\)} $read_deck] && [regexp {va1 a1_src 0 pulse\(0 \{vdd\} 56n 0.5n 0.5n 99.5n 200n\)} $read_deck]}]
set sequencer_deck [supply::sequencer_deck {header.spice sequencer.spice}]
report supply_sequencer_stops_on_events [regexp {stop when v\(autoload_done\) > \$&half when v\(data_valid\) < \$&half} $sequencer_deck]
report supply_decks_include [expr {[regexp {\.include "header.spice"} $read_deck] && [regexp {\.include "sequencer.spice"} $sequencer_deck]}]
