namespace eval yards::plain {
    variable blocks
    array set blocks {}
}

# subcircuits of a SPICE file by name, each as its lines unchanged
proc yards::plain::blocks {path} {
    variable blocks
    if {[info exists blocks($path)]} {
        return $blocks($path)
    }
    set result {}
    set name ""
    set number 0
    foreach line [split [yards::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                yards::fail "$path line $number: .subckt inside $name, which has no .ends"
            }
            set name [lindex $words 1]
            if {$name eq ""} {
                yards::fail "$path line $number: .subckt without a name"
            }
            if {[dict exists $result $name]} {
                yards::fail "$path line $number: subcircuit $name appears twice"
            }
            set lines [list $line]
            continue
        }
        if {$name eq ""} {
            continue
        }
        lappend lines $line
        if {$first eq ".ends"} {
            dict set result $name [join $lines \n]
            set name ""
        }
    }
    if {$name ne ""} {
        yards::fail "$path: subcircuit $name has no .ends"
    }
    if {[dict size $result] == 0} {
        yards::fail "$path holds no subcircuit"
    }
    set blocks($path) $result
    return $result
}

# the cell's subcircuit as the kit ships it, with every kit subcircuit that it instantiates
proc yards::plain::text {cell {spice ""}} {
    if {$spice eq ""} {
        set spice [yards::kit::record spice]
    }
    set full [yards::kit::full_name $cell]
    set short [yards::kit::short_name $full]
    set blocks [blocks $spice]
    if {![dict exists $blocks $full]} {
        yards::fail "$short is not in the kit SPICE $spice"
    }

    # decks connect the cell in the CDL's port order
    set ports [dict get [yards::netlist::parse [dict get $blocks $full] $full $spice] ports]
    if {$ports ne [yards::kit::ports $full]} {
        yards::fail "$short: ports of $spice ([join $ports { }]) are not in the order of the kit CDL ([join [yards::kit::ports $full] { }])"
    }

    set order {}
    set pending [list $full]
    while {[llength $pending] > 0} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        if {$name in $order} {
            continue
        }
        lappend order $name
        foreach element [dict get [yards::netlist::parse [dict get $blocks $name] $name $spice] elements] {
            if {[dict get $element kind] ne "instance"} {
                continue
            }
            set model [dict get $element model]
            if {[string match sky130_fd_pr__* $model]} {
                continue
            }
            if {![dict exists $blocks $model]} {
                yards::fail "$short: instance [dict get $element name] of $name names $model, which is not in $spice"
            }
            lappend pending $model
        }
    }

    set parts [list "* $full as shipped in $spice"]
    foreach name $order {
        lappend parts [dict get $blocks $name]
    }
    return "[join $parts \n\n]\n"
}

# one netlist a cell, named as characterize looks it up
proc yards::plain::netlists {args} {
    set options [yards::options [dict create -cells "" -out [yards::build_dir plain] -spice ""] $args]
    dict with options {}
    if {[llength ${-cells}] == 0} {
        yards::fail "plain netlists need -cells"
    }
    set texts {}
    foreach cell ${-cells} {
        set full [yards::kit::full_name $cell]
        dict set texts $full [text $full ${-spice}]
    }
    set written {}
    dict for {full text} $texts {
        set path [file join ${-out} $full.plain.spice]
        yards::write_file $path $text
        dict set written $full $path
    }
    yards::log "plain netlists of [join [lmap full [dict keys $written] {yards::kit::short_name $full}] {, }] in ${-out}"
    return $written
}

# what in a sign-off configuration, or a file it includes, would have the sign-off judge the plain
# library against anything but the kit's SPICE: a netlist or parasitics key, a value naming
# build/extract, or a corner library that is not a plain one
proc yards::plain::config_problems {path {root ""}} {
    if {$root eq ""} {
        set root [yards::home]
    }
    set problems {}
    set libraries 0
    set queue [list $path]
    set seen {}
    while {[llength $queue] > 0} {
        set file [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        set full [expr {[file pathtype $file] eq "relative" ? [file join $root $file] : $file}]
        if {![file isfile $full]} {
            yards::fail "sign-off configuration $file not found"
        }
        set table ""
        foreach {number line} [toml_lines [yards::read_file $full] $file] {
            if {[regexp {^\[\[?\s*([^\]]+?)\s*\]\]?$} $line -> table]} {
                continue
            }
            if {![regexp {^("[^"]*"|[A-Za-z0-9_.-]+)\s*=\s*(.+)$} $line -> key value]} {
                yards::fail "$file line $number cannot be read: '$line'"
            }
            set name [string trim [lindex [split $key .] end] \"]
            set where "$file line $number"
            if {$name in {netlist parasitics}} {
                lappend problems "$where: $name = $value"
            }
            foreach {- inner} [regexp -all -inline {[\{,]\s*"?(netlist|parasitics)"?\s*=} $value] {
                lappend problems "$where: $inner inside $key"
            }
            if {[string first build/extract $value] >= 0} {
                lappend problems "$where: $key names build/extract"
            }
            if {$table eq "" && $name eq "include"} {
                lappend queue {*}[regexp -all -inline {[^\s\[\]",]+} $value]
            }
            if {$table eq "corner" && $name eq "lib"} {
                foreach library [regexp -all -inline {"[^"]*"} $value] {
                    incr libraries
                    if {![string match *yards_plain_* [file tail [string trim $library \"]]]} {
                        lappend problems "$where: corner library $library is not a plain library"
                    }
                }
            }
        }
    }
    if {$libraries == 0} {
        lappend problems "$path: no corner names a library"
    }
    return $problems
}

# logical lines of a TOML file with comments dropped and arrays joined: line number, text pairs
proc yards::plain::toml_lines {text source} {
    set result {}
    set current ""
    set depth 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set kept ""
        set quoted 0
        foreach character [split $line ""] {
            if {$character eq "\"" } {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && $character eq "#"} {
                break
            } elseif {!$quoted && $character in {[ \{}} {
                incr depth
            } elseif {!$quoted && $character in {] \}}} {
                incr depth -1
            }
            append kept $character
        }
        if {$quoted} {
            yards::fail "$source line $number: a string is not closed"
        }
        set kept [string trim $kept]
        if {$kept eq "" && $current eq ""} {
            continue
        }
        if {$current eq ""} {
            set start $number
            set current $kept
        } else {
            append current " " $kept
        }
        if {$depth < 0} {
            yards::fail "$source line $number: a bracket closes that was not opened"
        }
        # a table header holds brackets of its own, balanced on its line
        if {$depth == 0} {
            lappend result $start $current
            set current ""
        }
    }
    if {$current ne ""} {
        yards::fail "$source line $start: a bracket is not closed"
    }
    return $result
}
