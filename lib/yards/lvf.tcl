namespace eval yards::lvf {}

# pending rows: key and reason, one a line
proc yards::lvf::pending {path} {
    if {![file exists $path]} {
        yards::fail "pending list $path not found"
    }
    set rows {}
    set number 0
    foreach line [split [yards::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            yards::fail "$path line $number: a row needs a key and a reason: '$text'"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# cells and arcs that the pending list keeps out of the library
proc yards::lvf::left_out {rows corner} {
    set cells {}
    set arcs {}
    foreach row $rows {
        set key [lindex $row 0]
        if {[regexp {^[^:]+:liberty:([^/]+)/([^/]+)/present$} $key -> cell rowCorner] && $rowCorner eq $corner} {
            lappend cells $cell
        } elseif {[regexp {^arc:([^/]+)/([^/]+)/([^/]+)/([^/]+)$} $key -> cell related pin rowCorner] && $rowCorner eq $corner} {
            lappend arcs "$cell/$related/$pin"
        }
    }
    return [dict create cells $cells arcs $arcs]
}

proc yards::lvf::read_record {path} {
    set text [yards::read_file $path]
    if {[catch {json::json2dict $text} record]} {
        yards::fail "characterisation record $path cannot be read: $record"
    }
    foreach key {cell corner groups pins leakage cell_leakage_power missing} {
        if {![dict exists $record $key]} {
            yards::fail "characterisation record $path has no $key"
        }
    }
    return $record
}

proc yards::write_lvf {args} {
    set options [yards::options [dict create -corner "" -out "" -pending signoff/pending -records "" \
        -simulated [yards::build_dir extract]] $args]
    dict with options {}
    if {${-corner} eq ""} {
        set -corner [yards::kit::record corner]
    }
    if {${-corner} ne [yards::kit::record corner]} {
        yards::load_kit -pdk [yards::kit::record pdk] -lib [yards::kit::record lib] -corner ${-corner}
    }
    if {${-out} eq ""} {
        set -out $::yards::char::out
    }
    if {${-records} eq ""} {
        set -records [yards::build_dir char]
    }
    set paths [lsort [glob -nocomplain -directory [file join ${-records} ${-corner}] *.json]]
    if {[llength $paths] == 0} {
        yards::fail "no characterisation records in [file join ${-records} ${-corner}]: run yards::characterize first"
    }
    set leftOut [yards::lvf::left_out [yards::lvf::pending ${-pending}] ${-corner}]
    set folder [file join ${-out} ${-corner}]
    file delete -force [file join $folder cells] [file join $folder candidates]
    set sizes {}
    set kept 0
    foreach path $paths {
        set record [yards::lvf::read_record $path]
        if {[dict get $record corner] ne ${-corner}} {
            yards::fail "$path holds corner [dict get $record corner], not ${-corner}"
        }
        set cell [dict get $record cell]
        if {${-simulated} ne ""} {
            # the library must describe the netlist that the sign-off simulates
            set simulated [file join ${-simulated} $cell.spice]
            set source [dict get $record netlist]
            if {![file readable $simulated] || ![file readable $source] || [yards::read_file $simulated] ne [yards::read_file $source]} {
                yards::fail "$cell was characterised from [dict get $record netlist], which differs from $simulated that the sign-off simulates"
            }
        }
        set dropped {}
        foreach group [dict get $record groups] {
            set arc "$cell/[dict get $group related_pin]/[dict get $group pin]"
            if {[dict get $group missing] ne "" && $arc ni [dict get $leftOut arcs] && $cell ni [dict get $leftOut cells]} {
                yards::fail "$arc has no tables ([dict get $group missing]) and no row in ${-pending}"
            }
            if {$arc in [dict get $leftOut arcs]} {
                lappend dropped $arc
            }
        }
        set candidate [yards::lvf::cell_group $record {} sizes]
        yards::write_file [file join $folder candidates $cell.lib] $candidate
        if {$cell in [dict get $leftOut cells]} {
            yards::log "$cell left out of the library (signoff/pending)"
            continue
        }
        foreach arc $dropped {
            yards::log "$arc left out of the library (signoff/pending)"
        }
        yards::write_file [file join $folder cells $cell.lib] [yards::lvf::cell_group $record $dropped sizes]
        incr kept
    }
    yards::write_file [file join $folder header.lib] [yards::lvf::header ${-corner} $sizes]
    yards::log "write_lvf: $kept of [llength $paths] cells in $folder/cells, all in $folder/candidates"
    return $folder
}

proc yards::lvf::quote {text} {
    return "\"$text\""
}

proc yards::lvf::format_number {value} {
    return [format %.7g $value]
}

proc yards::lvf::row {values} {
    return [quote [join [lmap value $values {format_number $value}] ", "]]
}

proc yards::lvf::table {name template index1 index2 rows indent {attribute ""}} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    if {$attribute ne ""} {
        lappend lines "$pad    $attribute"
    }
    lappend lines "$pad    index_1([row $index1]);" \
        "$pad    index_2([row $index2]);"
    set body [lmap values $rows {row $values}]
    lappend lines "$pad    values([join $body ", \\\n$pad        "]);" "$pad\}"
    return [join $lines \n]
}

proc yards::lvf::cell_group {record dropped sizesVar} {
    upvar 1 $sizesVar sizes
    set cell [dict get $record cell]
    set kit [yards::kit::cell $cell]
    set lines [list "    cell ([quote $cell]) \{" \
        "        area : [dict get $kit area];"]
    if {[dict get $kit footprint] ne ""} {
        lappend lines "        cell_footprint : [quote [dict get $kit footprint]];"
    }
    lappend lines "        cell_leakage_power : [format_number [dict get $record cell_leakage_power]];"
    foreach entry [dict get $record leakage] {
        lappend lines "        leakage_power () \{" \
            "            value : [format_number [dict get $entry value]];" \
            "            when : [quote [dict get $entry when]];" \
            "        \}"
    }
    dict for {pin entry} [dict get $kit pg_pins] {
        lappend lines "        pg_pin ([quote $pin]) \{" \
            "            pg_type : [dict get $entry pg_type];" \
            "            voltage_name : [quote [dict get $entry voltage_name]];" \
            "        \}"
    }

    set groupsByPin {}
    foreach group [dict get $record groups] {
        if {[dict get $group missing] ne ""} {
            continue
        }
        if {"$cell/[dict get $group related_pin]/[dict get $group pin]" in $dropped} {
            continue
        }
        dict lappend groupsByPin [dict get $group pin] $group
    }

    set maxSlew 0
    foreach group [dict get $record groups] {
        if {[dict get $group missing] eq ""} {
            set maxSlew [expr {max($maxSlew, [lindex [dict get $group index_1] end])}]
        }
    }
    dict for {pin entry} [dict get $kit pins] {
        lappend lines "        pin ([quote $pin]) \{" \
            "            direction : [dict get $entry direction];"
        if {[dict get $entry related_power_pin] ne ""} {
            lappend lines "            related_power_pin : [quote [dict get $entry related_power_pin]];" \
                "            related_ground_pin : [quote [dict get $entry related_ground_pin]];"
        }
        if {[dict get $entry direction] eq "input"} {
            if {![dict exists $record pins $pin]} {
                yards::fail "$cell pin $pin has no measured capacitance"
            }
            foreach key {capacitance rise_capacitance fall_capacitance} {
                lappend lines "            $key : [format_number [dict get $record pins $pin $key]];"
            }
            if {$maxSlew > 0} {
                lappend lines "            max_transition : [format_number $maxSlew];"
            }
        } else {
            if {[dict get $entry function] ne ""} {
                lappend lines "            function : [quote [dict get $entry function]];"
            }
            if {[dict get $entry three_state] ne ""} {
                if {![dict exists $record pins $pin]} {
                    yards::fail "$cell three-state pin $pin has no capacitance measured with its driver off"
                }
                lappend lines "            three_state : [quote [dict get $entry three_state]];"
                foreach key {capacitance rise_capacitance fall_capacitance} {
                    lappend lines "            $key : [format_number [dict get $record pins $pin $key]];"
                }
            }
            set groups {}
            if {[dict exists $groupsByPin $pin]} {
                set groups [dict get $groupsByPin $pin]
            }
            set maxLoad ""
            foreach group $groups {
                set last [lindex [dict get $group index_2] end]
                set maxLoad [expr {$maxLoad eq "" ? $last : min($maxLoad, $last)}]
            }
            if {$maxLoad ne ""} {
                lappend lines "            max_capacitance : [format_number $maxLoad];"
            }
            foreach group $groups {
                set index1 [dict get $group index_1]
                set index2 [dict get $group index_2]
                set size "[llength $index1]x[llength $index2]"
                dict set sizes $size 1
                lappend lines "            timing () \{" \
                    "                related_pin : [quote [dict get $group related_pin]];" \
                    "                timing_sense : [dict get $group timing_sense];" \
                    "                timing_type : [dict get $group timing_type];"
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    if {[dict exists $group $name]} {
                        lappend lines [table $name yards_delay_$size $index1 $index2 [dict get $group $name] 16]
                    } else {
                        # a released output has no transition of its own
                        lappend lines "                $name (scalar) \{" "                    values (\"0\");" "                \}"
                    }
                }
                if {[dict exists $group sigma]} {
                    set sigma [dict get $group sigma]
                    set sigma1 [dict get $sigma index_1]
                    set sigma2 [dict get $sigma index_2]
                    set sigmaSize "[llength $sigma1]x[llength $sigma2]"
                    dict set sizes $sigmaSize 1
                    foreach name {cell_rise cell_fall rise_transition fall_transition} {
                        if {[dict exists $sigma ocv_sigma_$name]} {
                            lappend lines [table ocv_sigma_$name yards_delay_$sigmaSize $sigma1 $sigma2 \
                                [dict get $sigma ocv_sigma_$name] 16 "sigma_type : \"early_and_late\";"]
                        }
                    }
                }
                lappend lines "            \}"
            }
            foreach group $groups {
                if {![dict exists $group rise_power]} {
                    continue
                }
                set index1 [dict get $group index_1]
                set index2 [dict get $group index_2]
                set size "[llength $index1]x[llength $index2]"
                lappend lines "            internal_power () \{" \
                    "                related_pin : [quote [dict get $group related_pin]];"
                foreach name {rise_power fall_power} {
                    lappend lines [table $name yards_power_$size $index1 $index2 [dict get $group $name] 16]
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" ""
    return [join $lines \n]
}

proc yards::lvf::header {corner sizes} {
    set lib [yards::kit::record lib]
    set name yards_${lib}__$corner
    set lines [list "/* generated by yards::write_lvf from ngspice runs of the extracted netlists (make ci: tclsh flows/ci.tcl, then make lib) */" \
        "library ([quote $name]) \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;"]
    foreach key {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        lappend lines "    $key : [quote [yards::kit::header $key]];"
    }
    set load [yards::kit::header capacitive_load_unit]
    lappend lines "    capacitive_load_unit ([lindex $load 0], [lindex $load 1]);"
    foreach key {
        nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        lappend lines "    $key : [yards::kit::header $key];"
    }
    foreach entry [yards::kit::header voltage_map] {
        lappend lines "    voltage_map ([lindex $entry 0], [lindex $entry 1]);"
    }
    foreach entry [yards::kit::header operating_conditions] {
        lappend lines "    operating_conditions ([quote [dict get $entry name]]) \{"
        foreach key {process temperature voltage} {
            lappend lines "        $key : [dict get $entry $key];"
        }
        if {[dict get $entry tree_type] ne ""} {
            lappend lines "        tree_type : [dict get $entry tree_type];"
        }
        lappend lines "    \}"
    }
    lappend lines "    default_operating_conditions : [quote [yards::kit::header default_operating_conditions]];"
    foreach size [lsort [dict keys $sizes]] {
        lassign [split $size x] rows columns
        set index1 [row [lmap i [lrepeat $rows 0] {incr counter1}]]
        unset -nocomplain counter1
        set index2 [row [lmap i [lrepeat $columns 0] {incr counter2}]]
        unset -nocomplain counter2
        lappend lines "    lu_table_template (yards_delay_$size) \{" \
            "        variable_1 : input_net_transition;" \
            "        variable_2 : total_output_net_capacitance;" \
            "        index_1($index1);" \
            "        index_2($index2);" \
            "    \}" \
            "    power_lut_template (yards_power_$size) \{" \
            "        variable_1 : input_transition_time;" \
            "        variable_2 : total_output_net_capacitance;" \
            "        index_1($index1);" \
            "        index_2($index2);" \
            "    \}"
    }
    return "[join $lines \n]\n"
}
