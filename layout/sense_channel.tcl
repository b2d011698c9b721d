units microns
drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# one device from the kit's generator, lower left corner at x y; nf 1 transistors keep their
# terminals where terminal expects them
proc device {name model x y args} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set ::bbox($name) [box values]
    set ::model($name) $model
    select clear
    return $::bbox($name)
}

# centre of a transistor's source (s), drain (d), top gate pad (g) or bottom gate pad (gb) on metal1;
# a pfet's n-well reaches 0.18 um past its diffusion
proc terminal {name which} {
    lassign $::bbox($name) x0 y0 x1 y1
    set well [expr {[string match *pfet* $::model($name)] ? 0.18 : 0}]
    switch $which {
        s  { return [list [expr {$x0 + $well + 0.145}] [expr {($y0 + $y1) / 2}] strip] }
        d  { return [list [expr {$x1 - $well - 0.145}] [expr {($y0 + $y1) / 2}] strip] }
        g  { return [list [expr {($x0 + $x1) / 2}] [expr {$y1 - ($well ? 0.18 : 0.165)}] pad] }
        gb { return [list [expr {($x0 + $x1) / 2}] [expr {$y0 + ($well ? 0.18 : 0.165)}] pad] }
    }
    error "no terminal $which"
}

proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.15 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical metal2 from a metal1 terminal (or a metal2 stub, kind m2) to a metal3 track at y; a gate
# pad or a contact strip is too narrow for via1's enclosure, so it gets a patch of metal1
proc drop {point y} {
    lassign $point x y0 kind
    switch $kind {
        pad   { rect m1 [expr {$x - 0.2}] [expr {$y0 - 0.13}] [expr {$x + 0.2}] [expr {$y0 + 0.13}] }
        strip { rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.2}] [expr {$x + 0.13}] [expr {$y0 + 0.2}] }
    }
    if {$kind ne "m2"} {
        via via1 $x $y0
    }
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y) - 0.2}] [expr {$x + 0.16}] [expr {max($y0, $y) + 0.2}]
    via via2 $x $y
}

# horizontal metal3 track of one net
proc track {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# vertical metal4 joining tracks of one net in two channels
proc spine {x y0 y1} {
    rect m4 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    via via3 $x $y0
    via via3 $x $y1
}

proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# substrate or well tap at x y, metal1 on top for a drop; an n tap brings its own n-well
proc tap {type x y} {
    set diff [dict get {n nsd p psd} $type]
    set cut [dict get {n nsc p psc} $type]
    if {$type eq "n"} {
        rect nwell [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
    rect $diff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return [list $x $y strip]
}

# metal1 bar sideways from a terminal, where a device's source and drain strips are closer than a drop pitch
proc jog_sideways {point dx} {
    lassign $point x y
    rect m1 [expr {min($x, $x + $dx) - 0.115}] [expr {$y - 0.13}] [expr {max($x, $x + $dx) + 0.115}] [expr {$y + 0.13}]
    return [list [expr {$x + $dx}] $y pad]
}

# drop to a net's track in one channel, widening that track to reach it
proc legs_drop {point channel net} {
    drop $point $::legs_track($channel,$net)
    lappend ::legs_reach($channel,$net) [lindex $point 0]
}

# one row of transistors: source and drain drop to the channel above, the bottom gate pad to the channel below
proc legs_row {row y up down} {
    foreach {name model size x source drain gate} $row {
        device $name $model $x $y {*}$size nf 1 guard 0
        set point [terminal $name s]
        if {[dict get $size w] < 1} {
            set point [jog_sideways $point -0.5]
        }
        legs_drop $point $up $source
        set point [terminal $name d]
        if {[dict get $size l] < 0.2} {
            set point [jog_sideways $point 0.6]
            lassign [terminal $name g] px py
            rect m1 [expr {$px - 0.2}] [expr {$py - 0.13}] [expr {$px + 0.2}] [expr {$py + 0.13}]
        }
        legs_drop $point $up $drain
        legs_drop [terminal $name gb] $down $gate
    }
}

# fuse and reference legs: clamps, shunt cascodes, ib1, bleed and the mirror array
proc draw_legs {x y} {
    array unset ::legs_track
    array unset ::legs_reach

    # channels and rows, bottom up
    set stack {
        channel base {join vss vdd en rel nbias kick vclamp vcasp vlim pbias enbf enbr}
        row nmos 6.88
        channel nup {vss bl rl gaf gar enbf enbr preslewf preslewr}
        channel pdown {vcasp pbias rel en vlim cgf cgr}
        row pmos 21
        channel pup {dsf dsr bl rl gaf gar vdd enbf enbr preslewf preslewr snf snr cdf cdr}
        channel mdown {gaf gar vddmf vddmr dsf dsr cdf cdr vdd}
        row mirror 17.1
        channel mup {gaf gar vddmf vddmr dsf dsr cdf cdr vdd}
    }
    set level $y
    foreach {kind name what} $stack {
        if {$kind eq "row"} {
            set base($name) [expr {$level + 1.0}]
            set level [expr {$base($name) + $what + 0.2}]
        } else {
            foreach net $what {
                set level [expr {$level + 0.8}]
                set ::legs_track($name,$net) $level
            }
        }
    }

    # nfet row: clamp ABBA twice, bleed ABBA, then the power-down and preslew switches
    set row {}
    set slot 0
    foreach leg {f r r f f r r f} {
        lappend row clamp$slot nfet_01v8 {w 6 l 0.5} [expr {$x + 9.3 + 1.8 * $slot}] [expr {$leg eq "f" ? "bl" : "rl"}] ga$leg vclamp
        incr slot
    }
    set slot 0
    foreach leg {f r r f} {
        lappend row bleed$slot nfet_01v8 {w 4 l 1} [expr {$x + 25.0 + 2.3 * $slot}] vss [expr {$leg eq "f" ? "bl" : "rl"}] nbias
        incr slot
    }
    foreach leg {f r} offset {0 2} {
        set bitline [expr {$leg eq "f" ? "bl" : "rl"}]
        lappend row pulldown$leg nfet_01v8 {w 1 l 0.15} [expr {$x + 47.3 + $offset}] vss $bitline enb$leg
        lappend row inverter_n$leg nfet_01v8 {w 0.5 l 0.15} [expr {$x + 51.6 + 1.15 * $offset}] vss enb$leg en
        lappend row preslew_n$leg nfet_01v8 {w 2 l 0.15} [expr {$x + 55.9 + $offset}] vss preslew$leg kick
    }
    legs_row $row $base(nmos) nup base
    foreach tx {8.3 24.0 34.3 46.3 60.0} {
        legs_drop [tap p [expr {$x + $tx}] [expr {$base(nmos) + 1.0}]] nup vss
    }

    # pfet row: ib1 ABBA, ga pull-ups, inverters, cascodes ABBA three times, then the islands on cd and ga
    set row {}
    set slot 0
    foreach leg {f r r f} {
        lappend row ib$slot pfet_01v8 {w 4 l 1} [expr {$x + 3.8 + 1.94 * $slot}] vdd ga$leg pbias
        incr slot
    }
    foreach leg {f r} offset {0 2} {
        lappend row pullup$leg pfet_01v8 {w 8 l 0.15} [expr {$x + 12.3 + $offset}] vdd ga$leg rel
        lappend row inverter_p$leg pfet_01v8 {w 1 l 0.15} [expr {$x + 16.3 + $offset}] vdd enb$leg en
    }
    set slot 0
    foreach leg {f r r f f r r f f r r f} {
        lappend row cascode$slot pfet_01v8_lvt {w 15 l 0.5} [expr {$x + 22.1 + 1.44 * $slot}] [expr {$leg eq "f" ? "bl" : "rl"}] ds$leg vcasp
        incr slot
    }
    foreach leg {f r} offset {0 5.9} {
        lappend row outcascode1$leg pfet_01v8_lvt {w 20 l 0.5} [expr {$x + 44.1 + $offset}] cd$leg sn$leg cg$leg
        lappend row outcascode2$leg pfet_01v8_lvt {w 20 l 0.5} [expr {$x + 45.54 + $offset}] cd$leg sn$leg cg$leg
    }
    foreach leg {f r} offset {0 4.5} {
        lappend row preslew_p$leg pfet_01v8_lvt {w 4 l 0.5} [expr {$x + 55.9 + $offset}] preslew$leg ga$leg vlim
    }
    legs_row $row $base(pmos) pup pdown

    # wells: vdd under ib1 to the cascodes, an island each on cd and ga, taps halfway up for latch-up
    foreach {x0 x1 top net taps} {
        2.0 41.0 16 vdd {2.6 20.9 40.4}
        42.6 46.98 21 cdf {43.2}
        48.5 52.88 21 cdr {49.1}
        54.4 57.34 5 gaf {55.0}
        58.9 61.84 5 gar {59.5}
    } {
        rect nwell [expr {$x + $x0}] $base(pmos) [expr {$x + $x1}] [expr {$base(pmos) + $top}]
        foreach tx $taps {
            legs_drop [tap n [expr {$x + $tx}] [expr {$base(pmos) + $top / 2.0}]] pup $net
        }
    }

    # mirror array: two rows of 20 units between dummies, the upper row the lower one turned by 180 degrees
    set pattern {F R F f R F R F r R F f R F R F r R F R}
    set units {F {vddmf dsf gaf} f {vddmf cdf gaf} R {vddmr dsr gar} r {vddmr cdr gar} D {vdd vdd vdd}}
    set left [expr {$x + 7.66}]
    set upper [expr {$base(mirror) + 9.35}]
    set column 0
    foreach lower [concat D $pattern D] {
        set turned [string map {F R R F f r r f} $lower]
        set ux [expr {$left + 2.94 * $column}]
        device unit_a$column pfet_01v8_lvt $ux $base(mirror) w 6.75 l 2 nf 1 guard 0
        device unit_b$column pfet_01v8_lvt $ux $upper w 6.75 l 2 nf 1 guard 0
        lassign [dict get $units $lower] source drain gate
        legs_drop [terminal unit_a$column s] mdown $source
        legs_drop [terminal unit_a$column d] mdown $drain
        legs_drop [terminal unit_a$column gb] mdown $gate
        lassign [dict get $units $turned] source drain gate
        legs_drop [terminal unit_b$column d] mup $source
        legs_drop [terminal unit_b$column s] mup $drain
        legs_drop [terminal unit_b$column g] mup $gate
        incr column
    }
    set right [expr {$left + 2.94 * $column}]
    rect nwell [expr {$left - 1.5}] $base(mirror) [expr {$right + 1.5}] [expr {$base(mirror) + 17.1}]

    # well taps between the rows on one metal1 bar, dropped at both ends
    set tapy [expr {$base(mirror) + 8.55}]
    rect m1 [expr {$left - 1.1}] [expr {$tapy - 0.2}] [expr {$right + 1.1}] [expr {$tapy + 0.2}]
    for {set column 2} {$column < 22} {incr column 2} {
        tap n [expr {$left + 2.94 * $column}] $tapy
    }
    foreach tx [list [expr {$left - 0.9}] [expr {$right + 0.9}]] {
        legs_drop [tap n $tx $tapy] mdown vdd
    }

    # buses and the stubs met by the compare part
    set buses {vss vdd en rel nbias kick vclamp vcasp vlim pbias}
    set joins {vss 1 vdd 2 en 3 rel 4 nbias 5 rl 6 snf 36 dsf 37 cdf 38 cgf 39 dsr 41 cdr 42 cgr 43 snr 44}
    dict for {net jx} $joins {
        set jx [expr {$x + $jx}]
        if {$net in $buses} {
            set top $::legs_track(base,$net)
        } else {
            set top $::legs_track(base,join)
            track $top [expr {$jx - 0.3}] [expr {$jx + 0.3}]
            set spinex($net) $jx
        }
        rect m2 [expr {$jx - 0.16}] $y [expr {$jx + 0.16}] [expr {$top + 0.2}]
        via via2 $jx $top
    }

    # spines between the channels of one net
    set column [expr {$x + 62}]
    foreach net {vss vdd en rel vcasp vlim pbias bl gaf gar vddmf vddmr enbf enbr preslewf preslewr} {
        set spinex($net) $column
        set column [expr {$column + 1.0}]
    }
    foreach net [array names spinex] {
        set ys {}
        if {[dict exists $joins $net] && $net ni $buses} {
            lappend ys $::legs_track(base,join)
        }
        foreach {kind channel what} $stack {
            if {$kind eq "channel" && $net in $what} {
                lappend ys $::legs_track($channel,$net)
                lappend ::legs_reach($channel,$net) $spinex($net)
            }
        }
        set ys [lsort -real $ys]
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            spine $spinex($net) $y0 $y1
        }
    }

    # tracks
    foreach net $buses {
        track $::legs_track(base,$net) $x [expr {$x + 80}]
    }
    foreach key [array names ::legs_reach] {
        lassign [split $key ,] channel net
        if {$channel eq "base" && $net in $buses} {
            continue
        }
        set xs [lsort -real $::legs_reach($key)]
        track $::legs_track($key) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }

    # ports
    foreach net {vclamp vcasp vlim pbias nbias rel kick} {
        pin $net m3 [expr {$x + 0.5}] $::legs_track(base,$net)
    }
    pin bl m3 [lindex $::legs_reach(nup,bl) 0] $::legs_track(nup,bl)
    pin vddmf m3 [lindex $::legs_reach(mdown,vddmf) 0] $::legs_track(mdown,vddmf)
    pin vddmr m3 [lindex $::legs_reach(mdown,vddmr) 0] $::legs_track(mdown,vddmr)

    dict for {net jx} $joins {
        dict set joins $net [list [expr {$x + $jx}]]
    }
    return [dict create bottom $y joins $joins]
}

# latch, sense loads, trip resistor and select replica, bitline stand-in
proc draw_compare {x y} {
    error "the compare part is not drawn yet"
}

# metal2 stubs of both parts meet on one track per net between them
proc join_parts {below above} {
    set y [expr {[dict get $below top] + 1.0}]
    foreach net [lsort [dict keys [dict get $below joins]]] {
        set xs [lsort -real [concat [dict get $below joins $net] [dict get $above joins $net]]]
        track $y [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
        foreach x [dict get $below joins $net] {
            drop [list $x [dict get $below top] m2] $y
        }
        foreach x [dict get $above joins $net] {
            drop [list $x [dict get $above bottom] m2] $y
        }
        set y [expr {$y + 0.8}]
    }
    return $y
}

load sense_channel -silent
set compare [draw_compare 0 0]
set channel [expr {[dict get $compare top] + 1.0 + 0.8 * [dict size [dict get $compare joins]] + 1.0}]
set legs [draw_legs 0 $channel]
join_parts $compare $legs

select top cell
save sense_channel
gds write sense_channel.gds
quit -noprompt
