namespace eval yards::decks {}

# fill a template from templates/ by string map; every @FIELD@ must be given
proc yards::decks::fill {template fields} {
    set path [file join [yards::home] templates $template]
    set text [yards::read_file $path]
    set mapping {}
    dict for {key value} $fields {
        lappend mapping @$key@ $value
    }
    set text [string map $mapping $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        yards::fail "template $template: field $left not filled"
    }
    return $text
}

# a deck is a dict: name, text, includes (files whose contents enter the cache key)
proc yards::decks::make {name template fields includes} {
    return [dict create name $name text [fill $template $fields] includes $includes]
}

proc yards::decks::models_line {section} {
    return ".lib \"[yards::kit::record models]\" $section"
}

proc yards::decks::number {value} {
    # engineering value for a deck, exact enough to round-trip
    return [format %.6g $value]
}

# one linear ramp from level v0 to v1 and back: start, ramp length, second edge time
proc yards::decks::pulse {v0 v1 start ramp second stop {divisions 1}} {
    set points [list 0 $v0 {*}[ramp_points $v0 $v1 $start $ramp $divisions] \
        {*}[ramp_points $v1 $v0 $second $ramp $divisions] $stop $v0]
    return [lmap value $points {number $value}]
}

# one linear ramp as equal segments: each corner is a breakpoint that the simulator must land on,
# so the time step inside the ramp is at most the ramp over the number of segments
proc yards::decks::ramp_points {v0 v1 start ramp divisions} {
    if {![string is integer -strict $divisions] || $divisions < 1} {
        yards::fail "a ramp needs a whole number of segments, not '$divisions'"
    }
    set points {}
    for {set k 0} {$k <= $divisions} {incr k} {
        lappend points [expr {$start + $ramp * $k / double($divisions)}] [expr {$v0 + ($v1 - $v0) * $k / double($divisions)}]
    }
    return $points
}

proc yards::decks::level {value} {
    # a constant input written as a two-point pwl so that alter can change it
    return [list 0 [number $value] 1 [number $value]]
}

# input ramp from an index slew: the slew covers the threshold span, times the derate
proc yards::decks::ramp_time {slew {derate ""} {lower ""} {upper ""}} {
    if {$derate eq ""} {
        set derate [yards::kit::header slew_derate_from_library]
    }
    if {$lower eq ""} {
        set lower [yards::kit::header slew_lower_threshold_pct_rise]
    }
    if {$upper eq ""} {
        set upper [yards::kit::header slew_upper_threshold_pct_rise]
    }
    if {$upper <= $lower} {
        yards::fail "slew thresholds $lower and $upper do not span a range"
    }
    return [expr {$slew * $derate * 100.0 / ($upper - $lower)}]
}

# measured threshold-to-threshold time back to a library transition
proc yards::decks::written_transition {measured {derate ""}} {
    if {$derate eq ""} {
        set derate [yards::kit::header slew_derate_from_library]
    }
    return [expr {$measured / $derate}]
}
