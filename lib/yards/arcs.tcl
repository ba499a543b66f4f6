namespace eval yards::arcs {
    variable compiled
    array set compiled {}
}

# Liberty function to a Tcl expression over the array "value"
proc yards::arcs::compile {function} {
    variable compiled
    if {[info exists compiled($function)]} {
        return $compiled($function)
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&|^+*()]} $function]
    set stripped [regsub -all {\s} $function ""]
    if {[join $tokens ""] ne $stripped} {
        yards::fail "function '$function' holds characters that are not Liberty operators or pin names"
    }
    set position 0
    set expression [parse_or $tokens position $function]
    if {$position != [llength $tokens]} {
        yards::fail "function '$function' has extra text after position $position"
    }
    set compiled($function) $expression
    return $expression
}

proc yards::arcs::parse_or {tokens positionVar function} {
    upvar 1 $positionVar position
    set left [parse_and $tokens position $function]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set right [parse_and $tokens position $function]
        set left "($left || $right)"
    }
    return $left
}

proc yards::arcs::parse_xor {tokens positionVar function} {
    upvar 1 $positionVar position
    set left [parse_unary $tokens position $function]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set right [parse_unary $tokens position $function]
        set left "($left ^ $right)"
    }
    return $left
}

proc yards::arcs::parse_and {tokens positionVar function} {
    upvar 1 $positionVar position
    set left [parse_xor $tokens position $function]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ )}} {
            break
        }
        # juxtaposition is an and, as in "A B"
        set right [parse_xor $tokens position $function]
        set left "($left && $right)"
    }
    return $left
}

proc yards::arcs::parse_unary {tokens positionVar function} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        set operand "(![parse_unary $tokens position $function])"
    } elseif {$token eq "("} {
        incr position
        set operand [parse_or $tokens position $function]
        if {[lindex $tokens $position] ne ")"} {
            yards::fail "function '$function' has an unclosed parenthesis"
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set operand $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        incr position
        set operand "\$value($token)"
    } else {
        yards::fail "function '$function': unexpected '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set operand "(!$operand)"
    }
    return $operand
}

proc yards::arcs::support {function} {
    set names [regexp -all -inline {\$value\(([^)]+)\)} [compile $function]]
    set result {}
    foreach {all name} $names {
        if {$name ni $result} {
            lappend result $name
        }
    }
    return $result
}

proc yards::arcs::evaluate {function values} {
    set expression [compile $function]
    array set value $values
    foreach name [support $function] {
        if {![info exists value($name)] || $value($name) ni {0 1}} {
            yards::fail "function '$function' needs a 0 or 1 for $name"
        }
    }
    return [expr $expression ? 1 : 0]
}

# every assignment of a list of pins, first pin most significant
proc yards::arcs::states {pins} {
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend state [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $state
    }
    return $result
}

proc yards::arcs::when {state} {
    set terms {}
    foreach {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Boolean difference of an output function by one input: side states and sense
proc yards::arcs::difference {function input} {
    set others [lsearch -all -inline -not -exact [support $function] $input]
    set positive {}
    set negative {}
    foreach state [states $others] {
        set low [evaluate $function [list {*}$state $input 0]]
        set high [evaluate $function [list {*}$state $input 1]]
        if {$low == $high} {
            continue
        }
        if {$high} {
            lappend positive $state
        } else {
            lappend negative $state
        }
    }
    return [dict create positive $positive negative $negative]
}

# timing groups of one cell: one per unate arc, two for a non-unate one
proc yards::arcs::groups {cell} {
    set record [yards::kit::cell $cell]
    set result {}
    dict for {pin entry} [dict get $record pins] {
        if {[dict get $entry direction] ni {output inout}} {
            continue
        }
        set function [dict get $entry function]
        if {$function eq ""} {
            continue
        }
        if {[dict get $entry three_state] ne ""} {
            yards::fail "cell [dict get $record short] pin $pin is three-state, whose arcs are not built yet"
        }
        foreach input [support $function] {
            set difference [difference $function $input]
            set positive [dict get $difference positive]
            set negative [dict get $difference negative]
            if {[llength $positive] == 0 && [llength $negative] == 0} {
                continue
            }
            # a non-unate arc becomes one group per sense, each labelled with its own sense, so that
            # each table holds the slowest side state of one input edge only
            foreach sense {positive negative} {
                set sideStates [set $sense]
                if {[llength $sideStates] == 0} {
                    continue
                }
                set timingSense ${sense}_unate
                lappend result [dict create related_pin $input pin $pin sense $sense \
                    timing_sense $timingSense timing_type combinational states $sideStates \
                    name "$input-$pin-$sense"]
            }
        }
    }
    return $result
}
