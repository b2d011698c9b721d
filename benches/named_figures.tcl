namespace eval figures {}

# "name = value" lines of a tool's output as a dict. Lines that pattern does not match, or that name no figure of
# names, are passed over; each of names must appear exactly once with a value that the check command accepts, and
# missing is the message, with %s for the name, when one does not appear.
proc figures::named {text names pattern check missing} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> name value]} continue
        if {$name ni $names} continue
        if {![{*}$check $value]} {
            error "garbled figure '$line'"
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error [format $missing $name]
        }
    }
    return $found
}

proc figures::real {value} {
    string is double -strict $value
}

# a real number that is neither a nan nor an infinity
proc figures::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

proc figures::count {value} {
    expr {[string is integer -strict $value] && $value >= 0}
}
