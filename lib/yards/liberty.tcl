namespace eval yards::liberty {}

# tokenizer
proc yards::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set result {}
    set position 0
    set length [string length $text]
    set pattern {\A\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))}
    while {$position < $length} {
        if {![regexp -start $position -indices $pattern $text all quoted punct word]} {
            if {[string trim [string range $text $position end]] eq ""} {
                break
            }
            yards::fail "liberty: cannot read near '[string range $text $position [expr {$position + 40}]]'"
        }
        set position [expr {[lindex $all 1] + 1}]
        if {[lindex $quoted 0] >= 0} {
            lappend result [list s [string range $text [expr {[lindex $quoted 0] + 1}] [expr {[lindex $quoted 1] - 1}]]]
        } elseif {[lindex $punct 0] >= 0} {
            lappend result [list p [string range $text {*}$punct]]
        } elseif {[lindex $word 0] >= 0} {
            lappend result [list w [string range $text {*}$word]]
        } else {
            break
        }
    }
    return $result
}

# parser: a group is a dict {type args attrs groups}
proc yards::liberty::parse {text} {
    set tokens [tokens $text]
    set index 0
    set top [parse_body $tokens index 1]
    return $top
}

proc yards::liberty::expect {tokens indexVar kind value} {
    upvar 1 $indexVar index
    set token [lindex $tokens $index]
    if {[lindex $token 0] ne $kind || [lindex $token 1] ne $value} {
        yards::fail "liberty: expected '$value' at token $index, found '[lindex $token 1]'"
    }
    incr index
}

proc yards::liberty::parse_body {tokens indexVar top} {
    upvar 1 $indexVar index
    set node [dict create type "" args {} attrs {} groups {}]
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index]
        lassign $token kind value
        if {$kind eq "p" && $value eq "\}"} {
            if {$top} {
                yards::fail "liberty: unbalanced '\}' at token $index"
            }
            incr index
            return $node
        }
        if {$kind eq "p" && $value eq ";"} {
            incr index
            continue
        }
        if {$kind ne "w"} {
            yards::fail "liberty: expected a name at token $index, found '$value'"
        }
        set name $value
        incr index
        lassign [lindex $tokens $index] kind value
        if {$kind eq "p" && $value eq ":"} {
            incr index
            set parts {}
            while {$index < $count} {
                lassign [lindex $tokens $index] kind value
                if {$kind eq "p" && $value eq ";"} {
                    incr index
                    break
                }
                if {$kind eq "p" && $value eq "\}"} {
                    break
                }
                if {$kind eq "p"} {
                    yards::fail "liberty: unexpected '$value' in attribute $name"
                }
                lappend parts $value
                incr index
            }
            if {[llength $parts] == 0} {
                yards::fail "liberty: attribute $name has no value"
            }
            dict lappend node attrs $name [join $parts " "]
            continue
        }
        if {$kind eq "p" && $value eq "("} {
            incr index
            set arguments {}
            while {$index < $count} {
                lassign [lindex $tokens $index] kind value
                incr index
                if {$kind eq "p" && $value eq ")"} {
                    break
                }
                if {$kind eq "p" && $value eq ","} {
                    continue
                }
                if {$kind eq "p"} {
                    yards::fail "liberty: unexpected '$value' in arguments of $name"
                }
                lappend arguments $value
            }
            lassign [lindex $tokens $index] kind value
            if {$kind eq "p" && $value eq "\{"} {
                incr index
                set child [parse_body $tokens index 0]
                dict set child type $name
                dict set child args $arguments
                dict lappend node groups $child
            } else {
                dict lappend node attrs $name $arguments
            }
            continue
        }
        yards::fail "liberty: expected ':' or '(' after $name at token $index"
    }
    if {!$top} {
        yards::fail "liberty: group not closed at end of text"
    }
    return $node
}

# queries
proc yards::liberty::attr {node name {default ""}} {
    set found [attrs $node $name]
    if {[llength $found] > 0} {
        return [lindex $found end]
    }
    if {[llength [info level 0]] == 4} {
        return $default
    }
    yards::fail "liberty: [dict get $node type] ([join [dict get $node args] ,]) has no attribute $name"
}

proc yards::liberty::attrs {node name} {
    # attrs is a flat list of name value pairs, names may repeat
    set result {}
    foreach {key value} [dict get $node attrs] {
        if {$key eq $name} {
            lappend result $value
        }
    }
    return $result
}

proc yards::liberty::groups {node type {name ""}} {
    set result {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} {
            continue
        }
        lappend result $child
    }
    return $result
}

proc yards::liberty::numbers {text} {
    set result {}
    foreach item [split [string map {\" " "} $text] ", "] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            yards::fail "liberty: '$item' is not a number"
        }
        lappend result $item
    }
    return $result
}

proc yards::liberty::table {group} {
    # index_1, index_2 and the value rows of one table group
    if {[dict get $group args] eq "scalar"} {
        return [scalar $group]
    }
    set index1 [numbers [lindex [attr $group index_1] 0]]
    set index2 {}
    if {[llength [attrs $group index_2]] > 0} {
        set index2 [numbers [lindex [attr $group index_2] 0]]
    }
    set rows {}
    foreach row [attr $group values] {
        lappend rows [numbers $row]
    }
    if {[llength $index2] > 0} {
        if {[llength $rows] != [llength $index1]} {
            yards::fail "liberty: [dict get $group type] has [llength $rows] rows for [llength $index1] index_1 points"
        }
        foreach row $rows {
            if {[llength $row] != [llength $index2]} {
                yards::fail "liberty: [dict get $group type] row of [llength $row] values for [llength $index2] index_2 points"
            }
        }
    }
    return [dict create index_1 $index1 index_2 $index2 values $rows]
}

# a scalar table: one value and no index
proc yards::liberty::scalar {group} {
    if {[llength [attrs $group index_1]] || [llength [attrs $group index_2]]} {
        yards::fail "liberty: scalar [dict get $group type] has an index"
    }
    set rows {}
    foreach row [attr $group values] {
        lappend rows [numbers $row]
    }
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
        yards::fail "liberty: scalar [dict get $group type] holds [llength [concat {*}$rows]] values, not one"
    }
    return [dict create index_1 {} index_2 {} values $rows]
}

# cut one group out of a large file by brace matching, so the whole library is never parsed
proc yards::liberty::cut_group {text header} {
    set start [string first $header $text]
    if {$start < 0} {
        return ""
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set position $open} {$position < $length} {incr position} {
        set character [string index $text $position]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $position]
            }
        }
    }
    yards::fail "liberty: group '$header' is not closed"
}

proc yards::liberty::cell_group {text cell} {
    set block [cut_group $text "cell (\"$cell\")"]
    if {$block eq ""} {
        set block [cut_group $text "cell ($cell)"]
    }
    if {$block eq ""} {
        return ""
    }
    set node [parse $block]
    return [lindex [dict get $node groups] 0]
}

proc yards::liberty::header_text {text} {
    set first [string first "\n    cell (" $text]
    if {$first < 0} {
        set first [string first "cell (" $text]
    }
    if {$first < 0} {
        yards::fail "liberty: no cell group in the library"
    }
    return "[string range $text 0 $first]\n\}\n"
}

proc yards::liberty::read_library {path} {
    set node [parse [yards::read_file $path]]
    set library [lindex [groups $node library] 0]
    if {$library eq ""} {
        yards::fail "liberty: $path holds no library group"
    }
    return $library
}
