namespace eval yards::release {
    variable cells {o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8 inv_1 nand2_1}
    # characterisation and estimator code, whose every change can move a released value
    variable code {characterize montecarlo sigma decks grid pins arcs}
}

# digest inputs: role, name in the listing, path on this machine
proc yards::release::inputs {cells {root ""}} {
    variable code
    if {$root eq ""} {
        set root [yards::home]
    }
    set result {}
    set templates [lsort [glob -nocomplain -types f -directory [file join $root templates] *]]
    if {[llength $templates] == 0} {
        yards::fail "no deck template in [file join $root templates]"
    }
    foreach path $templates {
        lappend result [list template templates/[file tail $path] $path]
    }
    foreach name $code {
        lappend result [list code lib/yards/$name.tcl [file join $root lib yards $name.tcl]]
    }
    if {[llength $cells] == 0} {
        yards::fail "no release cell to take netlists from"
    }
    foreach cell $cells {
        set file [yards::kit::full_name $cell].$::yards::state(style).spice
        lappend result [list netlist build/extract/$file [yards::build_dir extract $file]]
    }

    # model files by their place under PDK_ROOT, so that a kit installed elsewhere hashes alike
    set pdkRoot [file normalize [yards::kit::record pdk_root]]
    set models {}
    foreach section [list [yards::kit::record section] [yards::kit::record mm_section]] {
        lappend models {*}[yards::runner::model_files [yards::kit::record models] $section]
    }
    foreach path [lsort -unique [lmap path $models {file normalize $path}]] {
        if {[string first $pdkRoot/ $path] != 0} {
            yards::fail "model file $path lies outside PDK_ROOT ($pdkRoot)"
        }
        lappend result [list model "\$PDK_ROOT/[string range $path [string length $pdkRoot/] end]" $path]
    }
    return $result
}

# one line a file: role, name and SHA-256 of its contents, sorted
proc yards::release::listing {inputs} {
    set paths {}
    foreach input $inputs {
        lassign $input role name path
        if {![file isfile $path] || ![file readable $path]} {
            yards::fail "digest input $name is missing at $path"
        }
        lappend paths $path
    }
    if {[catch {exec sha256sum {*}$paths} output]} {
        yards::fail "sha256sum could not hash the release inputs: $output"
    }
    set hashes [split [string trim $output] \n]
    if {[llength $hashes] != [llength $paths]} {
        yards::fail "sha256sum gave [llength $hashes] hashes for [llength $paths] release inputs"
    }
    set lines {}
    foreach input $inputs line $hashes {
        lassign $input role name path
        if {![regexp {^([0-9a-f]{64}) [ *](.*)$} $line -> hash printed] || $printed ne $path} {
            yards::fail "sha256sum line '$line' is not the hash of $path"
        }
        lappend lines "$role $name $hash"
    }
    return [lsort $lines]
}

proc yards::release::digest {lines} {
    return [yards::runner::digest "[join $lines \n]\n"]
}

proc yards::release::listing_line {line} {
    return [regexp {^(template|code|netlist|model) \S+ [0-9a-f]{64}$} $line]
}

# files named differently in two listings
proc yards::release::changes {before after} {
    set old {}
    set new {}
    foreach line $before {
        dict set old [lrange $line 0 1] [lindex $line 2]
    }
    foreach line $after {
        dict set new [lrange $line 0 1] [lindex $line 2]
    }
    set result {}
    dict for {key hash} $new {
        if {![dict exists $old $key]} {
            lappend result "[lindex $key 1] added"
        } elseif {[dict get $old $key] ne $hash} {
            lappend result "[lindex $key 1] changed"
        }
    }
    dict for {key hash} $old {
        if {![dict exists $new $key]} {
            lappend result "[lindex $key 1] removed"
        }
    }
    return $result
}

# the report's digest and listing
proc yards::release::read_report {path} {
    if {![file isfile $path]} {
        yards::fail "release report $path not found"
    }
    set digests {}
    set lines {}
    foreach line [split [yards::read_file $path] \n] {
        if {[regexp {^Digest:\s*(.*?)\s*$} $line -> value]} {
            lappend digests $value
        } elseif {[listing_line $line]} {
            lappend lines $line
        }
    }
    if {[llength $digests] == 0} {
        yards::fail "release report $path has no digest line"
    }
    if {[llength $digests] > 1} {
        yards::fail "release report $path has [llength $digests] digest lines"
    }
    set value [lindex $digests 0]
    if {![regexp {^[0-9a-f]{64}$} $value]} {
        yards::fail "release report $path: digest '$value' is not 64 hexadecimal digits"
    }
    return [dict create digest $value listing $lines]
}

# pending row that lists a release library as stale
proc yards::release::stale_key {library} {
    return statement:release_library/[file rootname [file tail $library]]/stale
}

proc yards::release::stale_form {key recorded current} {
    return "$key  report $recorded inputs $current REASON"
}

# The digest of the inputs now against the report's. A difference passes only with the stale
# row naming both digests, and a stale row on a library that is current fails, so that it is removed.
proc yards::release::judge_digest {recorded current rows key {changes {}}} {
    set standing [lsearch -all -inline -index 0 -exact $rows $key]
    if {[llength $standing] > 1} {
        yards::fail "[llength $standing] pending rows $key: one at most"
    }
    if {$recorded eq $current} {
        if {[llength $standing]} {
            yards::fail "pending row $key stands, but the inputs give the report's digest $current: remove the row"
        }
        return "digest $current, as in the report"
    }
    set what [expr {[llength $changes] ? " ([join $changes {, }])" : ""}]
    if {[llength $standing] == 0} {
        yards::fail "the inputs of the release library have changed since its report$what: digest $current against the report's $recorded. Rebuild it with make qa, or list it as stale with the pending row '[stale_form $key $recorded $current]'"
    }
    set reason [lindex $standing 0 1]
    if {![regexp {^report ([0-9a-f]{64}) inputs ([0-9a-f]{64})(\s|$)} $reason -> rowRecorded rowCurrent]} {
        yards::fail "pending row $key must give both digests as 'report DIGEST inputs DIGEST', not '$reason'"
    }
    if {$rowRecorded ne $recorded || $rowCurrent ne $current} {
        yards::fail "pending row $key names report $rowRecorded and inputs $rowCurrent, but the report holds $recorded and the inputs give $current$what"
    }
    return "stale and listed by $key: digest $current against the report's $recorded$what"
}

proc yards::release::check_digest {args} {
    variable cells
    set options [yards::options [dict create -library "" -report "" -pending [file join [yards::home] signoff pending] \
        -cells $cells -root ""] $args]
    dict with options {}
    foreach key {-library -report} {
        if {[dict get $options $key] eq ""} {
            yards::fail "check_digest needs $key"
        }
    }
    set recorded [read_report ${-report}]
    set lines [listing [inputs ${-cells} ${-root}]]
    set current [digest $lines]
    set rows [yards::lvf::pending ${-pending}]
    return [judge_digest [dict get $recorded digest] $current $rows [stale_key ${-library}] \
        [changes [dict get $recorded listing] $lines]]
}

# release report text
proc yards::release::report_text {fields} {
    dict with fields {}
    set lines [list "Release library [file rootname [file tail $library]]" "" \
        "Command: $command" \
        "Commit: $commit" \
        "Monte Carlo: $montecarlo" \
        "Run time: $seconds s with $jobs workers, $cached of $decks decks from the cache" \
        "Library: $library, copied from $source" \
        "Cells: [join $cells {, }]"]
    if {[llength $leftOut] == 0} {
        lappend lines "Left out: none"
    } else {
        lappend lines "Left out, with the reasons in write_lvf's missing.txt:"
        foreach entry $leftOut {
            lappend lines "  [dict get $entry group]: [dict get $entry reason] (row [expr {[dict get $entry row] eq "" ? "none" : [dict get $entry row]}])"
        }
    }
    lappend lines "" "Inputs of the values (role, name, SHA-256 of the contents):" {*}$listing "" "Digest: $digest"
    return "[join $lines \n]\n"
}

# copies the merged library to its committed place and writes its report
proc yards::release::cut {args} {
    variable cells
    set options [yards::options [dict create -library "" -to "" -report "" -missing "" \
        -pending [file join [yards::home] signoff pending] -command "" -commit "" -started "" -jobs 0 \
        -montecarlo "" -cells $cells] $args]
    dict with options {}
    foreach key {-library -to -report -missing -command -commit -started -montecarlo} {
        if {[dict get $options $key] eq ""} {
            yards::fail "the release step needs $key"
        }
    }
    if {![string is integer -strict ${-started}]} {
        yards::fail "-started takes clock seconds, not '${-started}'"
    }
    yards::merge::check ${-library}
    set library [yards::liberty::read_library ${-library}]
    set names [lmap cell [yards::liberty::groups $library cell] {yards::kit::short_name [lindex [dict get $cell args] 0]}]
    if {[llength $names] == 0} {
        yards::fail "${-library} holds no cell"
    }
    set leftOut [yards::lvf::check_left_out ${-missing} ${-pending}]
    set lines [listing [inputs ${-cells}]]
    set seconds [expr {[clock seconds] - ${-started}}]
    set target [file join ${-to} [file tail ${-library}]]
    file mkdir ${-to}
    file copy -force ${-library} $target.part
    file rename -force $target.part $target
    set tally $::yards::runner::tally
    set text [report_text [dict create library $target source ${-library} command ${-command} \
        commit ${-commit} montecarlo ${-montecarlo} seconds $seconds jobs [yards::jobs ${-jobs}] \
        decks [dict get $tally decks] cached [dict get $tally cached] cells $names leftOut $leftOut \
        listing $lines digest [digest $lines]]]
    yards::write_file ${-report} $text
    yards::log "release: $target and ${-report} written, digest [digest $lines]"
    return $text
}

# sigma entry of every arc class of every timing group, at the point that montecarlo's
# check_point picks from the table's own index
proc yards::release::sigma_entries {path} {
    if {[catch {yards::liberty::read_library $path} library]} {
        yards::fail "$path cannot be read as a library: $library"
    }
    set entries {}
    foreach cell [yards::liberty::groups $library cell] {
        set full [lindex [dict get $cell args] 0]
        set short [yards::kit::short_name $full]
        foreach pin [yards::liberty::groups $cell pin] {
            set pinName [lindex [dict get $pin args] 0]
            foreach timing [yards::liberty::groups $pin timing] {
                set related [string trim [yards::liberty::attr $timing related_pin ""] \"]
                set sense [yards::liberty::attr $timing timing_sense ""]
                set type [yards::liberty::attr $timing timing_type combinational]
                set arc "$short $related to $pinName ($sense, $type)"
                if {$related eq "" || $sense eq ""} {
                    yards::fail "$arc: a timing group without related_pin or timing_sense"
                }
                if {[yards::liberty::attr $timing when ""] ne ""} {
                    yards::fail "$arc: a timing group with a when, whose side states this check does not read"
                }
                set names [yards::char::group_tables [dict create timing_type $type]]
                set point ""
                set sigma {}
                foreach name $names {
                    set tables [yards::liberty::groups $timing ocv_sigma_$name]
                    if {[llength $tables] == 0} {
                        yards::fail "$arc has no ocv_sigma_$name table"
                    }
                    if {[llength $tables] > 1} {
                        yards::fail "$arc has [llength $tables] ocv_sigma_$name tables"
                    }
                    if {[catch {yards::liberty::table [lindex $tables 0]} table]} {
                        yards::fail "$arc ocv_sigma_$name: $table"
                    }
                    set index1 [dict get $table index_1]
                    set index2 [dict get $table index_2]
                    if {[llength $index1] == 0 || [llength $index2] == 0 || [llength $index1] != [llength [dict get $table values]]} {
                        yards::fail "$arc ocv_sigma_$name is not a table over slew and load"
                    }
                    set here [yards::mc::check_point [dict create kit_index_1 $index1 kit_index_2 $index2]]
                    if {$point eq ""} {
                        set point $here
                    } elseif {$here ne $point} {
                        yards::fail "$arc: the sigma tables of one group lie on different indexes"
                    }
                    set i [lsearch -exact $index1 [lindex $here 0]]
                    set j [lsearch -exact $index2 [lindex $here 1]]
                    set value [lindex [dict get $table values] $i $j]
                    if {![string is double -strict $value] || $value <= 0} {
                        yards::fail "$arc ocv_sigma_$name: entry '$value' at slew [lindex $here 0], load [lindex $here 1] is not a positive number"
                    }
                    dict set sigma $name $value
                }
                lappend entries [dict create cell $full short $short related_pin $related pin $pinName \
                    timing_sense $sense timing_type $type arc $arc slew [lindex $point 0] load [lindex $point 1] sigma $sigma]
            }
        }
    }
    if {[llength $entries] == 0} {
        yards::fail "$path holds no timing group"
    }
    return $entries
}

# committed sigma over the root sum of squares, judged as the characterisation judges it
proc yards::release::sigma_verdict {committed rss} {
    set ratio [yards::mc::ratio $committed $rss]
    return [list $ratio [yards::mc::judge_ratio $ratio]]
}

proc yards::release::sigma_check {library args} {
    set options [yards::options [dict create -netlists [yards::build_dir extract] -jobs 0 -launcher "" \
        -cells ""] $args]
    dict with options {}
    set entries [sigma_entries $library]
    if {${-cells} ne ""} {
        set wanted [lmap cell ${-cells} {yards::kit::short_name [yards::kit::full_name $cell]}]
        set entries [lmap entry $entries {expr {[dict get $entry short] in $wanted ? $entry : [continue]}}]
        set present [lmap entry $entries {dict get $entry short}]
        foreach cell $wanted {
            if {$cell ni $present} {
                yards::fail "$library has no timing group of $cell"
            }
        }
    }
    return [second_method $entries ${-netlists} ${-jobs} ${-launcher}]
}

# At each group's check point, the slowest side state of a nominal run of every state, then each
# device threshold moved by plus and minus one sigma in that state.
proc yards::release::second_method {entries netlists jobs launcher} {

    # library groups matched to the kit's arcs
    set work {}
    set points {}
    set matched {}
    set matchedEntries {}
    foreach entry $entries {
        set full [dict get $entry cell]
        if {![dict exists $work $full]} {
            set netlist [file join $netlists $full.$::yards::state(style).spice]
            if {![file exists $netlist]} {
                yards::fail "no $::yards::state(style) netlist for [dict get $entry short] at $netlist: run yards::extract first"
            }
            dict set work $full [yards::char::prepare $full $netlist]
        }
        set groupIndex 0
        set found ""
        foreach group [dict get $work $full groups] {
            if {[dict get $group related_pin] eq [dict get $entry related_pin] && [dict get $group pin] eq [dict get $entry pin]
                    && [dict get $group timing_sense] eq [dict get $entry timing_sense]
                    && [dict get $group timing_type] eq [dict get $entry timing_type]} {
                set found $groupIndex
                break
            }
            incr groupIndex
        }
        if {$found eq ""} {
            yards::fail "[dict get $entry arc]: the kit cell's function gives no such arc"
        }
        set name [dict get [lindex [dict get $work $full groups] $found] name]
        if {[dict exists $matched $full $name]} {
            yards::fail "[dict get $entry arc]: two timing groups of the library for one arc"
        }
        dict set matched $full $name 1
        dict set entry group_index $found
        lappend matchedEntries $entry
        dict set points $full $name [list [list [dict get $entry slew] [dict get $entry load] "" ""]]
    }
    set entries $matchedEntries

    # every side state at each check point, at the step that the point accepts
    set work [yards::char::simulate $work [yards::char::requests_for $work $points ""] $jobs $launcher release]
    set corners {}
    foreach entry $entries {
        lassign [entry_point $work $entry] full state groupIndex group slew load
        if {[dict get [yards::char::slowest $state $group $slew $load] failed] eq ""} {
            dict set corners $full [dict get $group name] [list $slew $load]
        }
    }
    lassign [yards::char::accept_steps $work $corners $jobs $launcher] work steps
    set nominals [yards::mc::nominal_draws $work $jobs $launcher]

    # one sigma each way for every device, in the slowest states
    set devicesOf {}
    set blocksOf {}
    set failures {}
    set kept {}
    foreach entry $entries {
        lassign [entry_point $work $entry] full state groupIndex group slew load
        if {[catch {yards::mc::items_of $state $groupIndex $group $slew $load} items]} {
            lappend failures "[dict get $entry arc]: $items"
            continue
        }
        set outcome [dict get $steps $full [dict get $group name]]
        if {[lindex $outcome 0] ne "accept"} {
            lappend failures "[dict get $entry arc]: [lindex $outcome 1]"
            continue
        }
        if {![dict exists $devicesOf $full]} {
            dict set devicesOf $full [yards::mc::devices [dict get $state netlist]]
            dict set blocksOf $full {}
        }
        foreach item $items {
            lassign $item itemGroup stateIndex itemSlew itemLoad tmax stretch
            set side [lindex [dict get $group states] $stateIndex]
            dict lappend blocksOf $full {*}[yards::mc::offset_blocks $full $group $side $slew $load $tmax $stretch \
                $groupIndex.$stateIndex [dict get $devicesOf $full] [dict get $nominals $full]]
        }
        lappend kept $entry
    }
    set total 0
    dict for {full blocks} $blocksOf {
        incr total [llength $blocks]
    }
    set decks {}
    set deckCells {}
    if {$total > 0} {
        set size [yards::char::deck_size $total [yards::jobs $jobs]]
        dict for {full blocks} $blocksOf {
            set short [dict get $work $full short]
            set frame [yards::char::deck_frame $full [dict get $work $full netlist]]
            set ranges [yards::char::chunks [llength $blocks] $size]
            set part 0
            foreach range $ranges {
                dict set frame POINTS [join [lrange $blocks {*}$range] \n\n]
                dict set frame PASS "threshold offsets of one sigma, part [expr {$part + 1}] of [llength $ranges]"
                set name $short.release_offset.$part
                lappend decks [yards::decks::make $name nominal.sp $frame [list [dict get $work $full netlist]]]
                dict lappend deckCells $full $name
                incr part
            }
        }
    }
    set results {}
    if {[llength $decks] > 0} {
        set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "release threshold offset decks"]
    }

    # committed sigma against the root sum of squares
    set rows {}
    foreach entry $kept {
        lassign [entry_point $work $entry] full state groupIndex group slew load
        set cellResults {}
        foreach name [dict get $deckCells $full] {
            set cellResults [dict merge $cellResults [dict get $results $name]]
        }
        set nominal [yards::char::slowest $state $group $slew $load]
        set devices [dict get $devicesOf $full]
        dict for {name committed} [dict get $entry sigma] {
            set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
            set stateIndex [dict get $nominal state_$edge]
            set failed [catch {
                set plus {}
                set minus {}
                for {set index 0} {$index < [llength $devices]} {incr index} {
                    lappend plus [yards::mc::offset_value $cellResults kp$index.$groupIndex.$stateIndex $full $group $slew $load $nominal $name]
                    lappend minus [yards::mc::offset_value $cellResults km$index.$groupIndex.$stateIndex $full $group $slew $load $nominal $name]
                }
                set rss [yards::sigma::central_rss $plus $minus]
                lassign [sigma_verdict $committed $rss] ratio verdict
            } message]
            if {$failed} {
                lappend failures "[dict get $entry arc] $name: $message"
                continue
            }
            lappend rows [dict create arc [dict get $entry arc] table $name slew $slew load $load \
                state [yards::arcs::when [lindex [dict get $group states] $stateIndex]] \
                committed $committed rss $rss ratio $ratio verdict $verdict \
                nominal [dict get $nominal $name] plus $plus minus $minus]
        }
    }
    return [dict create rows $rows failures $failures devices [dict map {full devices} $devicesOf {llength $devices}]]
}

# cell, characterisation state, group index, group, slew and load of a sigma entry
proc yards::release::entry_point {work entry} {
    set full [dict get $entry cell]
    set state [dict get $work $full]
    set groupIndex [dict get $entry group_index]
    return [list $full $state $groupIndex [lindex [dict get $state groups] $groupIndex] \
        [dict get $entry slew] [dict get $entry load]]
}

proc yards::release::sigma_text {result} {
    set lines [list [format "%-44s %-16s %8s %9s %-14s %10s %10s %7s  %s" arc table slew_ns load_pf state \
        committed_ps rss_ps ratio verdict]]
    set missed 0
    foreach row [dict get $result rows] {
        dict with row {}
        set word [expr {$verdict eq "" ? "pass" : "miss: $verdict"}]
        if {$verdict ne ""} {
            incr missed
        }
        lappend lines [format "%-44s %-16s %8.4g %9.4g %-14s %10.3f %10.3f %7.3f  %s" $arc $table $slew $load \
            [expr {$state eq "" ? "-" : $state}] [expr {$committed * 1000}] [expr {$rss * 1000}] $ratio $word]
    }
    foreach failure [dict get $result failures] {
        lappend lines "failed: $failure"
    }
    lappend lines "sigma second method: [llength [dict get $result rows]] entries, $missed outside 0.8 to 1.25, [llength [dict get $result failures]] failed to run"
    return [join $lines \n]
}
