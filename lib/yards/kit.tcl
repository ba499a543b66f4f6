namespace eval yards::kit {
    variable record {}
    # header defaults that the kit may leave out
    variable defaults {
        default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap
        default_max_transition default_output_pin_cap default_leakage_power_density
    }
    variable cells
    array set cells {}
}

proc yards::load_kit {args} {
    set options [yards::options {
        -pdk sky130A -lib sky130_fd_sc_hd -corner tt_025C_1v80 -pdk_root ""
    } $args]
    dict with options {}
    if {${-pdk_root} eq ""} {
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            set -pdk_root $::env(PDK_ROOT)
        } else {
            set -pdk_root /opt/pdk
        }
    }
    set kitDir [file join ${-pdk_root} ${-pdk}]
    if {![file isdirectory [file join $kitDir libs.ref]]} {
        set known [lsort [lmap dir [glob -nocomplain -directory ${-pdk_root} -tails *] {
            expr {[file isdirectory [file join ${-pdk_root} $dir libs.ref]] ? $dir : [continue]}
        }]]
        yards::fail "kit ${-pdk} not found under ${-pdk_root} (kits there: [join $known {, }])"
    }
    set libDir [file join $kitDir libs.ref ${-lib}]
    if {![file isdirectory $libDir]} {
        set known [lsort [glob -nocomplain -directory [file join $kitDir libs.ref] -tails sky130_fd_sc_*]]
        yards::fail "library ${-lib} not found in kit ${-pdk} (libraries: [join $known {, }])"
    }
    set liberty [file join $libDir lib ${-lib}__${-corner}.lib]
    if {![file exists $liberty]} {
        set known [lsort [lmap path [glob -nocomplain -directory [file join $libDir lib] ${-lib}__*.lib] {
            regsub {^.*__(.*)\.lib$} [file tail $path] {\1}
        }]]
        yards::fail "corner ${-corner} of ${-lib} not shipped (corners: [join $known {, }])"
    }
    set corner [yards::kit::parse_corner ${-corner}]

    set models [file join $kitDir libs.tech combined sky130.lib.spice]
    foreach {label path} [list models $models \
            cdl [file join $libDir cdl ${-lib}.cdl] \
            lef [file join $libDir lef ${-lib}.lef] \
            magicrc [file join $kitDir libs.tech magic ${-pdk}.magicrc] \
            netgen_setup [file join $kitDir libs.tech netgen ${-pdk}_setup.tcl]] {
        if {![file exists $path]} {
            yards::fail "kit ${-pdk} has no $label file at $path"
        }
    }

    set text [yards::read_file $liberty]
    set header [yards::kit::read_header $text]
    set vdd [dict get $corner vdd]
    if {abs([dict get $header nom_voltage] - $vdd) > 1e-6} {
        yards::fail "corner ${-corner} names $vdd V but its library says [dict get $header nom_voltage] V"
    }

    array unset ::yards::kit::cells
    unset -nocomplain ::yards::kit::cdlPorts ::yards::kit::lefText
    set ::yards::kit::record [dict create \
        pdk ${-pdk} lib ${-lib} corner ${-corner} pdk_root ${-pdk_root} \
        process [dict get $corner process] temp [dict get $corner temp] vdd $vdd \
        section [dict get $corner process] mm_section [dict get $corner process]_mm \
        liberty $liberty models $models \
        cdl [file join $libDir cdl ${-lib}.cdl] \
        lef [file join $libDir lef ${-lib}.lef] \
        mag_dir [file join $libDir mag] \
        gds [file join $libDir gds ${-lib}.gds] \
        spice [file join $libDir spice ${-lib}.spice] \
        magicrc [file join $kitDir libs.tech magic ${-pdk}.magicrc] \
        netgen_setup [file join $kitDir libs.tech netgen ${-pdk}_setup.tcl] \
        header $header]
    set ::yards::kit::text $text
    yards::log "kit ${-pdk} ${-lib} ${-corner}: [dict get $corner process], [dict get $corner temp] C, $vdd V"
    return $::yards::kit::record
}

proc yards::kit::parse_corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process minus degrees volts decimals]} {
        yards::fail "corner $name is not of the form tt_025C_1v80"
    }
    set temp [scan $degrees %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    set vdd [expr {double("$volts.$decimals")}]
    return [dict create process $process temp $temp vdd $vdd]
}

proc yards::kit::read_header {text} {
    set top [yards::liberty::parse [yards::liberty::header_text $text]]
    set library [lindex [yards::liberty::groups $top library] 0]
    if {$library eq ""} {
        yards::fail "kit library has no library group"
    }
    set header [dict create name [lindex [dict get $library args] 0]]
    foreach key {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        nom_process nom_temperature nom_voltage default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library delay_model
    } {
        dict set header $key [yards::liberty::attr $library $key]
    }
    dict set header capacitive_load_unit [lindex [yards::liberty::attrs $library capacitive_load_unit] end]
    dict set header voltage_map [yards::liberty::attrs $library voltage_map]
    set conditions {}
    foreach group [yards::liberty::groups $library operating_conditions] {
        set entry [dict create name [lindex [dict get $group args] 0]]
        foreach key {voltage process temperature tree_type} {
            dict set entry $key [yards::liberty::attr $group $key ""]
        }
        lappend conditions $entry
    }
    dict set header operating_conditions $conditions

    # optional keys, kept only where the kit has them
    set found [yards::liberty::attrs $library bus_naming_style]
    if {[llength $found]} {
        set style [lindex $found end]
        if {![regexp {^[^"\\\x00-\x1f]+$} $style]} {
            yards::fail "kit header: bus_naming_style '$style' cannot stand in a Liberty string"
        }
        dict set header bus_naming_style $style
    }
    foreach key $::yards::kit::defaults {
        set found [yards::liberty::attrs $library $key]
        if {[llength $found] == 0} {
            continue
        }
        set value [lindex $found end]
        if {![string is double -strict $value]} {
            yards::fail "kit header: $key '$value' is not a number"
        }
        dict set header $key $value
    }
    return $header
}

proc yards::kit::record {{key ""}} {
    variable record
    if {$record eq ""} {
        yards::load_kit
    }
    if {$key eq ""} {
        return $record
    }
    if {![dict exists $record $key]} {
        yards::fail "kit record has no $key"
    }
    return [dict get $record $key]
}

proc yards::kit::header {key} {
    set header [record header]
    if {![dict exists $header $key]} {
        yards::fail "kit header has no $key"
    }
    return [dict get $header $key]
}

proc yards::kit::full_name {cell} {
    set lib [record lib]
    if {[string match ${lib}__* $cell]} {
        return $cell
    }
    return ${lib}__$cell
}

proc yards::kit::short_name {cell} {
    set lib [record lib]
    if {[string match ${lib}__* $cell]} {
        return [string range $cell [string length ${lib}__] end]
    }
    return $cell
}

# cell record: pins, functions, pg pins, area and the kit's table indexes
proc yards::kit::cell {name} {
    variable cells
    variable text
    set full [full_name $name]
    if {[info exists cells($full)]} {
        return $cells($full)
    }
    record
    set group [yards::liberty::cell_group $text $full]
    if {$group eq ""} {
        yards::fail "cell [short_name $full] not in [record lib] at [record corner]"
    }
    set pins {}
    foreach pin [yards::liberty::groups $group pin] {
        set pinName [lindex [dict get $pin args] 0]
        set entry [dict create \
            direction [yards::liberty::attr $pin direction] \
            function [yards::liberty::attr $pin function ""] \
            three_state [yards::liberty::attr $pin three_state ""] \
            related_power_pin [yards::liberty::attr $pin related_power_pin ""] \
            related_ground_pin [yards::liberty::attr $pin related_ground_pin ""] \
            max_capacitance [yards::liberty::attr $pin max_capacitance ""]]
        set indexes {}
        foreach timing [yards::liberty::groups $pin timing] {
            set related [yards::liberty::attr $timing related_pin]
            set type [yards::liberty::attr $timing timing_type combinational]
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                foreach tableGroup [yards::liberty::groups $timing $table] {
                    # only the index is kept: no shipped table value leaves this proc
                    if {[llength [yards::liberty::attrs $tableGroup index_1]] == 0} {
                        continue
                    }
                    set index1 [yards::liberty::numbers [lindex [yards::liberty::attr $tableGroup index_1] 0]]
                    set index2 {}
                    if {[llength [yards::liberty::attrs $tableGroup index_2]] > 0} {
                        set index2 [yards::liberty::numbers [lindex [yards::liberty::attr $tableGroup index_2] 0]]
                    }
                    dict set indexes $related $type $table [list $index1 $index2]
                }
            }
        }
        dict set entry indexes $indexes
        dict set pins $pinName $entry
    }
    set pgPins {}
    foreach pin [yards::liberty::groups $group pg_pin] {
        set pinName [lindex [dict get $pin args] 0]
        dict set pgPins $pinName [dict create \
            pg_type [yards::liberty::attr $pin pg_type] \
            voltage_name [yards::liberty::attr $pin voltage_name]]
    }
    set sequential 0
    foreach kind {ff latch ff_bank latch_bank statetable} {
        if {[llength [yards::liberty::groups $group $kind]] > 0} {
            set sequential 1
        }
    }
    set record [dict create name $full short [short_name $full] sequential $sequential \
        area [lef_area $full] pins $pins pg_pins $pgPins \
        footprint [yards::liberty::attr $group cell_footprint ""]]
    set cells($full) $record
    return $record
}

proc yards::kit::lef_area {full} {
    variable lefText
    if {![info exists lefText]} {
        set lefText [yards::read_file [record lef]]
    }
    set start [string first "MACRO $full\n" $lefText]
    if {$start < 0} {
        yards::fail "cell $full has no MACRO in [record lef]"
    }
    set stop [string first "END $full" $lefText $start]
    set block [string range $lefText $start $stop]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $block -> width height]} {
        yards::fail "cell $full has no SIZE in [record lef]"
    }
    return [format %.4f [expr {$width * $height}]]
}

# ports of a cell in the order of its CDL subcircuit
proc yards::kit::ports {name} {
    variable cdlPorts
    set full [full_name $name]
    if {![info exists cdlPorts]} {
        set cdlPorts [dict create]
        foreach line [split [yards::read_file [record cdl]] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt ports]} {
                dict set cdlPorts $subckt [regexp -all -inline {\S+} $ports]
            }
        }
    }
    if {![dict exists $cdlPorts $full]} {
        yards::fail "cell [short_name $full] not in [record cdl]"
    }
    return [dict get $cdlPorts $full]
}
