units microns
drc off
snap internal

# x of the metal2 stub of each net that both parts reach, also the order of their join tracks
set ::joins {en 2 vdd 3 vss 4 nbias 5 rl 6 snf 36 dsf 37 cdf 38 cgf 39 dsr 41 cdr 42 cgr 43 snr 44}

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
        channel base {join vss nbias vclamp vcasp vlim pbias vdd en rel kick enbf enbr}
        row nmos 6.88
        channel nup {bl rl vss gaf gar enbf enbr preslewf preslewr}
        channel pdown {rel en vcasp pbias vlim cgf cgr}
        row pmos 21
        channel pup {bl rl vdd dsf dsr gaf gar enbf enbr preslewf preslewr snf snr cdf cdr}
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
    set joins $::joins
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
    foreach net {vss vdd en rel vcasp vlim bl pbias gaf gar vddmf vddmr enbf enbr preslewf preslewr} {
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

# channels of the compare part give each net one track height, and each track spans the drops and
# risers that reach it
proc channel {name y0 slots} {
    set ::lanes($name) {}
    foreach slot $slots {
        foreach net $slot {
            dict set ::lanes($name) $net $y0
        }
        set y0 [expr {$y0 + 0.8}]
    }
}

proc lane {channel net} {
    return [dict get $::lanes($channel) $net]
}

proc hook {point net channel} {
    drop $point [lane $channel $net]
    lappend ::reached($channel,$net) [lindex $point 0]
}

proc riser {net x from to} {
    spine $x [lane $from $net] [lane $to $net]
    lappend ::reached($from,$net) $x
    lappend ::reached($to,$net) $x
}

# metal4 from a capacitor's plate at x y to its net's track
proc strap {net channel x y} {
    set lane [lane $channel $net]
    rect m4 [expr {$x - 0.2}] [expr {min($lane, $y) - 0.2}] [expr {$x + 0.2}] [expr {max($lane, $y) + 0.2}]
    via via3 $x $lane
    lappend ::reached($channel,$net) $x
}

proc lay_tracks {} {
    foreach key [array names ::reached] {
        lassign [split $key ,] channel net
        set xs $::reached($key)
        # a track with one drop still needs metal3's minimum area
        if {[llength $xs] == 1} {
            lappend xs [expr {$xs + 0.4}]
        }
        track [lane $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
}

# end of one segment of a snake-free poly resistor, on its metal1 pad
proc segment_end {name index side} {
    lassign $::bbox($name) x0 y0 x1 y1
    set width [dict get {res_high_po_0p69 0.69 res_high_po_2p85 2.85} $::model($name)]
    set x [expr {$x0 + $width / 2 + $index * ($width + 0.48)}]
    set y [expr {$side eq "top" ? $y1 - 1.08 : $y0 + 1.08}]
    return [list $x $y strip]
}

# source or drain of a short transistor, moved out on metal1 to 0.6 um from the gate so that its drop
# clears the gate's
proc outer {name which} {
    lassign [terminal $name $which] x y kind
    lassign $::bbox($name) x0 y0 x1 y1
    set to [expr {($x0 + $x1) / 2 + ($which eq "s" ? -0.6 : 0.6)}]
    if {($which eq "s" && $x <= $to) || ($which eq "d" && $x >= $to)} {
        return [list $x $y $kind]
    }
    rect m1 [expr {min($x, $to) - 0.13}] [expr {$y - 0.2}] [expr {max($x, $to) + 0.13}] [expr {$y + 0.2}]
    return [list $to $y strip]
}

# transistor with both gate pads grown to metal1's minimum area, whether or not a drop lands there
proc fet {name model x y args} {
    device $name $model $x $y {*}$args
    foreach pad {g gb} {
        lassign [terminal $name $pad] px py
        rect m1 [expr {$px - 0.2}] [expr {$py - 0.13}] [expr {$px + 0.2}] [expr {$py + 0.13}]
    }
}

# one terminal of a transistor to its net's track, a gate through the pad that faces the channel
proc attach {name which net channel} {
    if {$which eq "g" && [lane $channel $net] < [lindex $::bbox($name) 1]} {
        set which gb
    }
    if {$which in {s d}} {
        hook [outer $name $which] $net $channel
    } else {
        hook [terminal $name $which] $net $channel
    }
}

# one entry of a row table: a transistor with its terminals' nets and channels, or a tap
proc place_entry {name model x y size ends} {
    if {$model eq "tap"} {
        hook [tap $size [expr {$x + 0.6}] [expr {$y + 2.4}]] {*}$ends
        return
    }
    fet $name $model $x $y {*}$size nf 1 guard 0
    foreach {which net channel} $ends {
        attach $name $which $net $channel
    }
}

# one boost amplifier at x, with its input pair ABBA between dummies on the row at pair_row and the
# rest beside its compensation capacitor on the row at amp_row; side (f or r) ends its net names
proc draw_amp {x side pair_row amp_row} {
    foreach net {ds cd cg tail mirror} {
        set $net $net$side
    }
    set cursor $x
    set index 0
    foreach unit {D A B B A D} {
        set ends [dict get [list \
            D [list s vss alow d vss alow g vss alow] \
            A [list s $tail alow d $mirror anmid g $ds alow] \
            B [list s $tail alow d $cg anmid g $cd alow]] $unit]
        place_entry amp$side[incr index] nfet_01v8 $cursor $pair_row {w 1 l 4} $ends
        set cursor [expr {$cursor + 4.9}]
    }
    hook [tap p [expr {$x + 25.3}] [expr {$pair_row - 4.7}]] vss alow

    # the pfets on vdd share one n-well, XM7 and XM8 sit on islands of their own bodies
    set cursor $x
    foreach {name model size ends advance} [list \
        XM5 nfet_01v8     {w 2 l 1}    [list s vss band d $tail apmid g nbias band]  2.1 \
        -   tap           p            {vss band}                                    1.4 \
        -   tap           n            {vdd band}                                    1.2 \
        XM3 pfet_01v8_lvt {w 2 l 1}    [list s vdd band d $mirror apmid g $mirror apmid] 2.5 \
        XM4 pfet_01v8_lvt {w 2 l 1}    [list s vdd band d $cg apmid g $mirror apmid] 2.4 \
        XM6 pfet_01v8     {w 1 l 0.15} [list s vdd band d $cg apmid g en band]       2.4 \
        XM7 pfet_01v8_lvt {w 1 l 0.35} [list s $ds apmid d $cd apmid g track band]     1.29 \
        -   tap           n            [list $ds apmid]                              2.51 \
        XM8 pfet_01v8_lvt {w 1 l 0.35} [list s $cg apmid d $mirror apmid g track band] 1.29 \
        -   tap           n            [list $cg apmid]                              0 \
    ] {
        place_entry amp$side$name $model $cursor $amp_row $size $ends
        set cursor [expr {$cursor + $advance}]
    }
    foreach {from to} {3.5 10.69 12.0 14.49 15.8 18.29} {
        rect nwell [expr {$x + $from}] $amp_row [expr {$x + $to}] [expr {$amp_row + 3.0}]
    }

    device amp${side}XC1 cap_mim_m3_1 [expr {$x + 19.3}] $amp_row w 7 l 7
    strap $cg apmid [expr {$x + 23.0}] [expr {$amp_row + 1.0}]
    strap vdd band [expr {$x + 27.9}] [expr {$amp_row + 7.0}]

    foreach {net offset from to} [list $mirror 9.2 anmid apmid $cg 10.0 anmid apmid $tail 10.8 alow apmid \
            $ds 11.6 alow apmid $cd 12.4 alow apmid $ds 13.2 apmid band $cd 14.0 apmid band $cg 14.8 apmid band] {
        riser $net [expr {$x + $offset}] $from $to
    }
}

# latch, sense loads, trip resistor and select replica, bitline stand-in
proc draw_compare {x y} {
    array unset ::reached
    # rows and channels, bottom up
    set row [expr {$y + 7.0}]
    channel base [expr {$y + 0.6}] {vss links mid wr snf sae snr}
    channel trip [expr {$row + 21.4}] {vss rl}
    channel lower [expr {$row + 5.8}] {tail da db xa xb ya yb {leftn rightn} doneb done clear doutb dout en}
    channel upper [expr {$row + 17.0}] {da db xa xb ya yb doneb done doutb dout}
    set pfet_row [expr {$row + 25.0}]
    channel rail [expr {$pfet_row + 5.9}] {vdd sae en {hold output pullup}}
    set pair_row [expr {$y + 58.7}]
    channel alow [expr {$pair_row - 3.2}] {{tailf tailr} {dsf dsr} {cdf cdr} vss}
    channel anmid [expr {$pair_row + 2.7}] {{mirrorf mirrorr} {cgf cgr}}
    set amp_row [expr {$y + 68.0}]
    channel apmid [expr {$amp_row - 4.6}] {{mirrorf mirrorr} {cgf cgr} {tailf tailr} {dsf dsr} {cdf cdr}}
    set load_row [expr {$y + 2.0}]
    channel crown [expr {$load_row + 71.6}] {snf vss snr vload}
    channel band [expr {$y + 76.8}] {track en vdd nbias vss {rl dsr} {snf cdr} {dsf cgr} cdf cgf snr}
    set top [expr {[lane band snr] + 1.0}]

    # sense loads ABBA between dummies
    # every segment adds its own head resistance, while LVS only sums the lengths. two segments of 66.39 um
    # meet the schematic's resistance at tt and keep the summed length within LVS's 1%
    device loads res_high_po_0p69 [expr {$x + 0.6}] $load_row l 66.39 nx 6 snake 0 guard 0
    foreach dummy {0 5} {
        hook [segment_end loads $dummy bottom] vss base
        hook [segment_end loads $dummy top] vss crown
    }
    foreach {net first second} {snf 1 4 snr 2 3} {
        hook [segment_end loads $first top] $net crown
        hook [segment_end loads $second top] vload crown
    }
    foreach {net offset} {snf 7.6 vss 8.4 snr 9.2} {
        riser $net [expr {$x + $offset}] crown band
    }
    lassign [segment_end loads 2 bottom] x2 y2
    lassign [segment_end loads 3 bottom] x3
    rect m1 $x2 [expr {$y2 - 0.4}] $x3 [expr {$y2 + 0.4}]
    lassign [segment_end loads 1 bottom] x1
    lassign [segment_end loads 4 bottom] x4
    drop [segment_end loads 1 bottom] [lane base links]
    drop [segment_end loads 4 bottom] [lane base links]
    track [lane base links] [expr {$x1 - 0.2}] [expr {$x4 + 0.2}]

    # trip resistor between dummies
    device trip res_high_po_2p85 [expr {$x + 8.2}] $row l 16.3 nx 3 snake 0 guard 0
    foreach dummy {0 2} {
        hook [segment_end trip $dummy bottom] vss base
        hook [segment_end trip $dummy top] vss trip
    }
    hook [segment_end trip 1 top] rl trip
    hook [segment_end trip 1 bottom] mid base
    riser vss [expr {$x + 18.0}] base trip

    # bitline stand-in above it, top plate on rl
    set cap [expr {$row + 23.6}]
    device bitline cap_mim_m3_1 [expr {$x + 8.2}] $cap w 10 l 10
    strap rl trip [expr {$x + 13.4}] [expr {$cap + 1.0}]
    strap vss trip [expr {$x + 19.8}] [expr {$cap + 0.4}]

    # select replica, four fingers
    foreach finger {0 1 2 3} {
        set name replica$finger
        fet $name nfet_01v8 [expr {$x + 19.0 + 1.8 * $finger}] $row w 4 l 0.15 nf 1 guard 0
        hook [outer $name s] vss base
        hook [outer $name d] mid base
        hook [terminal $name gb] wr base
    }
    hook [tap p [expr {$x + 26.6}] [expr {$row + 2.4}]] vss base

    # strongarm latch, the input pair ABBA between dummies and every device on a 2 um pitch
    set cursor [expr {$x + 28.5}]
    foreach {name model size ends} {
        XM1  nfet_01v8     {w 4 l 0.15} {s vss base d tail lower g sae base}
        XM21 nfet_01v8     {w 1 l 0.15} {s vss base d ya lower g xa lower}
        XM4  nfet_01v8     {w 2 l 0.3}  {s da lower d xa lower g xb lower}
        XD1  nfet_01v8_lvt {w 4 l 0.5}  {s vss base d vss base g vss base}
        XM2a nfet_01v8_lvt {w 4 l 0.5}  {s tail lower d da lower g snr base}
        XM3a nfet_01v8_lvt {w 4 l 0.5}  {s tail lower d db lower g snf base}
        XM3b nfet_01v8_lvt {w 4 l 0.5}  {s tail lower d db lower g snf base}
        XM2b nfet_01v8_lvt {w 4 l 0.5}  {s tail lower d da lower g snr base}
        XD2  nfet_01v8_lvt {w 4 l 0.5}  {s vss base d vss base g vss base}
        XM5  nfet_01v8     {w 2 l 0.3}  {s db lower d xb lower g xa lower}
        XM23 nfet_01v8     {w 1 l 0.15} {s vss base d yb lower g xb lower}
        XM29 nfet_01v8     {w 1 l 0.15} {s vss base d leftn lower g xb lower}
        -    tap           p            {vss base}
        XM28 nfet_01v8     {w 1 l 0.15} {s leftn lower d doneb lower g ya lower}
        XM30 nfet_01v8     {w 1 l 0.15} {s rightn lower d doneb lower g yb lower}
        XM31 nfet_01v8     {w 1 l 0.15} {s vss base d rightn lower g xa lower}
        XM33 nfet_01v8     {w 1 l 0.15} {s vss base d done lower g doneb lower}
        XM16 nfet_01v8     {w 3 l 0.15} {s vss base d clear lower g ya lower}
        XM15 nfet_01v8     {w 3 l 0.15} {s clear lower d doutb lower g en lower}
        XM17 nfet_01v8     {w 1 l 0.15} {s vss base d clear lower g dout lower}
        XM34 nfet_01v8     {w 2 l 0.15} {s vss base d dout lower g yb lower}
        XM35 nfet_01v8     {w 1 l 0.15} {s vss base d dout lower g doutb lower}
        -    tap           p            {vss base}
    } {
        place_entry latch$name $model $cursor $row $size $ends
        set cursor [expr {$cursor + 2.0}]
    }

    set cursor [expr {$x + 25.5}]
    set well [expr {$cursor - 0.2}]
    foreach {name model size ends} {
        -    tap           n            {vdd rail}
        XM12 pfet_01v8_hvt {w 1 l 0.18} {s vdd rail d doutb upper g en rail}
        XM13 pfet_01v8     {w 3 l 0.15} {s hold rail d doutb upper g ya upper}
        XM14 pfet_01v8_hvt {w 3 l 0.18} {s vdd rail d hold rail g dout upper}
        XM8  pfet_01v8     {w 1 l 0.15} {s vdd rail d xa upper g sae rail}
        XM10 pfet_01v8     {w 0.5 l 0.15} {s vdd rail d da upper g sae rail}
        XM20 pfet_01v8     {w 1 l 0.2}  {s vdd rail d ya upper g xa upper}
        XM6  pfet_01v8_lvt {w 2 l 0.35} {s vdd rail d xa upper g xb upper}
        XM7  pfet_01v8_lvt {w 2 l 0.35} {s vdd rail d xb upper g xa upper}
        XM22 pfet_01v8     {w 1 l 0.2}  {s vdd rail d yb upper g xb upper}
        XM11 pfet_01v8     {w 0.5 l 0.15} {s vdd rail d db upper g sae rail}
        XM9  pfet_01v8     {w 1 l 0.15} {s vdd rail d xb upper g sae rail}
        -    tap           n            {vdd rail}
        XM19 pfet_01v8     {w 3 l 0.2}  {s vdd rail d output rail g doutb upper}
        XM18 pfet_01v8     {w 3 l 0.15} {s output rail d dout upper g yb upper}
        XM24 pfet_01v8     {w 2 l 0.15} {s vdd rail d pullup rail g ya upper}
        XM25 pfet_01v8     {w 2 l 0.15} {s vdd rail d pullup rail g xb upper}
        XM26 pfet_01v8     {w 2 l 0.15} {s pullup rail d doneb upper g yb upper}
        XM27 pfet_01v8     {w 2 l 0.15} {s pullup rail d doneb upper g xa upper}
        XM32 pfet_01v8_hvt {w 4 l 0.18} {s vdd rail d done upper g doneb upper}
        -    tap           n            {vdd rail}
    } {
        place_entry latch$name $model $cursor $pfet_row $size $ends
        set cursor [expr {$cursor + 2.0}]
    }
    rect nwell $well $pfet_row [expr {$cursor - 0.8}] [expr {$pfet_row + 5.0}]

    # risers
    foreach {net offset} {doutb 29.2 ya 31.0 da 33.8 xa 37.0 xb 44.6 db 46.2 yb 49.2 doneb 55.0 done 59.8 dout 65.6} {
        riser $net [expr {$x + $offset}] lower upper
    }
    # xb's track below the pfets runs as far as xa's, which evens out their wiring loads
    set xs [concat $::reached(lower,xa) $::reached(lower,xb)]
    lappend ::reached(lower,xb) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    riser sae [expr {$x + 48.0}] base rail
    riser en [expr {$x + 62.6}] rail lower
    riser en [expr {$x + 28.0}] rail band
    riser vdd [expr {$x + 25.6}] rail band
    # the sense nodes rise between vss risers, which keep them from coupling to each other
    riser rl [expr {$x + 20.8}] trip band
    foreach {net offset} {vss 21.6 snf 22.4 vss 23.2 snr 24.0 vss 24.8} {
        riser $net [expr {$x + $offset}] base band
    }

    # boost amplifiers, fuse leg on the left
    draw_amp [expr {$x + 20.0}] f $pair_row $amp_row
    draw_amp [expr {$x + 50.4}] r $pair_row $amp_row
    hook [tap p [expr {$x + 49.74}] [expr {$pair_row + 0.94}]] vss alow
    riser vss [expr {$x + 79.7}] alow band

    # join stubs to the top edge
    set joins $::joins
    dict for {net offset} $joins {
        drop [list [expr {$x + $offset}] [expr {$top - 0.2}] m2] [lane band $net]
        lappend ::reached(band,$net) [expr {$x + $offset}]
    }

    # tracks and ports
    lay_tracks
    track [lane base wr] $x [expr {$x + 80}]
    track [lane base sae] $x [expr {$x + 80}]
    foreach net {vss vdd en track nbias} {
        track [lane band $net] $x [expr {$x + 80}]
    }
    foreach {net channel} {snf band snr band vload crown dout lower done lower} {
        pin $net m3 [lindex $::reached($channel,$net) 0] [lane $channel $net]
    }
    pin wr m3 [expr {$x + 0.5}] [lane base wr]
    pin sae m3 [expr {$x + 0.5}] [lane base sae]
    pin track m3 [expr {$x + 0.5}] [lane band track]
    pin en m3 [expr {$x + 0.5}] [lane band en]
    pin vdd m3 [expr {$x + 0.5}] [lane band vdd]
    pin vss m3 [expr {$x + 0.5}] [lane band vss]
    dict for {net offset} $joins {
        dict set joins $net [list [expr {$x + $offset}]]
    }
    return [dict create top $top joins $joins]
}

# metal2 stubs of both parts meet on one track per net between them
proc join_parts {below above} {
    set y [expr {[dict get $below top] + 1.0}]
    foreach net [dict keys [dict get $below joins]] {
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
