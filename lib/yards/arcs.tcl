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

# three-valued evaluation

# The compiled form is fully parenthesised, so every operator group becomes a call of kleene. An
# unknown operand gives x wherever it could decide the result, so A | !A reads x at A unknown, as a
# gate-level hazard check wants, and not the exact 1. Brackets of bus pin names are escaped, or expr
# would run them as commands.
proc yards::arcs::ternary_form {function} {
    variable ternary
    if {![info exists ternary($function)]} {
        set expression [string map [list \$value( \$value( (! kleene("not", ( kleene( \
            " || " ,"or", " && " ,"and", " ^ " ,"xor", \[ \\\[ \] \\\]] [compile $function]]
        set ternary($function) [list $expression [support $function]]
    }
    return $ternary($function)
}

proc yards::arcs::evaluate_ternary {function values} {
    lassign [ternary_form $function] expression names
    array set value $values
    foreach name $names {
        if {![info exists value($name)] || $value($name) ni {0 1 x}} {
            yards::fail "function '$function' needs a 0, 1 or x for $name"
        }
    }
    return [expr $expression]
}

namespace eval yards::arcs::tcl::mathfunc {}

proc yards::arcs::tcl::mathfunc::kleene {args} {
    if {[llength $args] == 2} {
        set operand [lindex $args 1]
        return [expr {$operand eq "x" ? "x" : !$operand}]
    }
    lassign $args left operator right
    switch -- $operator {
        and {
            if {$left eq "0" || $right eq "0"} {
                return 0
            }
            return [expr {$left eq "x" || $right eq "x" ? "x" : 1}]
        }
        or {
            if {$left eq "1" || $right eq "1"} {
                return 1
            }
            return [expr {$left eq "x" || $right eq "x" ? "x" : 0}]
        }
        xor {
            if {$left eq "x" || $right eq "x"} {
                return x
            }
            return [expr {$left != $right}]
        }
    }
    yards::fail "kleene: operator '$operator' is unknown"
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
        set disabled [dict get $entry three_state]
        set enables {}
        if {$disabled ne ""} {
            set enables [support $disabled]
        }
        foreach input [support $function] {
            set difference [difference $function $input $disabled]
            # a non-unate arc becomes one group per sense, each labelled with its own sense, so that
            # each table holds the slowest side state of one input edge only
            foreach sense {positive negative} {
                set sideStates [dict get $difference $sense]
                if {[llength $sideStates] == 0} {
                    continue
                }
                lappend result [dict create related_pin $input pin $pin sense $sense \
                    timing_sense ${sense}_unate timing_type combinational states $sideStates \
                    name "$input-$pin-$sense"]
            }
        }
        foreach input $enables {
            lappend result {*}[three_state_groups $function $disabled $input $pin]
        }
    }
    return $result
}

# Boolean difference with the output enabled: side states over the function's other inputs and the
# enable pins, kept only where the three_state expression is false
proc yards::arcs::difference {function input {disabled ""}} {
    set others [lsearch -all -inline -not -exact [support $function] $input]
    if {$disabled ne ""} {
        foreach name [support $disabled] {
            if {$name ni $others && $name ne $input} {
                lappend others $name
            }
        }
    }
    set positive {}
    set negative {}
    foreach state [states $others] {
        if {$disabled ne ""} {
            if {[evaluate $disabled [list {*}$state $input 0]] || [evaluate $disabled [list {*}$state $input 1]]} {
                continue
            }
        }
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

# enable and disable groups of one enable pin: the edge that makes the three_state expression
# false enables the output, the other edge releases it; each side state drives one level
proc yards::arcs::three_state_groups {function disabled input pin} {
    set others [support $function]
    foreach name [support $disabled] {
        if {$name ni $others && $name ne $input} {
            lappend others $name
        }
    }
    set others [lsearch -all -inline -not -exact $others $input]
    set byLevel {}
    set enablingLevel ""
    foreach state [states $others] {
        set off0 [evaluate $disabled [list {*}$state $input 0]]
        set off1 [evaluate $disabled [list {*}$state $input 1]]
        if {$off0 == $off1} {
            continue
        }
        set level [expr {$off0 ? 1 : 0}]
        if {$enablingLevel ne "" && $enablingLevel != $level} {
            yards::fail "$pin: $input enables the output at both levels, which is not built"
        }
        set enablingLevel $level
        lappend byLevel [list $state [evaluate $function [list {*}$state $input $level]]]
    }
    if {$enablingLevel eq ""} {
        return {}
    }
    set states [lmap pair $byLevel {lindex $pair 0}]
    set levels [lmap pair $byLevel {lindex $pair 1}]
    set enableSense [expr {$enablingLevel ? "positive" : "negative"}]
    set disableSense [expr {$enablingLevel ? "negative" : "positive"}]
    return [list \
        [dict create related_pin $input pin $pin sense $enableSense timing_sense ${enableSense}_unate \
            timing_type three_state_enable states $states levels $levels name "$input-$pin-enable"] \
        [dict create related_pin $input pin $pin sense $disableSense timing_sense ${disableSense}_unate \
            timing_type three_state_disable states $states levels $levels name "$input-$pin-disable"]]
}

# sense of a group as a simulation shows it: the output at its first side state with the input
# low and then high, by two operating points
proc yards::arcs::sense_of_point {full group netlist} {
    set vdd [yards::kit::record vdd]
    set record [yards::kit::cell $full]
    set state [lindex [dict get $group states] 0]
    set related [dict get $group related_pin]
    set lines {}
    foreach level {0 1} {
        foreach {name entry} [dict get $record pins] {
            if {[dict get $entry direction] ne "input"} {
                continue
            }
            set value [expr {$name eq $related ? $level : ([dict exists $state $name] ? [dict get $state $name] : 0)}]
            lappend lines "alter @v[yards::char::node $name]\[pwl\] = \[ [join [yards::decks::level [expr {$value * $vdd}]] { }] \]"
        }
        set out [yards::char::node [dict get $group pin]]
        lappend lines "op" "let level$level = v($out)" "echo \"yards sense level$level \$&level$level\"" "destroy all"
    }
    set frame [yards::char::deck_frame $full $netlist]
    dict set frame POINTS [join $lines \n]
    dict set frame PASS "sense of [dict get $group name]"
    set deck [yards::decks::make [dict get $record short].sense.[dict get $group name] nominal.sp $frame [list $netlist]]
    set results [dict get [yards::runner::run [list $deck] -jobs 1 -label "sense decks"] [dict get $deck name]]
    foreach level {0 1} {
        if {![dict exists $results sense level$level] || [dict get $results sense level$level] eq ""} {
            yards::fail "[dict get $record short] [dict get $group name]: no output level with the input at $level"
        }
        set output($level) [expr {[dict get $results sense level$level] > $vdd / 2.0}]
    }
    if {$output(0) == $output(1)} {
        yards::fail "[dict get $record short] [dict get $group name]: the output does not follow the input at side state {$state}"
    }
    return [expr {$output(1) ? "positive" : "negative"}]
}

proc yards::arcs::check_sense {full group netlist} {
    set simulated [sense_of_point $full $group $netlist]
    if {$simulated ne [dict get $group sense]} {
        yards::fail "[yards::kit::short_name $full] [dict get $group related_pin] to [dict get $group pin] is labelled [dict get $group sense], and a simulation of its side state gives $simulated"
    }
    return ""
}
