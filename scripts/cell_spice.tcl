# types out a routed OpenROAD database as one SPICE subcircuit of the kit's standard cells, with the cells'
# own netlists copied after it
# run as: CELL_SPICE_ARGS="ODB TOP {KIT_SPICE...} OUTPUT PORT..." openroad -no_init -exit scripts/cell_spice.tcl

namespace eval cell_spice {}

# subcircuits of a SPICE text, as a dict from name to {ports text}
proc cell_spice::subcircuits {text} {
    set cells [dict create]
    set lines [split [string map {"\r" ""} $text] \n]
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} continue
        set body [list $line]
        set header $rest
        while {$i + 1 < $count && [string index [lindex $lines [expr {$i + 1}]] 0] eq "+"} {
            incr i
            lappend body [lindex $lines $i]
            append header " " [string range [lindex $lines $i] 1 end]
        }
        set ports {}
        foreach word $header {
            if {[string first = $word] >= 0} break
            lappend ports $word
        }
        while {1} {
            incr i
            if {$i >= $count} {
                error "subcircuit $name has no .ends"
            }
            set line [lindex $lines $i]
            lappend body $line
            if {[regexp -nocase {^\.ends\M} $line]} break
        }
        if {[dict exists $cells $name]} {
            error "subcircuit $name is defined twice"
        }
        dict set cells $name [list $ports [join $body \n]]
    }
    return $cells
}

# node of a net or port: a bus bit data[3] becomes data3, anything else outside [A-Za-z0-9_] becomes _
proc cell_spice::node {name} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$} $name -> base bit]} {
        return $base$bit
    }
    regsub -all {[^A-Za-z0-9_]} $name _ node
    if {$node eq "" || [string is integer $node]} {
        error "net name '$name' gives no usable node"
    }
    return $node
}

# the supply node of a cell's power or body pin, or "" for a signal pin
proc cell_spice::supply {pin} {
    switch -- $pin {
        VPWR - VPB { return vdd }
        VGND - VNB { return vss }
        default { return "" }
    }
}

# one instance line: every port of the master is either a supply pin or in the pin dict
proc cell_spice::instance {name master ports pins} {
    set nodes {}
    foreach port $ports {
        set node [supply $port]
        if {$node eq ""} {
            if {![dict exists $pins $port]} {
                error "instance $name of $master has no net on $port"
            }
            set node [dict get $pins $port]
        }
        lappend nodes $node
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "instance $name connects $pin, which $master does not have"
        }
    }
    return "x$name [join $nodes] $master"
}

# the netlist text from a list of instances {name master pins}, the subcircuits of the kit and the port list
proc cell_spice::netlist {top ports instances cells source} {
    set lines [list "* $top as instances of the kit's standard cells, typed out by scripts/cell_spice.tcl from the\
        flow's final database, not hand-written"]
    lappend lines ".subckt $top [join $ports]"
    set used {}
    set names {}
    foreach instance $instances {
        lassign $instance name master pins
        if {![dict exists $cells $master]} {
            error "the kit's netlist has no subcircuit $master"
        }
        set instance_name [node $name]
        if {[dict exists $names $instance_name]} {
            error "instances $name and [dict get $names $instance_name] give the same name"
        }
        dict set names $instance_name $name
        lappend lines [instance $instance_name $master [lindex [dict get $cells $master] 0] $pins]
        dict set used $master 1
    }
    lappend lines ".ends $top" "" "* the cells used above, copied from $source"
    foreach master [lsort [dict keys $used]] {
        lappend lines [lindex [dict get $cells $master] 1] ""
    }
    return [join $lines \n]
}

# instances of the top block of an open database, with every pin's node; supply pins are checked against the
# block's power and ground nets and left to cell_spice::supply
proc cell_spice::read_block {block ports} {
    set nodes [dict create]
    foreach port $ports {
        dict set nodes $port 1
    }
    set port_nets {}
    foreach bterm [$block getBTerms] {
        set net [$bterm getNet]
        set signal [$net getSigType]
        if {$signal eq "POWER" || $signal eq "GROUND"} continue
        set node [node [$bterm getName]]
        if {![dict exists $nodes $node]} {
            error "port [$bterm getName] is not in the port list"
        }
        dict set port_nets [$net getName] $node
    }
    foreach port $ports {
        if {$port in {vdd vss}} continue
        if {$port ni [dict values $port_nets]} {
            error "the block has no port $port"
        }
    }

    # internal nodes must not meet a port's node or each other
    set taken [dict create]
    foreach {net node} $port_nets {
        dict set taken $node $net
    }
    set instances {}
    set unconnected 0
    foreach inst [lsort -command {apply {{x y} {string compare [$x getName] [$y getName]}}} [$block getInsts]] {
        set pins [dict create]
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            set net [$iterm getNet]
            set supply [supply $pin]
            if {$supply ne ""} {
                if {$net eq "NULL"} {
                    error "[$inst getName] has no net on $pin"
                }
                set expected [expr {$supply eq "vdd" ? "POWER" : "GROUND"}]
                if {[$net getSigType] ne $expected} {
                    error "[$inst getName] has $pin on [$net getName], which is not the $expected net"
                }
                continue
            }
            if {$net eq "NULL"} {
                dict set pins $pin nc[incr unconnected]
                continue
            }
            set name [$net getName]
            if {[dict exists $port_nets $name]} {
                dict set pins $pin [dict get $port_nets $name]
                continue
            }
            set node [node $name]
            if {$node in {vdd vss} || ([dict exists $taken $node] && [dict get $taken $node] ne $name)} {
                error "net $name gives node $node, which is taken"
            }
            dict set taken $node $name
            dict set pins $pin $node
        }
        lappend instances [list [$inst getName] [[$inst getMaster] getName] $pins]
    }
    return $instances
}

proc cell_spice::main {odb top kit_files output ports} {
    set cells [dict create]
    foreach file $kit_files {
        set stream [open $file]
        set found [subcircuits [read $stream]]
        close $stream
        set cells [dict merge $cells $found]
    }
    read_db $odb
    set block [ord::get_db_block]
    if {[$block getName] ne $top} {
        error "$odb holds block [$block getName], not $top"
    }
    set instances [read_block $block $ports]
    set stream [open $output w]
    puts $stream [netlist $top $ports $instances $cells [join $kit_files ", "]]
    close $stream
    puts "cell_spice: [llength $instances] instances written to $output"
}

if {[info commands ord::get_db] ne "" && [info exists env(CELL_SPICE_ARGS)]} {
    set arguments $env(CELL_SPICE_ARGS)
    if {[llength $arguments] < 5} {
        puts stderr "cell_spice: CELL_SPICE_ARGS needs ODB TOP KIT_SPICE_FILES OUTPUT PORT..."
        exit 1
    }
    if {[catch {cell_spice::main {*}[lrange $arguments 0 3] [lrange $arguments 4 end]} message]} {
        puts stderr "cell_spice: $message"
        exit 1
    }
}
