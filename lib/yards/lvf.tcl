namespace eval yards::lvf {
    # the sign-off configuration of the plain library, whose pending rows apply to it alone
    variable plain_config yards_plain
}

# pending rows: key and reason, one a line
proc yards::lvf::pending {path} {
    if {![file exists $path]} {
        yards::fail "pending list $path not found"
    }
    if {![file isfile $path]} {
        yards::fail "pending list $path is not a file"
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

# cell or arc that a pending row names at one corner
proc yards::lvf::row_target {key} {
    if {[regexp {^([^:]+):liberty:([^/]+)/([^/]+)/present$} $key -> config cell corner]} {
        return [dict create kind cell cell $cell corner $corner config $config]
    }
    if {[regexp {^arc:([^/]+)/([^/]+)/([^/]+)/([^/]+)$} $key -> cell related pin corner]} {
        return [dict create kind arc cell $cell corner $corner arc $cell/$related/$pin config ""]
    }
    return ""
}

# a cell row keeps a cell out of the plain library only under the plain configuration's name,
# and out of the extracted one under any other; arc rows name no configuration
proc yards::lvf::row_applies {target library} {
    variable plain_config
    set config [dict get $target config]
    switch -- $library {
        plain { return [expr {$config eq "" || $config eq $plain_config}] }
        extracted { return [expr {$config ne $plain_config}] }
        default { yards::fail "library kind '$library' is neither plain nor extracted" }
    }
}

# cells and arcs that the pending list keeps out of the library
proc yards::lvf::left_out {rows corner {library extracted}} {
    set cells {}
    set arcs {}
    foreach row $rows {
        set target [row_target [lindex $row 0]]
        if {$target eq "" || [dict get $target corner] ne $corner || ![row_applies $target $library]} {
            continue
        }
        if {[dict get $target kind] eq "cell"} {
            lappend cells [dict get $target cell]
        } else {
            lappend arcs [dict get $target arc]
        }
    }
    return [dict create cells $cells arcs $arcs]
}

# key of the first pending row that leaves a group out, empty when there is none
proc yards::lvf::naming_row {rows corner cell related pin {library extracted}} {
    foreach row $rows {
        set target [row_target [lindex $row 0]]
        if {$target eq "" || [dict get $target corner] ne $corner || ![row_applies $target $library]} {
            continue
        }
        if {([dict get $target kind] eq "cell" && [dict get $target cell] eq $cell)
                || ([dict get $target kind] eq "arc" && [dict get $target arc] eq "$cell/$related/$pin")} {
            return [lindex $row 0]
        }
    }
    return ""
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

# plain or extracted, from the style of every record; one library never mixes the two
proc yards::lvf::library_kind {paths records} {
    set kinds {}
    foreach path $paths record $records {
        set style [expr {[dict exists $record style] ? [dict get $record style] : ""}]
        dict lappend kinds [expr {$style eq "plain" ? "plain" : "extracted"}] [file tail $path]
    }
    if {[dict size $kinds] > 1} {
        yards::fail "records mix plain netlists ([join [dict get $kinds plain] {, }]) with extracted ones ([join [dict get $kinds extracted] {, }])"
    }
    return [lindex [dict keys $kinds] 0]
}

# sigma tables on every timing group that has tables, or on none
proc yards::lvf::sigma_kind {records} {
    set with {}
    set without {}
    foreach record $records {
        set cell [dict get $record cell]
        foreach group [dict get $record groups] {
            if {[dict get $group missing] ne ""} {
                continue
            }
            if {[dict exists $group sigma]} {
                check_sigma $cell $group
                if {$cell ni $with} {
                    lappend with $cell
                }
            } elseif {$cell ni $without} {
                lappend without $cell
            }
        }
    }
    if {[llength $with] && [llength $without]} {
        yards::fail "records mix cells with sigma tables and cells without: [join $without {, }] [expr {[llength $without] > 1 ? "have" : "has"}] timing groups without sigma. Characterise every cell with one -mc"
    }
    return [expr {[llength $with] ? "sigma" : "nominal"}]
}

# index and one table over it for every delay and transition of the group
proc yards::lvf::check_sigma {cell group} {
    set arc "$cell [dict get $group related_pin] to [dict get $group pin] ([dict get $group sense], [dict get $group timing_type])"
    set sigma [dict get $group sigma]
    if {[catch {dict size $sigma}] || ![dict exists $sigma index_1] || ![dict exists $sigma index_2]} {
        yards::fail "$arc: its sigma has no index_1 and index_2"
    }
    set index1 [dict get $sigma index_1]
    set index2 [dict get $sigma index_2]
    foreach index [list $index1 $index2] {
        set numbers [expr {[llength $index] > 0}]
        foreach value $index {
            if {![string is double -strict $value]} {
                set numbers 0
            }
        }
        if {!$numbers} {
            yards::fail "$arc: sigma index '$index' is not a list of numbers"
        }
    }
    foreach name [yards::char::group_tables $group] {
        if {![dict exists $sigma ocv_sigma_$name]} {
            yards::fail "$arc has no ocv_sigma_$name table"
        }
        set rows [dict get $sigma ocv_sigma_$name]
        set fits [expr {[llength $rows] == [llength $index1]}]
        foreach row $rows {
            if {[llength $row] != [llength $index2]} {
                set fits 0
            }
            foreach value $row {
                if {![string is double -strict $value]} {
                    set fits 0
                }
            }
        }
        if {!$fits} {
            yards::fail "$arc: ocv_sigma_$name is not a table of [llength $index1] by [llength $index2] numbers"
        }
    }
    foreach {key least} {samples 2 seed 0} {
        if {![dict exists $sigma $key]} {
            yards::fail "$arc: its sigma has no $key"
        }
        set value [dict get $sigma $key]
        if {![string is integer -strict $value] || $value < $least} {
            yards::fail "$arc: sigma $key '$value' is not a whole number of $least or more"
        }
    }
}

proc yards::write_lvf {args} {
    set options [yards::options [dict create -corner "" -maker [yards::lvf::default_maker] -name "" -out "" \
        -pending [file join [yards::home] signoff pending] -records "" \
        -simulated [yards::build_dir extract]] $args]
    dict with options {}
    set previous [yards::kit::record]
    if {${-corner} eq ""} {
        set -corner [dict get $previous corner]
    }
    if {${-out} eq ""} {
        set -out $::yards::char::out
    }
    if {${-out} eq ""} {
        set -out [yards::build_dir lib]
    }
    if {${-records} eq ""} {
        set -records [yards::build_dir char]
    }
    yards::lvf::check_maker ${-maker}
    yards::lvf::check_name ${-name}

    # inputs and folders, before the kit moves
    set source [file join ${-records} ${-corner}]
    yards::lvf::clear_way $source
    set paths [lsort [glob -nocomplain -directory $source *.json]]
    if {[llength $paths] == 0} {
        yards::fail "no characterisation records in $source: run yards::characterize first"
    }
    set rows [yards::lvf::pending ${-pending}]
    set folder [file join ${-out} ${-corner}]
    set staging $folder.new
    foreach path [list $folder $staging $folder.old] {
        yards::lvf::clear_way $path
    }

    # the previous library stays until the new one is whole
    set switched 0
    try {
        if {${-corner} ne [dict get $previous corner]} {
            set switched 1
            yards::load_kit -pdk [dict get $previous pdk] -lib [dict get $previous lib] -corner ${-corner} \
                -pdk_root [dict get $previous pdk_root]
        }
        file delete -force $staging
        set summary [yards::lvf::write_folder $paths $rows ${-corner} $staging ${-simulated} ${-pending} ${-maker} ${-name}]
        yards::lvf::replace $staging $folder
    } on error {message details} {
        file delete -force $staging
        if {$switched && [catch {
            yards::load_kit -pdk [dict get $previous pdk] -lib [dict get $previous lib] \
                -corner [dict get $previous corner] -pdk_root [dict get $previous pdk_root]
        } reloadMessage]} {
            append message " (and the kit could not be reloaded at [dict get $previous corner]: $reloadMessage)"
        }
        return -options $details $message
    }

    dict with summary {}
    yards::log "write_lvf: $kept of [llength $paths] cells in $folder/cells, all in $folder/candidates ($library netlists)"
    if {$leftOut > 0} {
        yards::log "write_lvf: $leftOut groups left out of the library, $unlisted of them without a row in ${-pending}, listed in $folder/missing.txt"
    }
    return $folder
}

proc yards::lvf::write_folder {paths rows corner folder simulatedDir pendingPath maker libraryName} {
    set records [lmap path $paths {read_record $path}]
    set library [library_kind $paths $records]
    sigma_kind $records
    set leftOut [left_out $rows $corner $library]
    file mkdir [file join $folder cells] [file join $folder candidates]
    set sizes {}
    set kept 0
    set missingLines {}
    set unlisted 0
    foreach path $paths record $records {
        if {[dict get $record corner] ne $corner} {
            yards::fail "$path holds corner [dict get $record corner], not $corner"
        }
        set cell [dict get $record cell]
        set source [dict get $record netlist]
        if {$simulatedDir ne "" && $library eq "plain"} {
            # with no netlist key the sign-off simulates the kit's own subcircuit
            if {![file readable $source] || [yards::read_file $source] ne [yards::plain::text $cell]} {
                yards::fail "$cell was characterised from $source, which differs from the subcircuit in [yards::kit::record spice] that the sign-off simulates"
            }
        } elseif {$simulatedDir ne ""} {
            # the library must describe the netlist that the sign-off simulates
            set simulated [file join $simulatedDir $cell.spice]
            if {![file readable $simulated] || ![file readable $source] || [yards::read_file $simulated] ne [yards::read_file $source]} {
                yards::fail "$cell was characterised from [dict get $record netlist], which differs from $simulated that the sign-off simulates"
            }
        }

        # groups out of the library, by a pending row or for want of tables
        set cellOut [expr {$cell in [dict get $leftOut cells]}]
        set dropped {}
        foreach group [dict get $record groups] {
            set related [dict get $group related_pin]
            set pin [dict get $group pin]
            set arc $cell/$related/$pin
            set arcOut [expr {$arc in [dict get $leftOut arcs]}]
            if {$arcOut && $arc ni $dropped} {
                lappend dropped $arc
            }
            set missing [dict get $group missing]
            if {$missing eq "" && !$arcOut && !$cellOut} {
                continue
            }
            set key [naming_row $rows $corner $cell $related $pin $library]
            set reason [expr {$missing ne "" ? "no tables: $missing" : "kept out by its pending row"}]
            set name "$cell $related $pin [dict get $group sense] [dict get $group timing_type]"
            lappend missingLines [join [list $name $corner [expr {$key eq "" ? "none" : $key}] \
                [regsub -all {[\t\r\n]+} $reason " "]] \t]
            if {$key eq ""} {
                yards::log "$name left out of the library: no tables ($missing) and no row in $pendingPath"
                incr unlisted
            }
        }

        set candidate [cell_group $record {} sizes]
        yards::write_file [file join $folder candidates $cell.lib] $candidate
        if {$cellOut} {
            yards::log "$cell left out of the library (signoff/pending)"
            continue
        }
        foreach arc $dropped {
            yards::log "$arc left out of the library (signoff/pending)"
        }
        yards::write_file [file join $folder cells $cell.lib] [cell_group $record $dropped sizes]
        incr kept
    }
    yards::write_file [file join $folder header.lib] [header $corner $sizes $maker $library $libraryName [montecarlo $records]]
    yards::write_file [file join $folder missing.txt] [join [lmap line $missingLines {string cat $line \n}] ""]
    return [dict create kept $kept leftOut [llength $missingLines] unlisted $unlisted library $library]
}

# a file where a folder must be, at the path or above it
proc yards::lvf::clear_way {path} {
    set current $path
    while {1} {
        if {[file exists $current] && ![file isdirectory $current]} {
            yards::fail "$current is in the way: write_lvf needs a folder there for $path"
        }
        set parent [file dirname $current]
        if {$parent eq $current} {
            return
        }
        set current $parent
    }
}

proc yards::lvf::replace {staging folder} {
    set old $folder.old
    file delete -force $old
    if {[file exists $folder] && [catch {file rename $folder $old} message]} {
        yards::fail "cannot move the previous library $folder aside: $message"
    }
    if {[catch {file rename $staging $folder} message]} {
        if {[file exists $old]} {
            file rename $old $folder
        }
        yards::fail "cannot move $staging to $folder: $message"
    }
    file delete -force $old
}

proc yards::lvf::default_maker {} {
    if {![info exists ::argv0] || $::argv0 eq "" || [string match tclsh* [file tail $::argv0]]
            || [file normalize $::argv0] eq [info nameofexecutable]} {
        return "an interactive tclsh"
    }
    set arguments [expr {[info exists ::argv] ? $::argv : ""}]
    return [string trim "$::argv0 $arguments"]
}

proc yards::lvf::check_maker {maker} {
    if {[string trim $maker] eq ""} {
        yards::fail "-maker needs the command that made the library"
    }
    if {[string first "*/" $maker] >= 0 || [regexp {[\x00-\x1f]} $maker]} {
        yards::fail "-maker '$maker' cannot stand in a Liberty comment: it holds */ or a control character"
    }
}

# empty keeps the name of the library kind
proc yards::lvf::check_name {name} {
    if {$name ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        yards::fail "-name '$name' is not a Liberty library name: it takes letters, digits and underscores, and begins with a letter or an underscore"
    }
}

# sample count and seed of the sigma tables, each pair with its cells when the records differ
proc yards::lvf::montecarlo {records} {
    set runs {}
    foreach record $records {
        set cell [yards::kit::short_name [dict get $record cell]]
        foreach group [dict get $record groups] {
            if {[dict get $group missing] ne "" || ![dict exists $group sigma]} {
                continue
            }
            set run "[dict get $group sigma samples] samples of seed [dict get $group sigma seed]"
            if {![dict exists $runs $run] || $cell ni [dict get $runs $run]} {
                dict lappend runs $run $cell
            }
        }
    }
    switch -- [dict size $runs] {
        0 { return "nominal only, no Monte Carlo" }
        1 { return "Monte Carlo with [lindex [dict keys $runs] 0]" }
    }
    set parts {}
    dict for {run cells} $runs {
        lappend parts "$run ([join $cells {, }])"
    }
    return "Monte Carlo records differ: [join $parts {, }]"
}

# left-out groups of a missing.txt, each with the pending row that names it now
proc yards::lvf::check_left_out {missingPath pendingPath {library extracted}} {
    if {![file isfile $missingPath]} {
        yards::fail "left-out list $missingPath not found: run yards::write_lvf first"
    }
    set rows [pending $pendingPath]
    set entries {}
    set number 0
    foreach line [split [yards::read_file $missingPath] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 4
                || ![regexp {^(\S+) (\S+) (\S+) (positive|negative) ([a-z_]+)$} [lindex $fields 0] -> cell related pin sense type]
                || [catch {yards::kit::parse_corner [lindex $fields 1]}]
                || ![regexp {^(none|[^:\s]+:\S+)$} [lindex $fields 2]]
                || [string trim [lindex $fields 3]] eq ""} {
            yards::fail "$missingPath line $number is not a left-out group (group, corner, pending row and reason, tab-separated): '$line'"
        }
        set corner [lindex $fields 1]
        lappend entries [dict create group "$cell $related $pin $sense $type" corner $corner \
            row [naming_row $rows $corner $cell $related $pin $library] reason [lindex $fields 3]]
    }
    return $entries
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

    set senses {}
    foreach group [dict get $record groups] {
        if {[dict get $group timing_type] eq "combinational"} {
            dict incr senses [dict get $group related_pin]/[dict get $group pin]
        }
    }
    set inputs [dict keys [dict filter [dict get $kit pins] script {name value} {
        expr {[dict get $value direction] eq "input"}
    }]]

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
            set outputSlew ""
            foreach group $groups {
                set last [lindex [dict get $group index_2] end]
                set maxLoad [expr {$maxLoad eq "" ? $last : min($maxLoad, $last)}]
                set last [lindex [dict get $group index_1] end]
                set outputSlew [expr {$outputSlew eq "" ? $last : min($outputSlew, $last)}]
            }
            if {$maxLoad ne ""} {
                # receivers share the kit's slew index, so the output slew is held to the least last index_1 here
                lappend lines "            max_capacitance : [format_number $maxLoad];" \
                    "            max_transition : [format_number $outputSlew];"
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
                set related [dict get $group related_pin]
                lappend lines "            internal_power () \{" \
                    "                related_pin : [quote $related];"
                # readers average or add unconditional groups of one pin pair, so each sense keeps to its side states
                if {[dict get $senses $related/$pin] > 1} {
                    if {![dict exists $group states]} {
                        yards::fail "$cell $related to $pin ([dict get $group sense]) has no side states in its record"
                    }
                    set sides [lsearch -all -inline -not -exact $inputs $related]
                    lappend lines "                when : [quote [when [dict get $group states] $sides]];"
                }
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

# side states of one power group as a Liberty condition
proc yards::lvf::when {states inputs} {
    if {[llength $states] == 0} {
        yards::fail "a power group of a non-unate pin pair has no side states"
    }
    foreach state $states {
        set known [regexp {^!?[A-Za-z_]\w*(&!?[A-Za-z_]\w*)*$} $state]
        foreach name [regexp -all -inline {[A-Za-z_]\w*} $state] {
            if {$name ni $inputs} {
                set known 0
            }
        }
        if {!$known} {
            yards::fail "side state '$state' is not a product of the side inputs [join $inputs {, }]"
        }
    }
    if {[llength $states] == 1} {
        return [lindex $states 0]
    }
    return [join [lmap state $states {string cat ( $state )}] |]
}

proc yards::lvf::header {corner sizes maker {library extracted} {name ""} {montecarlo "nominal only, no Monte Carlo"}} {
    set lib [yards::kit::record lib]
    switch -- $library {
        extracted {
            set kindName yards_${lib}__$corner
            set netlists "the extracted netlists"
        }
        plain {
            set kindName yards_plain_${lib}__$corner
            set netlists "the kit's plain netlists"
        }
        default { yards::fail "library kind '$library' is neither plain nor extracted" }
    }
    check_name $name
    if {$name eq ""} {
        set name $kindName
    }
    set run "commit [yards::study::commit], $montecarlo"
    if {[string first */ $run] >= 0 || [regexp {[\x00-\x1f]} $run]} {
        yards::fail "'$run' cannot stand in a Liberty comment: it holds */ or a control character"
    }
    set kitHeader [yards::kit::record header]
    set lines [list "/* generated by yards::write_lvf from ngspice runs of $netlists (run by $maker, merged by make lib) */" \
        "library ([quote $name]) \{" \
        "    /* $run */" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;"]
    if {[dict exists $kitHeader bus_naming_style]} {
        lappend lines "    bus_naming_style : [quote [dict get $kitHeader bus_naming_style]];"
    }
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
    foreach key $::yards::kit::defaults {
        if {[dict exists $kitHeader $key]} {
            lappend lines "    $key : [dict get $kitHeader $key];"
        }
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
