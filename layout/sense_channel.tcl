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

# fuse and reference legs: clamps, mirror array, boost amplifiers
proc draw_legs {x y} {
    error "the legs are not drawn yet"
}

# latch, sense loads, trip resistor and select replica, bitline stand-in
proc draw_compare {x y} {
    error "the compare part is not drawn yet"
}

# metal2 stubs of both parts meet on one track per net between them
proc join_parts {below above} {
    set y [expr {[dict get $below top] + 1.0}]
    foreach net [lsort [dict keys [dict get $below joins]]] {
        set xs [concat [dict get $below joins $net] [dict get $above joins $net]]
        track $y [expr {min([join $xs ,]) - 0.5}] [expr {max([join $xs ,]) + 0.5}]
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
