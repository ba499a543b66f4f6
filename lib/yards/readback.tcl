namespace eval yards::readback {
    variable tables {
        timing {cell_rise cell_fall rise_transition fall_transition}
        internal_power {rise_power fall_power}
    }
    variable limit 1e-9
}

# A group is told apart from its siblings by its related pin, timing_type,
# timing_sense and when. An attribute that is absent reads as "-".
proc yards::readback::group_key {group} {
    set key {}
    foreach name {related_pin timing_type timing_sense when} {
        set value [yards::liberty::attr $group $name ""]
        lappend key [expr {$value eq "" ? "-" : $value}]
    }
    return $key
}

proc yards::readback::describe {owner key} {
    lassign $key related type sense when
    return "$owner group from $related (timing_type $type, timing_sense $sense, when $when)"
}

# corners and one inner entry of a table
proc yards::readback::positions {values} {
    set last [expr {[llength $values] - 1}]
    set lastColumn [expr {[llength [lindex $values 0]] - 1}]
    set result {}
    foreach position [list {0 0} [list $last $lastColumn] [list [expr {min(1, $last)}] [expr {$lastColumn / 2}]]] {
        if {$position ni $result} {
            lappend result $position
        }
    }
    return $result
}

proc yards::readback::number {value where} {
    if {![string is double -strict $value]} {
        yards::fail "$where is '$value', not a number"
    }
    return $value
}

# entries to compare, each a peer query and the project's own value
proc yards::readback::entries {library} {
    variable tables
    set entries {}
    foreach cell [yards::liberty::groups $library cell] {
        set cellName [lindex [dict get $cell args] 0]
        foreach pin [yards::liberty::groups $cell pin] {
            set pinName [lindex [dict get $pin args] 0]
            set where "$cellName pin $pinName"
            set capacitance [yards::liberty::attrs $pin capacitance]
            if {[yards::liberty::attr $pin direction ""] eq "input" && [llength $capacitance] == 0} {
                yards::fail "$where is an input without capacitance"
            }
            if {[llength $capacitance]} {
                lappend entries [list pin $cellName $pinName capacitance] \
                    [number [lindex $capacitance end] "$where capacitance"]
            }
            dict for {owner names} $tables {
                set seen {}
                foreach group [yards::liberty::groups $pin $owner] {
                    if {[yards::liberty::attr $group related_pin ""] eq ""} {
                        yards::fail "$where has a $owner group without related_pin"
                    }
                    set key [group_key $group]
                    set name "$where, [describe $owner $key]"
                    if {$key in $seen} {
                        yards::fail "$where has two groups alike: [describe $owner $key]"
                    }
                    lappend seen $key
                    set found 0
                    foreach table $names {
                        set children [yards::liberty::groups $group $table]
                        if {[llength $children] == 0} {
                            continue
                        }
                        if {[llength $children] > 1} {
                            yards::fail "$name holds $table [llength $children] times"
                        }
                        incr found
                        if {[catch {yards::liberty::table [lindex $children 0]} parsed]} {
                            yards::fail "$name, $table: [regsub {^yards: } $parsed {}]"
                        }
                        set values [dict get $parsed values]
                        if {[llength $values] == 0} {
                            yards::fail "$name, $table: no values"
                        }
                        foreach position [positions $values] {
                            lappend entries [list group $owner $cellName $pinName {*}$key $table {*}$position] \
                                [lindex $values {*}$position]
                        }
                    }
                    if {$found == 0} {
                        yards::fail "$name has none of the tables [join $names {, }]"
                    }
                }
            }
        }
        lappend entries [list cell $cellName cell_leakage_power] \
            [number [yards::liberty::attr $cell cell_leakage_power ""] "$cellName cell_leakage_power"]
    }
    if {[llength $entries] == 0} {
        yards::fail "the library holds no cell"
    }
    return $entries
}

# entries whose peer value is missing, unread or off by more than the limit
proc yards::readback::differences {entries theirs} {
    variable limit
    if {[llength $theirs] != [llength $entries] / 2} {
        yards::fail "liberty-parser gave [llength $theirs] values for [expr {[llength $entries] / 2}] queries"
    }
    set result {}
    foreach {query mine} $entries other $theirs {
        if {![string is double -strict $other] || abs($mine - $other) > $limit * max(1.0, abs($mine))} {
            lappend result [list $query $mine $other]
        }
    }
    return $result
}
