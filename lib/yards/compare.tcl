namespace eval yards::compare {
    variable quantities {pin_capacitance leakage internal_power}
    variable units {pin_capacitance fF leakage pW internal_power fJ}

    # cause rules: the two libraries agree within this share of the larger value, the rest in points of signed error
    variable sides_agree_pct 3.0
    variable steady_spread_pct 5.0
    variable near_zero_pct 5.0
    variable trend_pct 5.0

    # two index values are one point within this fraction
    variable point_tolerance 1e-4

    # where the internal-power convention is measured, and the load terms it can name
    variable convention_point {cell sky130_fd_sc_hd__buf_8 pin X related A}
    variable fraction_tolerance 0.1
    variable fractions {-1.0 "minus C V^2" -0.5 "minus half C V^2" 0.0 "none" 0.5 "half C V^2" 1.0 "C V^2"}

    # a when expression may name at most this many pins
    variable most_pins 16
}

# library units
proc yards::compare::scale {text kind where} {
    set text [string trim [string map {\" ""} $text]]
    switch -- $kind {
        capacitance {
            if {![regexp {^([0-9.eE+-]+)[\s,]+([a-zA-Z]+)$} $text -> number unit]} {
                yards::fail "$where: capacitive_load_unit '$text' cannot be read"
            }
            set known {ff 1e-3 pf 1.0 nf 1e3}
        }
        leakage {
            if {![regexp {^([0-9.eE+-]*)\s*([a-zA-Z]+)$} $text -> number unit]} {
                yards::fail "$where: leakage_power_unit '$text' cannot be read"
            }
            set known {pw 1e-3 nw 1.0 uw 1e3 mw 1e6}
        }
        voltage {
            if {![regexp {^([0-9.eE+-]*)\s*([a-zA-Z]+)$} $text -> number unit]} {
                yards::fail "$where: voltage_unit '$text' cannot be read"
            }
            set known {mv 1e-3 v 1.0}
        }
    }
    if {$number eq ""} {
        set number 1
    }
    set unit [string tolower $unit]
    if {![dict exists $known $unit] || ![string is double -strict $number]} {
        yards::fail "$where: unit '$text' is not one of [join [dict keys $known] {, }]"
    }
    return [expr {$number * [dict get $known $unit]}]
}

# one library as compared here: units to fF, pW and fJ, nominal voltage and cell groups by name
proc yards::compare::library {label header cells where} {
    set result [dict create label $label where $where cells $cells]
    if {[dict size $cells] == 0} {
        return [dict merge $result [dict create capacitance 0 leakage 0 energy 0 vdd 0]]
    }
    foreach key {capacitive_load_unit leakage_power_unit voltage_unit nom_voltage} {
        if {![dict exists $header $key] || [dict get $header $key] eq ""} {
            yards::fail "$where has no $key"
        }
    }
    set capacitance [scale [dict get $header capacitive_load_unit] capacitance $where]
    set voltage [scale [dict get $header voltage_unit] voltage $where]
    set vdd [dict get $header nom_voltage]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        yards::fail "$where: nom_voltage '$vdd' is not a positive number"
    }
    dict set result capacitance [expr {1e3 * $capacitance}]
    dict set result leakage [expr {1e3 * [scale [dict get $header leakage_power_unit] leakage $where]}]
    dict set result energy [expr {1e3 * $capacitance * $voltage ** 2}]
    dict set result vdd $vdd
    return $result
}

proc yards::compare::read_library {path label} {
    if {[catch {yards::liberty::read_library $path} group]} {
        if {[string match "yards: cannot read*" $group]} {
            yards::fail "cannot read the library $path"
        }
        yards::fail "$path cannot be read as Liberty: [string range $group 7 end]"
    }
    set header {}
    foreach key {leakage_power_unit voltage_unit nom_voltage} {
        dict set header $key [yards::liberty::attr $group $key ""]
    }
    dict set header capacitive_load_unit [lindex [yards::liberty::attrs $group capacitive_load_unit] end]
    set cells {}
    foreach cell [yards::liberty::groups $group cell] {
        dict set cells [lindex [dict get $cell args] 0] $cell
    }
    return [library $label $header $cells $path]
}

# the kit's Liberty at the corner, cut to the cells asked for
proc yards::compare::kit_library {corner names} {
    if {[yards::kit::record corner] ne $corner} {
        yards::load_kit -pdk [yards::kit::record pdk] -lib [yards::kit::record lib] -corner $corner \
            -pdk_root [yards::kit::record pdk_root]
    }
    set cells {}
    foreach name [lsort -unique $names] {
        set group [yards::liberty::cell_group $::yards::kit::text $name]
        if {$group ne ""} {
            dict set cells $name $group
        }
    }
    set header {}
    foreach key {capacitive_load_unit leakage_power_unit voltage_unit nom_voltage} {
        dict set header $key [yards::kit::header $key]
    }
    set where "the kit's Liberty [file tail [yards::kit::record liberty]]"
    return [library kit $header $cells $where]
}

proc yards::compare::short {cell} {
    return [yards::shipped::short $cell]
}

# logic of a when expression, as the set of vectors over the pins that it allows (a bit mask)
proc yards::compare::logic {text pins where} {
    variable most_pins
    set count [llength $pins]
    if {$count > $most_pins} {
        yards::fail "$where: $count pins are too many to compare when states"
    }
    set size [expr {1 << $count}]
    set full [expr {(1 << $size) - 1}]
    if {[string trim $text] eq ""} {
        return $full
    }
    set masks {}
    set position 0
    foreach pin $pins {
        set mask 0
        for {set vector 0} {$vector < $size} {incr vector} {
            if {($vector >> ($count - 1 - $position)) & 1} {
                set mask [expr {$mask | (1 << $vector)}]
            }
        }
        dict set masks $pin $mask
        incr position
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[0-9]+|[!'&*|+^()]|\S} $text]
    set index 0
    set result [logic_or $tokens index $masks $full $text $where]
    if {$index < [llength $tokens]} {
        yards::fail "$where: when '$text' cannot be read at '[lindex $tokens $index]'"
    }
    return $result
}

proc yards::compare::logic_or {tokens indexName masks full text where} {
    upvar 1 $indexName index
    set value [logic_xor $tokens index $masks $full $text $where]
    while {[lindex $tokens $index] in {| +}} {
        incr index
        set value [expr {$value | [logic_xor $tokens index $masks $full $text $where]}]
    }
    return $value
}

proc yards::compare::logic_xor {tokens indexName masks full text where} {
    upvar 1 $indexName index
    set value [logic_and $tokens index $masks $full $text $where]
    while {[lindex $tokens $index] eq "^"} {
        incr index
        set value [expr {$value ^ [logic_and $tokens index $masks $full $text $where]}]
    }
    return $value
}

# juxtaposed terms are ANDed too
proc yards::compare::logic_and {tokens indexName masks full text where} {
    upvar 1 $indexName index
    set value [logic_not $tokens index $masks $full $text $where]
    while {$index < [llength $tokens]} {
        set token [lindex $tokens $index]
        if {$token in {& *}} {
            incr index
        } elseif {$token ne "!" && $token ne "(" && ![regexp {^[A-Za-z_0-9]} $token]} {
            break
        }
        set value [expr {$value & [logic_not $tokens index $masks $full $text $where]}]
    }
    return $value
}

proc yards::compare::logic_not {tokens indexName masks full text where} {
    upvar 1 $indexName index
    set token [lindex $tokens $index]
    if {$token eq "!"} {
        incr index
        return [expr {$full ^ [logic_not $tokens index $masks $full $text $where]}]
    }
    if {$token eq "("} {
        incr index
        set value [logic_or $tokens index $masks $full $text $where]
        if {[lindex $tokens $index] ne ")"} {
            yards::fail "$where: when '$text' has an unclosed '('"
        }
        incr index
    } elseif {$token in {0 1}} {
        incr index
        set value [expr {$token ? $full : 0}]
    } elseif {[dict exists $masks $token]} {
        incr index
        set value [dict get $masks $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        yards::fail "$where: when '$text' names $token, which is not a pin of the cell"
    } else {
        yards::fail "$where: when '$text' cannot be read at '[expr {$token eq "" ? "its end" : $token}]'"
    }
    while {[lindex $tokens $index] eq "'"} {
        incr index
        set value [expr {$full ^ $value}]
    }
    return $value
}

proc yards::compare::pins {group} {
    return [lmap pin [yards::liberty::groups $group pin] {lindex [dict get $pin args] 0}]
}

proc yards::compare::pin {group name} {
    return [lindex [yards::liberty::groups $group pin $name] 0]
}

proc yards::compare::number {value where} {
    if {![string is double -strict $value]} {
        yards::fail "$where is '$value', not a number"
    }
    return $value
}

proc yards::compare::table {group where} {
    if {[catch {yards::liberty::table $group} table]} {
        yards::fail "$where: [string range $table 7 end]"
    }
    return $table
}

proc yards::compare::error {own kit} {
    return [expr {100.0 * ($own - $kit) / abs($kit)}]
}

# the rise_power and fall_power at which a library's convention is measured: buf_8 A to X, else the first
# unconditional pair of two loads or more
proc yards::compare::convention_group {library} {
    variable convention_point
    set cells [dict get $library cells]
    set wanted [dict get $convention_point cell]
    set candidates {}
    if {[dict exists $cells $wanted]} {
        lappend candidates $wanted
    }
    lappend candidates {*}[lsort [dict keys $cells]]
    foreach cell $candidates {
        set group [dict get $cells $cell]
        set pinNames [expr {$cell eq $wanted ? [list [dict get $convention_point pin]] : [lsort [pins $group]]}]
        foreach pinName $pinNames {
            set pinGroup [pin $group $pinName]
            if {$pinGroup eq ""} {
                continue
            }
            foreach power [yards::liberty::groups $pinGroup internal_power] {
                set related [yards::liberty::attr $power related_pin ""]
                if {[yards::liberty::attr $power when ""] ne "" || $related eq ""} {
                    continue
                }
                if {$cell eq $wanted && $related ne [dict get $convention_point related]} {
                    continue
                }
                set tables {}
                foreach name {rise_power fall_power} {
                    set table [lindex [yards::liberty::groups $power $name] 0]
                    if {$table eq ""} {
                        break
                    }
                    set table [table $table "[short $cell] $related-$pinName $name"]
                    if {[llength [dict get $table index_2]] < 2} {
                        break
                    }
                    dict set tables $name $table
                }
                if {[dict size $tables] == 2} {
                    return [dict create cell $cell pin $pinName related $related tables $tables]
                }
            }
        }
    }
    return ""
}

# the load's energy in a library's rise_power and fall_power: the slope of energy against load at the
# middle slew, between the first and the last load, over V^2, and the load term that it names
proc yards::compare::convention {library} {
    variable fractions
    variable fraction_tolerance
    set found [convention_group $library]
    set result [dict create measured 0 rise_power 0.0 fall_power 0.0]
    if {$found eq ""} {
        return [dict set result text "no internal_power table of two loads or more to measure"]
    }
    set vdd [dict get $library vdd]
    dict set result measured 1
    dict set result point [dict merge $found [dict create tables {}]]
    foreach name {rise_power fall_power} {
        set table [dict get $found tables $name]
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set row [expr {([llength $slews] - 1) / 2}]
        set values [lindex [dict get $table values] $row]
        set slope [expr {([lindex $values end] - [lindex $values 0]) / ([lindex $loads end] - [lindex $loads 0])}]
        set fraction [expr {$slope / $vdd ** 2}]
        set term ""
        foreach {value text} $fractions {
            if {abs($fraction - $value) <= $fraction_tolerance} {
                set term $value
                set termText $text
            }
        }
        dict set result measure $name [dict create slew [lindex $slews $row] row $row rows [llength $slews] \
            first [lindex $loads 0] last [lindex $loads end] fraction $fraction]
        if {$term eq ""} {
            dict set result fits 0
            dict set result $name 0.0
            dict set result term $name "no load term fits"
        } else {
            dict set result $name $term
            dict set result term $name $termText
        }
    }
    if {![dict exists $result fits]} {
        dict set result fits 1
    }
    return $result
}

# a table's entries by kit position, with the own position, once the load term is taken off
proc yards::compare::points {own kit ownTerm kitTerm ownVdd kitVdd where} {
    set matched {}
    set ownCount [llength [concat {*}[dict get $own values]]]
    set kitCount [llength [concat {*}[dict get $kit values]]]
    set ownSlews [dict get $own index_1]
    set ownLoads [dict get $own index_2]
    set kitSlews [dict get $kit index_1]
    set kitLoads [dict get $kit index_2]
    if {([llength $ownLoads] == 0) != ([llength $kitLoads] == 0)} {
        return [dict create matched {} own_alone $ownCount kit_alone $kitCount]
    }
    set ownValues [dict get $own values]
    set kitValues [dict get $kit values]

    # a table of one index holds its values in one row
    if {[llength $ownLoads] == 0} {
        set ownLoads {{}}
        set kitLoads {{}}
        set ownValues [lmap value [concat {*}$ownValues] {list $value}]
        set kitValues [lmap value [concat {*}$kitValues] {list $value}]
    }
    set slewPairs [pairs $kitSlews $ownSlews]
    set loadPairs [pairs $kitLoads $ownLoads]
    dict for {kitRow ownRow} $slewPairs {
        dict for {kitColumn ownColumn} $loadPairs {
            set load [lindex $kitLoads $kitColumn]
            set ownValue [lindex $ownValues $ownRow $ownColumn]
            set kitValue [lindex $kitValues $kitRow $kitColumn]
            if {$ownValue eq "" || $kitValue eq ""} {
                yards::fail "$where holds fewer values than its index points"
            }
            if {$load ne ""} {
                set ownValue [expr {$ownValue - $ownTerm * [lindex $ownLoads $ownColumn] * $ownVdd ** 2}]
                set kitValue [expr {$kitValue - $kitTerm * $load * $kitVdd ** 2}]
            }
            lappend matched [dict create kit_point [list $kitRow [expr {$load eq "" ? 0 : $kitColumn}]] \
                own_point [list $ownRow [expr {$load eq "" ? 0 : $ownColumn}]] own $ownValue kit $kitValue]
        }
    }
    set count [llength $matched]
    return [dict create matched $matched own_alone [expr {$ownCount - $count}] kit_alone [expr {$kitCount - $count}]]
}

# kit index -> own index of the points the two index lists share
proc yards::compare::pairs {kitIndex ownIndex} {
    variable point_tolerance
    set result {}
    set kitPosition 0
    foreach kitValue $kitIndex {
        set ownPosition 0
        foreach ownValue $ownIndex {
            if {$kitValue eq "" && $ownValue eq ""
                    || $kitValue ne "" && $ownValue ne ""
                    && abs($kitValue - $ownValue) <= $point_tolerance * max(abs($kitValue), abs($ownValue))} {
                dict set result $kitPosition $ownPosition
                break
            }
            incr ownPosition
        }
        incr kitPosition
    }
    return $result
}

proc yards::compare::power_groups {cellGroup cell pinNames} {
    set result {}
    foreach pinName [lsort [pins $cellGroup]] {
        foreach power [yards::liberty::groups [pin $cellGroup $pinName] internal_power] {
            set when [yards::liberty::attr $power when ""]
            set related [yards::liberty::attr $power related_pin ""]
            lappend result [dict create pin $pinName related $related when $when \
                logic [logic $when $pinNames "[short $cell] pin $pinName internal_power"] group $power]
        }
    }
    return $result
}

proc yards::compare::power_name {group} {
    set related [dict get $group related]
    set name [expr {$related eq "" ? "[dict get $group pin] (no related pin)" : "$related-[dict get $group pin]"}]
    if {[dict get $group when] ne ""} {
        append name " when [dict get $group when]"
    }
    return $name
}

# own library against the kit: entries with their errors, what has no partner and the counts
proc yards::compare::against {own kit ownConvention kitConvention} {
    set entries {}
    set unmatched {}
    set counts [dict create cells 0 pins 0 states 0 groups 0 wider 0 own_alone 0 kit_alone 0 one_sided 0 zero 0]
    set ownScale [dict create pin_capacitance [dict get $own capacitance] leakage [dict get $own leakage] \
        internal_power [dict get $own energy]]
    set kitScale [dict create pin_capacitance [dict get $kit capacitance] leakage [dict get $kit leakage] \
        internal_power [dict get $kit energy]]

    foreach cell [lsort [dict keys [dict get $own cells]]] {
        set ownCell [dict get $own cells $cell]
        if {![dict exists $kit cells $cell]} {
            lappend unmatched "[short $cell]: not in the kit"
            continue
        }
        dict incr counts cells
        set kitCell [dict get $kit cells $cell]
        set name [short $cell]
        set pinNames [lsort -unique [concat [pins $ownCell] [pins $kitCell]]]
        set values {}

        # pin capacitance
        foreach pinName [lsort [pins $ownCell]] {
            set ownPin [pin $ownCell $pinName]
            set direction [yards::liberty::attr $ownPin direction ""]
            if {$direction ni {input inout} && [yards::liberty::attr $ownPin three_state ""] eq ""} {
                continue
            }
            set kitPin [pin $kitCell $pinName]
            if {$kitPin eq ""} {
                lappend unmatched "$name pin $pinName: not in the kit's cell"
                continue
            }
            dict incr counts pins
            foreach attribute {capacitance rise_capacitance fall_capacitance} {
                set ownText [yards::liberty::attr $ownPin $attribute ""]
                set kitText [yards::liberty::attr $kitPin $attribute ""]
                if {$ownText eq "" || $kitText eq ""} {
                    if {$attribute eq "capacitance" && ($ownText ne "" || $kitText ne "")} {
                        lappend unmatched "$name pin $pinName: capacitance on [expr {$ownText eq "" ? "the kit's side" : "this side"}] only"
                    } elseif {$ownText ne "" || $kitText ne ""} {
                        dict incr counts one_sided
                    }
                    continue
                }
                lappend values [list pin_capacitance "$pinName $attribute" [list $name pin $pinName $attribute] \
                    [number $ownText "$name pin $pinName $attribute"] [number $kitText "kit $name pin $pinName $attribute"] {}]
            }
        }

        # leakage by state
        set kitStates {}
        foreach group [yards::liberty::groups $kitCell leakage_power] {
            set when [yards::liberty::attr $group when ""]
            set logic [logic $when $pinNames "kit $name leakage_power"]
            if {[dict exists $kitStates $logic]} {
                yards::fail "kit $name has two leakage_power groups for the state '$when'"
            }
            dict set kitStates $logic [list $when [number [yards::liberty::attr $group value ""] "kit $name leakage_power when $when"]]
        }
        set seen {}
        foreach group [yards::liberty::groups $ownCell leakage_power] {
            set when [yards::liberty::attr $group when ""]
            set logic [logic $when $pinNames "$name leakage_power"]
            if {$logic in $seen} {
                yards::fail "$name has two leakage_power groups for the state '$when'"
            }
            lappend seen $logic
            set value [number [yards::liberty::attr $group value ""] "$name leakage_power when $when"]
            if {![dict exists $kitStates $logic]} {
                lappend unmatched "$name leakage when $when: no kit state allows the same inputs"
                continue
            }
            dict incr counts states
            lassign [dict get $kitStates $logic] kitWhen kitValue
            lappend values [list leakage "leakage when $kitWhen" [list $name leakage $logic] $value $kitValue {}]
        }
        dict for {logic state} $kitStates {
            if {$logic ni $seen} {
                lappend unmatched "$name leakage when [lindex $state 0]: a kit state that no state on this side allows"
            }
        }
        set ownTotal [yards::liberty::attr $ownCell cell_leakage_power ""]
        set kitTotal [yards::liberty::attr $kitCell cell_leakage_power ""]
        if {$ownTotal ne "" && $kitTotal ne ""} {
            lappend values [list leakage cell_leakage_power [list $name cell_leakage_power] \
                [number $ownTotal "$name cell_leakage_power"] [number $kitTotal "kit $name cell_leakage_power"] {}]
        } elseif {$ownTotal ne "" || $kitTotal ne ""} {
            lappend unmatched "$name cell_leakage_power: on [expr {$ownTotal eq "" ? "the kit's side" : "this side"}] only"
        }

        # internal power by pin, related pin and when
        set kitGroups [power_groups $kitCell $cell $pinNames]
        set used {}
        foreach group [power_groups $ownCell $cell $pinNames] {
            set same {}
            set wider {}
            set position 0
            foreach kitGroup $kitGroups {
                if {[dict get $kitGroup pin] eq [dict get $group pin] && [dict get $kitGroup related] eq [dict get $group related]} {
                    if {[dict get $kitGroup logic] == [dict get $group logic]} {
                        lappend same $position
                    } elseif {([dict get $kitGroup logic] & [dict get $group logic]) == [dict get $group logic]} {
                        lappend wider $position
                    }
                }
                incr position
            }
            if {[llength $same] == 1} {
                set match [lindex $same 0]
                set note ""
            } elseif {[llength $same] == 0 && [llength $wider] == 1} {
                set match [lindex $wider 0]
                set kitWhen [dict get [lindex $kitGroups $match] when]
                set note [expr {$kitWhen eq "" ? " (kit: any state)" : " (kit: when $kitWhen)"}]
                dict incr counts wider
            } else {
                if {[llength $same] > 1} {
                    set what "[llength $same] kit groups allow the same inputs"
                } elseif {[llength $wider] > 1} {
                    set what "no kit group allows the same inputs, and [llength $wider] allow more"
                } else {
                    set what "no kit group"
                }
                lappend unmatched "$name internal_power [power_name $group]: $what"
                continue
            }
            lappend used $match
            dict incr counts groups
            set kitGroup [lindex $kitGroups $match]
            foreach table {rise_power fall_power} {
                set ownTable [lindex [yards::liberty::groups [dict get $group group] $table] 0]
                set kitTable [lindex [yards::liberty::groups [dict get $kitGroup group] $table] 0]
                if {$ownTable eq "" || $kitTable eq ""} {
                    if {$ownTable ne "" || $kitTable ne ""} {
                        lappend unmatched "$name internal_power [power_name $group] $table: on\
                            [expr {$ownTable eq "" ? "the kit's side" : "this side"}] only"
                    }
                    continue
                }
                set where "$name internal_power [power_name $group] $table"
                set found [points [table $ownTable $where] [table $kitTable "kit $where"] [dict get $ownConvention $table] \
                    [dict get $kitConvention $table] [dict get $own vdd] [dict get $kit vdd] $where]
                dict incr counts own_alone [dict get $found own_alone]
                dict incr counts kit_alone [dict get $found kit_alone]
                if {[llength [dict get $found matched]] == 0} {
                    lappend unmatched "$name internal_power [power_name $group] $table: no index point in common with the kit's table"
                }
                set identity [list $name power [dict get $group pin] [dict get $group related] [dict get $group logic] $table]
                foreach point [dict get $found matched] {
                    lappend values [list internal_power "[power_name $group]$note $table" [list {*}$identity [dict get $point kit_point]] \
                        [dict get $point own] [dict get $point kit] [dict create table $identity \
                        own_point [dict get $point own_point] kit_point [dict get $point kit_point]]]
                }
            }
        }
        set position 0
        foreach kitGroup $kitGroups {
            if {$position ni $used} {
                lappend unmatched "$name internal_power [power_name $kitGroup]: a kit group with no group on this side"
            }
            incr position
        }

        # errors in report units
        foreach value $values {
            lassign $value class subject item ownValue kitValue extra
            set ownValue [expr {$ownValue * [dict get $ownScale $class]}]
            set kitValue [expr {$kitValue * [dict get $kitScale $class]}]
            if {$kitValue == 0} {
                dict incr counts zero
                continue
            }
            lappend entries [dict merge [dict create cell $cell class $class subject $subject item $item \
                own $ownValue kit $kitValue error [error $ownValue $kitValue]] $extra]
        }
    }
    return [dict create entries $entries unmatched $unmatched counts $counts]
}

# every side against the kit of its corner, each side's conventions measured first
proc yards::compare::attach {sides root} {
    variable convention_point
    set corner [dict get [lindex $sides 0] corner]
    set libraries {}
    set names {}
    foreach side $sides {
        set merged [dict create]
        set header ""
        foreach path [dict get $side libraries] {
            set library [read_library [file join $root $path] [dict get $side label]]
            if {[dict size [dict get $library cells]] == 0} {
                continue
            }
            if {$header eq ""} {
                set header $library
            }
            foreach key {capacitance leakage energy vdd} {
                if {[dict get $library $key] != [dict get $header $key]} {
                    yards::fail "$path and [dict get $header where] differ in their units or nominal voltage"
                }
            }
            dict for {cell group} [dict get $library cells] {
                dict set merged $cell $group
            }
        }
        if {$header eq ""} {
            set header [library [dict get $side label] {} {} [join [dict get $side libraries] ", "]]
        }
        dict set header cells $merged
        lappend libraries $header
        lappend names {*}[dict keys $merged]
    }

    set kit [kit_library $corner [concat $names [list [dict get $convention_point cell]]]]
    set kitConvention [convention $kit]
    set result {}
    foreach side $sides library $libraries {
        set ownConvention [convention $library]
        set compared [against $library $kit $ownConvention $kitConvention]
        lappend result [dict set side kit [dict merge $compared [dict create convention $ownConvention \
            kit_convention $kitConvention kit_where [dict get $kit where]]]]
    }
    return $result
}

# findings of one side: an entry beyond the line, or a power table with entries beyond, worst first
proc yards::compare::findings {sides label} {
    set finding_pct $::yards::shipped::finding_pct
    set side [side $sides $label]
    set entries [dict get $side kit entries]
    set other [other $sides $label]
    set result {}
    set tables {}
    foreach entry $entries {
        if {[dict get $entry class] eq "internal_power"} {
            dict lappend tables [dict get $entry table] $entry
        } elseif {abs([dict get $entry error]) > $finding_pct} {
            lappend result [dict create entry $entry beyond 1 size 1]
        }
    }
    dict for {table members} $tables {
        set beyond 0
        foreach entry $members {
            if {abs([dict get $entry error]) > $finding_pct} {
                incr beyond
            }
        }
        if {$beyond > 0} {
            lappend result [dict create entry [worst $members] beyond $beyond size [llength $members] members $members]
        }
    }
    set result [lmap finding $result {
        lassign [cause $finding $label $entries $other] rule likely evidence
        dict merge $finding [dict create rule $rule cause $likely evidence $evidence]
    }]

    # worst first; a tie keeps the order of cell and subject
    set keyed [lsort -index 1 [lmap finding $result {
        list $finding "[dict get $finding entry cell] [dict get $finding entry subject]" [expr {abs([dict get $finding entry error])}]
    }]]
    return [lmap pair [lsort -real -decreasing -index 2 $keyed] {lindex $pair 0}]
}

# greatest |error|, the smallest own position on a tie
proc yards::compare::worst {entries} {
    set best ""
    foreach entry $entries {
        if {$best eq ""} {
            set best $entry
            continue
        }
        set size [expr {abs([dict get $entry error])}]
        set bestSize [expr {abs([dict get $best error])}]
        if {$size > $bestSize || $size == $bestSize && [before $entry $best]} {
            set best $entry
        }
    }
    return $best
}

proc yards::compare::before {a b} {
    lassign [dict get $a own_point] slewA loadA
    lassign [dict get $b own_point] slewB loadB
    return [expr {$slewA < $slewB || $slewA == $slewB && $loadA < $loadB}]
}

proc yards::compare::side {sides label} {
    foreach side $sides {
        if {[dict get $side label] eq $label} {
            return $side
        }
    }
    yards::fail "no side $label"
}

# item -> error and own value of the other library, if there is one
proc yards::compare::other {sides label} {
    set result {}
    foreach side $sides {
        if {[dict get $side label] ne $label && [dict exists $side kit]} {
            foreach entry [dict get $side kit entries] {
                dict set result [dict get $entry item] [list [dict get $entry error] [dict get $entry own]]
            }
            return [dict create label [dict get $side label] errors $result]
        }
    }
    return ""
}

# likely cause of one finding, as {rule cause evidence}
proc yards::compare::cause {finding label entries other} {
    variable sides_agree_pct
    variable steady_spread_pct
    variable near_zero_pct
    variable trend_pct
    set finding_pct $::yards::shipped::finding_pct
    set entry [dict get $finding entry]
    set error [dict get $entry error]
    set class [dict get $entry class]
    set cell [dict get $entry cell]

    # the other library at the same item
    if {$other ne "" && [dict exists $other errors [dict get $entry item]]} {
        lassign [dict get $other errors [dict get $entry item]] otherError otherOwn
        set otherLabel [dict get $other label]
        set own [dict get $entry own]
        set larger [expr {max(abs($own), abs($otherOwn))}]
        set apart [expr {$larger == 0 ? 0.0 : 100.0 * abs($own - $otherOwn) / $larger}]
        if {abs($otherError) > $finding_pct && $otherError * $error > 0 && $apart <= $sides_agree_pct} {
            return [list sides "model set or characterisation conditions, not the extraction" \
                [format "%s and %s lie %.2f %% apart, at %+.2f and %+.2f %% from the kit" $label $otherLabel $apart \
                    $error $otherError]]
        }
        if {abs($otherError) <= $finding_pct} {
            if {$label eq "extracted"} {
                return [list extraction "the extraction" \
                    [format "the %s library is within %.0f %% here (%+.2f %%)" $otherLabel $finding_pct $otherError]]
            }
            return [list netlist "the plain netlist, which lacks the layout parasitics" \
                [format "the %s library is within %.0f %% here (%+.2f %%)" $otherLabel $finding_pct $otherError]]
        }
    }

    # one ratio over the cell's items of this quantity, or over the power table
    if {$class eq "internal_power"} {
        set group [dict get $finding members]
        set where "every entry of the table"
    } else {
        set group [lmap item $entries {
            expr {[dict get $item cell] eq $cell && [dict get $item class] eq $class
                && [dict get $item subject] ne "cell_leakage_power" ? $item : [continue]}
        }]
        set where [expr {$class eq "leakage" ? "every state of the cell" : "every pin capacitance of the cell"}]
    }
    set errors [lmap item $group {dict get $item error}]
    if {[llength $errors] >= 2} {
        set low [tcl::mathfunc::min {*}$errors]
        set high [tcl::mathfunc::max {*}$errors]
        if {($low > 0 || $high < 0) && $high - $low <= $steady_spread_pct} {
            return [list steady "one factor over the whole [expr {$class eq "internal_power" ? "table" : "cell"}]" \
                [format "%s lies between %+.2f and %+.2f %%" $where $low $high]]
        }
    }

    # leakage: one state alone
    if {$class eq "leakage" && [llength $group] >= 2} {
        set beyond [lmap item $group {expr {abs([dict get $item error]) > $finding_pct ? $item : [continue]}}]
        if {[llength $beyond] == 1} {
            set state [lindex $beyond 0]
            return [list state "this state alone, the devices that leak only in it" \
                [format "%s is the only state beyond %.0f %% (%+.2f %%), with %d other%s within" \
                    [string range [dict get $state subject] 8 end] $finding_pct [dict get $state error] [expr {[llength $group] - 1}] \
                    [expr {[llength $group] == 2 ? "" : "s"}]]]
        }
    }

    if {$class ne "internal_power" && [llength $errors] == 0} {
        return [list none "no rule fits" "no other item of the cell to compare"]
    }
    if {$class ne "internal_power"} {
        return [list none "no rule fits" [format "%d items of the cell, errors %+.2f to %+.2f %%" \
            [llength $errors] [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors]]]
    }

    # power tables: a kit value near zero, then the growth along each axis
    set largest [tcl::mathfunc::max {*}[lmap item $group {expr {abs([dict get $item kit])}}]]
    set share [expr {100.0 * abs([dict get $entry kit]) / $largest}]
    if {$share < $near_zero_pct} {
        return [list zero "a kit value near zero" \
            [format "the kit's entry is %.2f %% of the largest in its table" $share]]
    }
    set sign [expr {$error < 0 ? -1 : 1}]
    foreach item $group {
        lassign [dict get $item kit_point] slew load
        set errorAt($slew,$load) [dict get $item error]
    }
    set slews [lsort -integer -unique [lmap item $group {lindex [dict get $item kit_point] 0}]]
    set loads [lsort -integer -unique [lmap item $group {lindex [dict get $item kit_point] 1}]]
    set alongLoad [yards::shipped::growth $sign $slews $loads errorAt 0]
    set alongSlew [yards::shipped::growth $sign $loads $slews errorAt 1]
    if {$alongSlew >= $trend_pct && $alongSlew > $alongLoad} {
        return [list slew "short-circuit energy at slow input slews" \
            [format "growth %+.2f points with slew at fixed load, %+.2f with load" $alongSlew $alongLoad]]
    }
    if {$alongLoad >= $trend_pct && $alongLoad > $alongSlew} {
        return [list load "energy that grows with load, the load term or the output stage" \
            [format "growth %+.2f points with load at fixed slew, %+.2f with slew" $alongLoad $alongSlew]]
    }
    return [list none "no rule fits" [format "growth %+.2f points with load, %+.2f with slew" $alongLoad $alongSlew]]
}

proc yards::compare::value {number unit} {
    return "[format %.4g $number] $unit"
}

proc yards::compare::describe {entry} {
    variable units
    set unit [dict get $units [dict get $entry class]]
    set text "[short [dict get $entry cell]] [dict get $entry subject], own [value [dict get $entry own] $unit],\
        kit [value [dict get $entry kit] $unit]"
    if {[dict exists $entry own_point]} {
        append text ", index [dict get $entry own_point] (slew, load)"
    }
    return $text
}

proc yards::compare::convention_line {label convention} {
    if {![dict get $convention measured]} {
        return [format "  %-10s %s, so no load term is taken off" $label [dict get $convention text]]
    }
    set point [dict get $convention point]
    set parts {}
    foreach name {rise_power fall_power} {
        set measure [dict get $convention measure $name]
        lappend parts [format "%s %+.3f (%s)" $name [dict get $measure fraction] [dict get $convention term $name]]
    }
    set measure [dict get $convention measure rise_power]
    return [format "  %-10s %s %s to %s, slew %.4g (index %d of 0 to %d), loads %.4g to %.4g: %s" $label \
        [short [dict get $point cell]] [dict get $point related] [dict get $point pin] [dict get $measure slew] \
        [dict get $measure row] [expr {[dict get $measure rows] - 1}] [dict get $measure first] [dict get $measure last] \
        [join $parts ", "]]
}

# the report's part on pin capacitance, leakage and internal power
proc yards::compare::report_lines {sides} {
    variable quantities
    variable units
    variable sides_agree_pct
    variable steady_spread_pct
    variable near_zero_pct
    variable trend_pct
    set finding_pct $::yards::shipped::finding_pct
    set labels [lmap side $sides {dict get $side label}]
    set first [dict get [lindex $sides 0] kit]
    set lines [list "" "Pin capacitance, leakage and internal power against the kit" "" \
        "Kit library: [dict get $first kit_where], at the corner of the sign-off." \
        "Each side is the library that its sign-off judged. Errors are (own - kit) / kit in percent, item by item,\
            in fF, pW and fJ." \
        "" "Internal power convention: the slope of energy against load over V^2, at the middle slew between the first and last\
            load, in the library's own units"]
    lappend lines [convention_line kit [dict get $first kit_convention]]
    foreach side $sides {
        lappend lines [convention_line [dict get $side label] [dict get $side kit convention]]
    }
    lappend lines "Each library's load term, its named fraction of C V^2 with C the entry's load and V its nominal voltage,\
        is taken off its rise_power and fall_power entries before they are compared, so both compare without the load's energy."

    # what was matched and what was not
    lappend lines "" "Matching to the kit: when states by logic, power tables entry by entry at the index points both hold"
    foreach side $sides {
        set label [dict get $side label]
        set counts [dict get $side kit counts]
        lappend lines [format "  %s: %d cells, %d pins with capacitance, %d leakage states, %d internal_power groups\
            (%d against a kit group of wider when)" $label [dict get $counts cells] [dict get $counts pins] \
                [dict get $counts states] [dict get $counts groups] [dict get $counts wider]] \
            [format "  %s: %d power entries compared, %d own and %d kit entries at no common index point,\
                %d rise or fall capacitances on one side only, %d kit values of 0 left out" $label \
                [llength [lmap entry [dict get $side kit entries] {expr {[dict get $entry class] eq "internal_power" ? 1 : [continue]}}]] \
                [dict get $counts own_alone] [dict get $counts kit_alone] [dict get $counts one_sided] [dict get $counts zero]]
        foreach text [dict get $side kit unmatched] {
            lappend lines "  $label unmatched: $text"
        }
    }

    # medians by cell, one table a quantity
    foreach quantity $quantities {
        set tables [lmap side $sides {
            yards::shipped::medians [lmap entry [dict get $side kit entries] {
                expr {[dict get $entry class] eq $quantity ? $entry : [continue]}
            }] cell
        }]
        lappend lines {*}[yards::shipped::median_lines "Median error by cell, [string map {_ " "} $quantity], percent" cell $tables $labels]
    }

    set tables [lmap side $sides {yards::shipped::medians [dict get $side kit entries] class}]
    lappend lines {*}[yards::shipped::median_lines "Median error by quantity, percent" quantity $tables $labels]

    # histograms
    lappend lines "" [format "Signed error by quantity, bins of %.1f %%, open beyond %.1f %%" \
        $::yards::shipped::bin_pct $::yards::shipped::edge_pct]
    set histograms [lmap side $sides {yards::shipped::histogram [dict get $side kit entries]}]
    lappend lines {*}[yards::shipped::histogram_lines $histograms $labels yards::compare::describe]

    # findings
    lappend lines "" [format "Findings on pin capacitance, leakage and internal power, beyond %.0f %%, each with the likely cause" $finding_pct]
    set count 0
    foreach side $sides {
        set label [dict get $side label]
        foreach finding [findings $sides $label] {
            incr count
            set entry [dict get $finding entry]
            set unit [dict get $units [dict get $entry class]]
            set line "  $label [short [dict get $entry cell]] [dict get $entry subject]: own [value [dict get $entry own] $unit],\
                kit [value [dict get $entry kit] $unit], error [format %+.2f [dict get $entry error]] %"
            if {[dict get $entry class] eq "internal_power"} {
                append line " at index [dict get $entry own_point] (slew, load), [dict get $finding beyond] of\
                    [dict get $finding size] entries beyond"
            }
            lappend lines $line "      [dict get $finding cause]: [dict get $finding evidence]"
        }
    }
    if {$count == 0} {
        lappend lines "  none"
    }

    lappend lines "" "Cause rules for pin capacitance, leakage and internal power, tried in this order (points of signed error):" \
        [format "  model set or characterisation conditions, not the extraction: the other library has the same item beyond\
            %.0f %% with the same sign, and the two values lie within %.1f %% of the larger" $finding_pct $sides_agree_pct] \
        [format "  the extraction: an extracted finding whose item the plain library has within %.0f %%" $finding_pct] \
        [format "  the plain netlist, which lacks the layout parasitics: a plain finding whose item the extracted library\
            has within %.0f %%" $finding_pct] \
        [format "  one factor over the whole cell (or table): every pin capacitance, every leakage state or every entry of\
            the power table has one sign and they lie within %.1f points" $steady_spread_pct] \
        [format "  this state alone, the devices that leak only in it: the only leakage state of the cell beyond %.0f %%" $finding_pct] \
        [format "  a kit value near zero: the power table's worst entry is under %.1f %% of the table's largest kit value" $near_zero_pct] \
        [format "  short-circuit energy at slow input slews: growth with slew at least %.1f points and above the growth with load" $trend_pct] \
        [format "  energy that grows with load, the load term or the output stage: growth with load at least %.1f points and\
            above the growth with slew" $trend_pct] \
        "  no rule fits: none of these holds" \
        "Power tables are read at the kit's index points, and the index in a finding is the own table's."
    return $lines
}
