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
proc yards::decks::pulse {v0 v1 start ramp second stop} {
    set points [list 0 $v0 $start $v0 [expr {$start + $ramp}] $v1 \
        $second $v1 [expr {$second + $ramp}] $v0 $stop $v0]
    return [lmap value $points {number $value}]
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
