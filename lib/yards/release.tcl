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

proc yards::release::model_lines {lines} {
    return [lsearch -all -inline -regexp $lines {^model \S+ [0-9a-f]{64}$}]
}

proc yards::release::other_lines {lines} {
    return [lsearch -all -inline -not -regexp $lines {^model \S+ [0-9a-f]{64}$}]
}

# the one report line that stands for the model files
proc yards::release::models_line {count digest path} {
    return "model files $count, SHA-256 of their listing $digest, listed in $path"
}

proc yards::release::read_models_line {line} {
    if {![regexp {^model files (\d+), SHA-256 of their listing ([0-9a-f]{64}), listed in (\S+)$} $line -> count digest path]} {
        return {}
    }
    return [dict create count $count digest $digest path $path]
}

proc yards::release::shown {path} {
    set home [file normalize [yards::home]]
    set path [file normalize $path]
    if {[string first $home/ $path] == 0} {
        return [string range $path [string length $home/] end]
    }
    return $path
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

# The model files now against the report's one line. The listing that the line names gives the
# files by name, but only while it still hashes to the line's digest.
proc yards::release::model_changes {recorded lines} {
    set current [model_lines $lines]
    if {[digest $current] eq [dict get $recorded digest]} {
        return {}
    }
    set result [list "model files changed ([llength $current] now, [dict get $recorded count] in the report)"]
    set saved [file join [yards::home] [dict get $recorded path]]
    if {[file isfile $saved] && ![catch {yards::read_file $saved} text]} {
        set before [lsearch -all -inline -not -exact [split $text \n] ""]
        if {[digest $before] eq [dict get $recorded digest]} {
            lappend result {*}[changes $before $current]
        }
    }
    return $result
}

# the report's digest and listing, with its model line where the model files are folded into one
proc yards::release::read_report {path} {
    if {![file isfile $path]} {
        yards::fail "release report $path not found"
    }
    set digests {}
    set lines {}
    set models {}
    foreach line [split [yards::read_file $path] \n] {
        if {[regexp {^Digest:\s*(.*?)\s*$} $line -> value]} {
            lappend digests $value
        } elseif {[listing_line $line]} {
            lappend lines $line
        } elseif {[llength [set folded [read_models_line $line]]]} {
            lappend models $folded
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
    set result [dict create digest $value listing $lines]
    if {[llength $models] > 1} {
        yards::fail "release report $path has [llength $models] model file lines"
    }
    if {[llength $models] == 1} {
        if {[llength [model_lines $lines]]} {
            yards::fail "release report $path lists its model files both one a line and on one line"
        }
        dict set result models [lindex $models 0]
    }
    return $result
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

# The digest is always taken over the full listing, so that a report with its model files on one
# line and an older one with a line for each give the same digest for the same inputs.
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
    if {[dict exists $recorded models]} {
        set changes [changes [dict get $recorded listing] [other_lines $lines]]
        lappend changes {*}[model_changes [dict get $recorded models] $lines]
    } else {
        set changes [changes [dict get $recorded listing] $lines]
    }
    set rows [yards::lvf::pending ${-pending}]
    return [judge_digest [dict get $recorded digest] $current $rows [stale_key ${-library}] $changes]
}

proc yards::release::result_line {label text} {
    return [format "  %-20s %s" $label $text]
}

# what the release step knows itself; flows/release_results.tcl fills in the rest
proc yards::release::first_results {cells written leftOut} {
    set lines [list [result_line cells "[llength $cells]: [join $cells {, }]"]]
    if {[llength $leftOut] == 0} {
        lappend lines [result_line "timing groups" "$written written, none left out"]
    } else {
        lappend lines [result_line "timing groups" "$written written, [llength $leftOut] left out, with the reasons in write_lvf's missing.txt:"]
        foreach entry $leftOut {
            lappend lines "    [dict get $entry group]: [dict get $entry reason] (row [expr {[dict get $entry row] eq "" ? "none" : [dict get $entry row]}])"
        }
    }
    foreach label {"sign-off verdict" "kit median" "second method"} {
        lappend lines [result_line $label "not read yet, flows/release_results.tcl fills it in after make release-signoff"]
    }
    return $lines
}

# release report text
proc yards::release::report_text {fields} {
    dict with fields {}
    set modelLines [model_lines $listing]
    set shownListing [lsort [list {*}[other_lines $listing] [models_line [llength $modelLines] [digest $modelLines] [shown $models]]]]
    set lines [list "Release library [file rootname [file tail $library]]" "" "Results" {*}$results "" \
        "Command: $command" \
        "Commit: $commit" \
        "Monte Carlo: $montecarlo" \
        "Run time: $seconds s with $jobs workers, $cached of $decks decks from the cache" \
        "Library: $library, copied from $source" "" \
        "Inputs of the values (role, name, SHA-256 of the contents):" {*}$shownListing "" \
        "The digest is taken over the listing with a line for each model file, as [shown $models] holds them." \
        "Digest: $digest"]
    return "[join $lines \n]\n"
}

proc yards::release::timing_groups {library} {
    set count 0
    foreach cell [yards::liberty::groups $library cell] {
        foreach pin [yards::liberty::groups $cell pin] {
            incr count [llength [yards::liberty::groups $pin timing]]
        }
    }
    return $count
}

# copies the merged library to its committed place and writes its report
proc yards::release::cut {args} {
    variable cells
    set options [yards::options [dict create -library "" -to "" -report "" -missing "" \
        -pending [file join [yards::home] signoff pending] -command "" -commit "" -started "" -jobs 0 \
        -montecarlo "" -cells $cells -models ""] $args]
    dict with options {}
    foreach key {-library -to -report -missing -command -commit -started -montecarlo} {
        if {[dict get $options $key] eq ""} {
            yards::fail "the release step needs $key"
        }
    }
    if {![string is integer -strict ${-started}]} {
        yards::fail "-started takes clock seconds, not '${-started}'"
    }
    if {${-models} eq ""} {
        set models [yards::build_dir release models_[yards::kit::record corner].txt]
    } else {
        set models ${-models}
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
    set modelLines [model_lines $lines]
    yards::write_file $models [join [lmap line $modelLines {string cat $line \n}] ""]
    set text [report_text [dict create library $target source ${-library} command ${-command} \
        commit ${-commit} montecarlo ${-montecarlo} seconds $seconds jobs [yards::jobs ${-jobs}] \
        decks [dict get $tally decks] cached [dict get $tally cached] \
        results [first_results $names [timing_groups $library] $leftOut] \
        listing $lines models $models digest [digest $lines]]]
    yards::write_file ${-report} $text
    yards::log "release: $target, ${-report} and $models written, digest [digest $lines]"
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

# The Results section of a release report, as entries by label, each with the lines that
# follow it, and the report's lines around it
proc yards::release::read_results {path} {
    if {![file isfile $path]} {
        yards::fail "release report $path not found"
    }
    set lines [split [yards::read_file $path] \n]
    if {![regexp {^Release library yards_(.+)__([^_]+_[^_]+_[^_]+)$} [lindex $lines 0] -> lib corner]} {
        yards::fail "release report $path does not open with its title 'Release library yards_LIB__CORNER'"
    }
    set start [lsearch -exact $lines Results]
    if {$start < 0} {
        yards::fail "release report $path has no Results section"
    }
    set end [expr {$start + 1}]
    while {$end < [llength $lines] && [lindex $lines $end] ne ""} {
        incr end
    }
    set entries {}
    set label ""
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp {^  (\S.{19}) } $line -> name]} {
            set label [string trim $name]
            dict set entries $label [list $line]
        } elseif {$label ne "" && [string match "    ?*" $line]} {
            dict lappend entries $label $line
        } else {
            yards::fail "release report $path: '$line' in its Results section is no entry"
        }
    }
    foreach label {cells "timing groups"} {
        if {![dict exists $entries $label]} {
            yards::fail "release report $path has no '$label' line in its Results section"
        }
    }
    set after [lrange $lines $end end]
    foreach {pattern what} {{^Command: } "Command line" {^Inputs of the values } "Inputs section" {^Digest: } "Digest line"} {
        if {[lsearch -regexp $after $pattern] < 0} {
            yards::fail "release report $path has no $what after its Results section"
        }
    }
    if {![regexp {^  cells\s+(\d+): (.+)$} [lindex [dict get $entries cells] 0] -> count names]
            || [llength [split $names ,]] != $count} {
        yards::fail "release report $path: its cells line is not 'COUNT: CELL, CELL, ...'"
    }
    return [dict create lib $lib corner $corner entries $entries cells [lmap name [split $names ,] {string trim $name}] \
        before [lrange $lines 0 $start] after $after]
}

# report.json keeps the verdict but not the line that signoff prints, so the line is put together
# here in the form of signoff's own
proc yards::release::verdict_line {data path} {
    foreach key {name verdict checks} {
        if {![dict exists $data $key]} {
            yards::fail "$path has no $key"
        }
    }
    set verdict [dict get $data verdict]
    if {$verdict ni {PASS OPEN PARTIAL FAIL}} {
        yards::fail "$path gives the verdict '$verdict'"
    }
    set groups [dict create failed {} open {} "not applicable" {} "not run" {}]
    set passed 0
    dict for {name check} [dict get $data checks] {
        if {[catch {dict get $check status} status]} {
            yards::fail "$path: check $name has no status"
        }
        switch -- $status {
            pass { incr passed }
            fail - error { dict lappend groups failed $name }
            open { dict lappend groups open $name }
            n/a { dict lappend groups "not applicable" $name }
            default { yards::fail "$path: check $name has the status '$status'" }
        }
    }
    if {[dict exists $data not_run]} {
        dict set groups "not run" [dict get $data not_run]
    }
    set parts [list "$passed passed"]
    if {$verdict eq "FAIL" && $passed == 0 && [llength [dict get $groups failed]] == 0} {
        set parts [list "0 passed, and a run that judges nothing fails"]
    }
    dict for {words names} $groups {
        if {[llength $names]} {
            lappend parts "$words: [join $names {, }]"
        }
    }
    return "SIGNOFF $verdict [dict get $data name][expr {$verdict eq "PASS" ? "" : " (not signed off)"}]: [join $parts {; }]"
}

# verdict line and kit median of the release sign-off, which must have judged the library as it stands
proc yards::release::signoff_results {path key library root} {
    if {![file isfile $path]} {
        yards::fail "sign-off report $path not found: run make release-signoff first"
    }
    if {[catch {json::json2dict [yards::read_file $path]} data]} {
        yards::fail "sign-off report $path cannot be read: $data"
    }
    set line [verdict_line $data $path]
    set figure [yards::shipped::figure $data $path $key]
    if {![dict exists $data inputs]} {
        yards::fail "$path lists no inputs, so the library it judged is unknown"
    }
    set hash ""
    dict for {name value} [dict get $data inputs] {
        if {[file normalize [file join $root $name]] eq [file normalize [file join $root $library]]} {
            set hash $value
        }
    }
    if {$hash eq ""} {
        yards::fail "$path does not list $library among its inputs, so the sign-off judged another library"
    }
    if {![file isfile [file join $root $library]]} {
        yards::fail "release library $library not found"
    }
    if {[sha2::sha256 -hex -filename [file join $root $library]] ne $hash} {
        yards::fail "$library has changed since the sign-off judged it ($path)"
    }
    return [dict create line $line figure $figure]
}

# Second-method ratios of every class over the records of the report's cells. Each record's own
# summary must count the same entries, so that a record cut short is caught.
proc yards::release::second_method_results {folder cells corner} {
    set ratios {}
    set unjudged {}
    set paths {}
    set records {}
    foreach cell $cells {
        set path [file join $folder [yards::kit::full_name $cell].json]
        if {![file isfile $path]} {
            yards::fail "no characterisation record of $cell at $path"
        }
        set record [yards::lvf::read_record $path]
        lappend paths $path
        lappend records $record
        if {[dict get $record corner] ne $corner} {
            yards::fail "$path is a record of [dict get $record corner], not $corner"
        }
        foreach key {judged samples} {
            if {![dict exists $record checks second_method $key]} {
                yards::fail "$path has no checks.second_method.$key"
            }
        }
        set summary [dict get $record checks second_method]
        if {![string is boolean -strict [dict get $summary judged]] || ![string is integer -strict [dict get $summary samples]]} {
            yards::fail "$path: checks.second_method gives judged '[dict get $summary judged]' and samples '[dict get $summary samples]'"
        }
        if {![dict get $summary judged]} {
            lappend unjudged $cell [dict get $summary samples]
            continue
        }
        set counts {}
        foreach group [dict get $record groups] {
            if {[catch {dict get $group missing} missing] || $missing ne "" || ![dict exists $group sigma]} {
                continue
            }
            set arc "[dict get $group related_pin] to [dict get $group pin] ([dict get $group timing_sense], [dict get $group timing_type])"
            if {![dict exists $group sigma check ratio] || [dict size [dict get $group sigma check ratio]] == 0} {
                yards::fail "$path: $arc has sigma tables but no sigma.check.ratio"
            }
            dict for {name ratio} [dict get $group sigma check ratio] {
                if {![string is double -strict $ratio] || $ratio <= 0} {
                    yards::fail "$path: $arc gives the $name ratio '$ratio'"
                }
                dict lappend ratios $name $ratio
                dict incr counts $name
            }
        }
        set classes [expr {[dict exists $summary classes] ? [dict get $summary classes] : {}}]
        foreach name [lsort -unique [concat [dict keys $classes] [dict keys $counts]]] {
            set summed [expr {[dict exists $classes $name entries] ? [dict get $classes $name entries] : 0}]
            set found [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
            if {$summed != $found} {
                yards::fail "$path: checks.second_method counts $summed $name entries, its groups hold $found"
            }
        }
    }
    set classes {}
    dict for {name list} $ratios {
        set outside 0
        foreach ratio $list {
            if {[yards::mc::judge_ratio $ratio] ne ""} {
                incr outside
            }
        }
        dict set classes $name [dict create entries [llength $list] median [yards::study::median $list] \
            least [tcl::mathfunc::min {*}$list] greatest [tcl::mathfunc::max {*}$list] outside $outside]
    }
    return [dict create classes $classes unjudged $unjudged kind [yards::lvf::library_kind $paths $records]]
}

# fills the Results section of the report that the release step wrote
proc yards::release::fill_results {args} {
    set options [yards::options [dict create -report "" -signoff "" -records "" -root ""] $args]
    dict with options {}
    foreach key {-report -signoff -records} {
        if {[dict get $options $key] eq ""} {
            yards::fail "fill_results needs $key"
        }
    }
    set root [expr {${-root} eq "" ? [yards::home] : ${-root}}]
    set report [read_results ${-report}]
    set corner [dict get $report corner]
    set library ""
    foreach line [dict get $report after] {
        regexp {^Library: (\S+), copied from } $line -> library
    }
    if {$library eq ""} {
        yards::fail "release report ${-report} has no Library line"
    }
    set second [second_method_results ${-records} [dict get $report cells] $corner]
    set key kit_median_error_${corner}_[dict get $second kind]_pct
    set signoff [signoff_results ${-signoff} $key $library $root]

    set lines [concat [dict get $report entries cells] [dict get $report entries "timing groups"]]
    lappend lines [result_line "sign-off verdict" [dict get $signoff line]] \
        [result_line "kit median" [format "%.2f %% against the shipped tables, the sign-off's %s in %s" \
            [dict get $signoff figure] $key ${-signoff}]] \
        [result_line "second method" "committed sigma over the root sum of squares at each group's check point, from ${-records}, 0.8 to 1.25 allowed"] \
        [format "    %-18s %8s %8s %8s %8s %8s" class entries median least greatest outside]
    dict for {name figures} [dict get $second classes] {
        dict with figures {}
        lappend lines [format "    %-18s %8d %8.3f %8.3f %8.3f %8d" $name $entries $median $least $greatest $outside]
    }
    foreach {cell samples} [dict get $second unjudged] {
        lappend lines [format "    %-18s not judged, %d samples" $cell $samples]
    }
    set text "[join [concat [dict get $report before] $lines [dict get $report after]] \n]"
    yards::write_file ${-report} $text
    return $lines
}
