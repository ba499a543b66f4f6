namespace eval yards::findings {
    # second-method ratios inside the check's 0.8 to 1.25 that are still worth a look
    variable ratio_low 0.9
    variable ratio_high 1.11
    # estimator and draws checks: a figure further from 1 than this share of its band
    variable band_share 0.5
    variable cell_median_pct 10.0

    variable sources {
        left_out "Left-out groups and pending rows"
        shipped "Shipped comparison"
        montecarlo "Monte Carlo checks"
        defect "Defect screen"
        step "Step test and side-state screening"
        extraction "Extraction"
    }
    variable shipped_sections {
        tables "Findings: tables with entries beyond 10 %"
        pins "Findings on pin capacitance, leakage and internal power, beyond 10 %"
    }
}

proc yards::report_findings {args} {
    set spec [dict create -corner "" -pending [file join [yards::home] signoff pending] -missing "" -records "" \
        -shipped [yards::build_dir qa shipped.txt] -defect "" -extract [yards::build_dir extract] \
        -style [file join [yards::home] reports extraction_style.txt]]
    if {$args eq "-help"} {
        return [yards::options $spec -help]
    }
    if {[llength $args] == 0 || [string index [lindex $args 0] 0] eq "-"} {
        yards::fail "report_findings needs the report's path first, then its options"
    }
    set path [lindex $args 0]
    set options [yards::options $spec [lrange $args 1 end]]
    dict with options {}
    if {${-corner} eq ""} {
        set -corner [yards::kit::record corner]
    }
    if {${-missing} eq ""} {
        set -missing [yards::build_dir lib ${-corner} missing.txt]
    }
    if {${-records} eq ""} {
        set -records [yards::build_dir char ${-corner}]
    }
    if {${-defect} eq ""} {
        set -defect [lsort [glob -nocomplain -directory [yards::build_dir defect] */*/screen.txt]]
        if {[llength ${-defect}] == 0} {
            yards::fail "no defect screen under [yards::build_dir defect]: run yards::defect_screen first, or name its report with -defect"
        }
    }

    set records [yards::findings::read_records ${-records}]
    set found [dict create \
        left_out [yards::findings::left_out ${-missing} ${-pending}] \
        shipped [yards::findings::shipped ${-shipped}] \
        montecarlo [yards::findings::montecarlo $records] \
        defect [concat {*}[lmap report ${-defect} {yards::findings::defect $report}]] \
        step [yards::findings::step $records] \
        extraction [yards::findings::extraction ${-extract} ${-style}]]

    set inputs [list pending ${-pending} missing ${-missing} records ${-records} shipped ${-shipped}]
    foreach report ${-defect} {
        lappend inputs defect $report
    }
    lappend inputs extraction [file join ${-extract} CELL.extract.json] style ${-style}
    set command [string trim "yards::report_findings $path [lrange $args 1 end]"]
    yards::write_file $path [yards::findings::text $found ${-corner} $command [yards::study::commit] $inputs]
    set counts [lmap {source title} $::yards::findings::sources {llength [dict get $found $source]}]
    yards::log "findings in $path: [join $counts { + }] by source"
    return $path
}

proc yards::findings::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc yards::findings::finding {subject figure line cause command weight} {
    return [dict create subject $subject figure $figure line $line cause $cause command $command weight $weight]
}

# worst first; equal weights keep their order
proc yards::findings::worst_first {findings} {
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a weight] < [dict get $b weight] ? -1 : [dict get $a weight] > [dict get $b weight] ? 1 : 0}
    }}} $findings]
}

proc yards::findings::text {found corner command commit inputs} {
    variable sources
    set lines [list "Findings at $corner" "" "Made by: $command at commit $commit." \
        "Nothing was simulated for this report. Every figure is read from the inputs below." "" "Inputs:"]
    foreach {role path} $inputs {
        lappend lines [format "  %-11s %s" $role [yards::relative_path $path [yards::home]]]
    }
    lappend lines "" "Findings per source:"
    foreach {source title} $sources {
        lappend lines [format "  %-36s %d" $title [llength [dict get $found $source]]]
    }
    foreach {source title} $sources {
        set list [dict get $found $source]
        lappend lines "" "$title ([llength $list])"
        if {[llength $list] == 0} {
            lappend lines "  none"
            continue
        }
        foreach item [worst_first $list] {
            lappend lines "  [dict get $item subject]" \
                "      measured: [dict get $item figure]" \
                "      held to: [dict get $item line]" \
                "      likely cause: [dict get $item cause]" \
                "      made by: [dict get $item command]"
        }
    }
    return "[join $lines \n]\n"
}

# left-out groups and pending rows
proc yards::findings::left_out {missingPath pendingPath} {
    set findings {}
    set text [yards::read_file $missingPath]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            yards::fail "$missingPath line $number is not a group, corner, row and reason: '$line'"
        }
        lassign $fields name corner key reason
        set held [expr {$key eq "none" ? "no pending row names it" : "pending row $key"}]
        set cause [expr {[string match "no tables:*" $reason] ? "its measurement failed, so it has no tables" : "kept out by its pending row"}]
        lappend findings [finding "$name at $corner, left out of the library" $reason $held $cause \
            "yards::write_lvf ([yards::relative_path $missingPath [yards::home]])" [expr {-$number}]]
    }
    set index 0
    foreach row [yards::lvf::pending $pendingPath] {
        lassign $row key reason
        incr index
        lappend findings [finding "pending row $key" $reason "signoff/pending, open until met" [row_cause $key $reason] \
            "signoff/pending" [expr {-1000000 - $index}]]
    }
    return $findings
}

proc yards::findings::row_cause {key reason} {
    if {[string match "tool:*" $reason]} {
        return "the sign-off command cannot serve this item"
    }
    if {[string match */stale $key]} {
        return "inputs of the release library changed after it was cut"
    }
    if {[yards::lvf::row_target $key] ne ""} {
        return "its model misses, so the library leaves it out"
    }
    if {[string match statement:* $key]} {
        return "not built yet"
    }
    return "a project row"
}

# shipped comparison: tables beyond 10 % grouped by cause and cell, cells whose median is beyond
proc yards::findings::shipped {path} {
    variable shipped_sections
    variable cell_median_pct
    set text [yards::read_file $path]
    if {![regexp -line {^Made by: (.*) at commit (.+?)\.?$} $text -> command commit]} {
        yards::fail "$path has no 'Made by:' line"
    }
    set source "$command ([yards::relative_path $path [yards::home]], commit $commit)"
    set findings {}

    # cell medians
    set rows [section $path $text "Median error by cell, percent"]
    if {[lindex [regexp -all -inline {\S+} [lindex $rows 1]] 0] ne "cell"} {
        yards::fail "$path: the cell median section has no column line"
    }
    foreach row [lrange $rows 2 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {$fields eq "none"} {
            continue
        }
        if {[llength $fields] ni {4 7}} {
            yards::fail "$path: cannot read the cell median line '$row'"
        }
        foreach {label offset} {extracted 1 plain 4} {
            if {$offset + 2 >= [llength $fields]} {
                continue
            }
            lassign [lrange $fields $offset [expr {$offset + 2}]] entries absolute signed
            if {$entries eq "-" && $absolute eq "-" && $signed eq "-"} {
                continue
            }
            if {![string is integer -strict $entries] || ![string is double -strict $absolute] || ![string is double -strict $signed]} {
                yards::fail "$path: cannot read the cell median line '$row'"
            }
            if {$absolute > $cell_median_pct} {
                lappend findings [finding "$label [lindex $fields 0], median over $entries entries" \
                    "median |error| $absolute %, signed $signed %" "$cell_median_pct % against the kit (the target of the statement of work)" \
                    "the causes of its tables in this section" $source $absolute]
            }
        }
    }

    # tables beyond, grouped by cause and cell, each group with its worst table
    foreach {key heading} $shipped_sections {
        set groups {}
        set lines [section $path $text $heading]
        set entries [lrange $lines 1 end]
        if {[llength $entries] == 1 && [string trim [lindex $entries 0]] eq "none"} {
            continue
        }
        if {[llength $entries] % 2} {
            yards::fail "$path: the section '$heading' has a finding without its cause line"
        }
        foreach {first second} $entries {
            if {![regexp {^  (extracted|plain) (\S+) (.+): ((?:own |\d+ of \d+ entries).*)$} $first -> side cell table measured]} {
                yards::fail "$path: cannot read the finding '$first'"
            }
            if {![regexp {^      ([^:]+): (.*)$} $second -> cause detail]} {
                yards::fail "$path: cannot read the cause line '$second'"
            }
            if {![regexp {(?:worst|error) ([+-]?[0-9.]+) %} $measured -> error] || ![string is double -strict $error]} {
                yards::fail "$path: no error in percent in '$first'"
            }
            dict lappend groups [list $side $cell $cause] [list [expr {abs($error)}] $table $measured $detail]
        }
        dict for {key members} $groups {
            lassign $key side cell cause
            set worst [lindex [lsort -real -decreasing -index 0 $members] 0]
            lassign $worst magnitude table measured detail
            set count [llength $members]
            lappend findings [finding "$side $cell, $count [expr {$count == 1 ? "table" : "tables"}] of one cause, worst $table" \
                $measured "10 % per entry against the kit" "$cause ($detail)" $source $magnitude]
        }
    }
    return $findings
}

# lines of a report section from its heading to the next blank line; a missing one fails
proc yards::findings::section {path text heading} {
    set lines [split $text \n]
    set start -1
    set index 0
    foreach line $lines {
        if {[string first $heading $line] == 0} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        yards::fail "$path has no section '$heading'"
    }
    set result {}
    foreach line [lrange $lines $start end] {
        if {[string trim $line] eq ""} {
            break
        }
        lappend result $line
    }
    if {[llength $result] < 2} {
        yards::fail "$path: the section '$heading' is empty"
    }
    return $result
}

proc yards::findings::read_records {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.json]]
    if {[llength $paths] == 0} {
        yards::fail "no characterisation records in $folder: run yards::characterize first"
    }
    set records {}
    foreach path $paths {
        set record [yards::lvf::read_record $path]
        if {![dict exists $record checks]} {
            yards::fail "characterisation record $path has no checks: it was written before they were recorded"
        }
        foreach check {second_method estimator draws} {
            if {![dict exists $record checks $check judged] || ![dict exists $record checks $check samples]} {
                yards::fail "characterisation record $path has no $check check"
            }
        }
        foreach group [dict get $record groups] {
            if {![dict exists $group step_level]} {
                yards::fail "characterisation record $path: a group has no step_level"
            }
        }
        lappend records $path $record
    }
    return $records
}

proc yards::findings::short {record} {
    return [yards::kit::short_name [dict get $record cell]]
}

proc yards::findings::arc {group} {
    return "[dict get $group related_pin] to [dict get $group pin] ([dict get $group sense], [dict get $group timing_type])"
}

proc yards::findings::truthy {value} {
    if {![string is boolean -strict $value]} {
        yards::fail "'$value' is not true or false"
    }
    return [string is true $value]
}

# second-method ratios, estimator against plain, draws; not judged with its sample count
proc yards::findings::montecarlo {records} {
    variable ratio_low
    variable ratio_high
    variable band_share
    set findings {}
    set pooled {}
    foreach {path record} $records {
        set cell [short $record]
        set command "yards::characterize ([yards::relative_path $path [yards::home]])"
        set checks [dict get $record checks]
        if {![truthy [dict get $checks second_method judged]]} {
            set samples [dict get $checks second_method samples]
            lappend findings [finding "$cell: second method and estimator check not judged" \
                "$samples samples" "at least $::yards::char::judged_samples samples" \
                "the run drew fewer samples than the checks need" $command -1]
        } else {
            foreach group [dict get $record groups] {
                if {![dict exists $group sigma check ratio]} {
                    continue
                }
                set check [dict get $group sigma check]
                dict for {name ratio} [dict get $check ratio] {
                    if {![string is double -strict $ratio] || $ratio <= 0} {
                        yards::fail "$path: [arc $group] $name has the ratio '$ratio'"
                    }
                    if {$ratio >= $ratio_low && $ratio <= $ratio_high} {
                        continue
                    }
                    set point "slew [dict get $check slew] ns, load [dict get $check load] pF"
                    set bound [expr {[yards::mc::judge_ratio $ratio] eq "" ? "inside the check's 0.8 to 1.25" : "beyond the check's 0.8 to 1.25, so the arc is left out"}]
                    set cause [expr {$ratio < 1.0
                        ? "devices that act against each other, or a response flatter than first order over one sigma"
                        : "a response that bends over one sigma (second order), or devices beyond the regression"}]
                    lappend findings [finding "$cell [arc $group] $name at $point" \
                        [format "Monte Carlo sigma over root sum of squares %.3f" $ratio] \
                        "$ratio_low to $ratio_high worth a look, $bound" $cause $command [expr {abs(log($ratio))}]]
                }
            }
        }
        foreach check {estimator draws} {
            if {[truthy [dict get $checks $check judged]] && [dict exists $checks $check classes]} {
                dict for {name figures} [dict get $checks $check classes] {
                    if {![dict exists $pooled $check [list $name $figures]]} {
                        dict set pooled $check [list $name $figures] $command
                    }
                }
            }
        }
    }

    # estimator and draws are pooled over the run, so every record of one run repeats them
    foreach {check key subject describe} {
        estimator mean "estimator against the plain deviation" "mean plain over control-variate sigma %.4f over %s entries"
        draws variance "draws check" "pooled variance of draw over the kit's sigma %.4f from %s values"
    } {
        if {![dict exists $pooled $check]} {
            continue
        }
        dict for {entry command} [dict get $pooled $check] {
            lassign $entry name figures
            set value [figure $figures $key]
            set half [figure $figures half]
            if {abs($value - 1.0) <= $band_share * $half} {
                continue
            }
            if {$check eq "estimator"} {
                set cause [expr {$value > 1.0 ? "the control-variate sigma lies below the plain deviation" : "the control-variate sigma lies above the plain deviation"}]
                set count [dict get $figures entries]
            } else {
                set cause "the sampled thresholds do not follow the kit's mismatch sigma"
                set count [dict get $figures values]
            }
            lappend findings [finding "$subject, $name" [format $describe $value $count] \
                [format "1 +- %.4f, half of it worth a look" $half] $cause $command [expr {abs($value - 1.0) / $half}]]
        }
    }
    return $findings
}

proc yards::findings::figure {figures key} {
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        yards::fail "a check's figures have no number '$key': $figures"
    }
    return [dict get $figures $key]
}

# groups halved more than once, side states dropped
proc yards::findings::step {records} {
    set findings {}
    foreach {path record} $records {
        set cell [short $record]
        set command "yards::characterize ([yards::relative_path $path [yards::home]])"
        foreach group [dict get $record groups] {
            set level [dict get $group step_level]
            if {![string is integer -strict $level] || $level < 0 || $level > 3} {
                yards::fail "$path: [arc $group] has the step level '$level'"
            }
            if {$level > 1} {
                lappend findings [finding "$cell [arc $group]: step halved $level times" \
                    "step level $level (the step is 1/[expr {2 ** $level}] of the rule's)" \
                    "0.2 ps or 0.5 % per halving at the two extreme corners, one halving expected at most" \
                    "an edge faster than the step rule assumes at an extreme corner" $command $level]
            }
            if {[dict exists $group screening dropped] && [llength [dict get $group screening dropped]] > 0} {
                set dropped [dict get $group screening dropped]
                lappend findings [finding "$cell [arc $group]: [llength $dropped] side [expr {[llength $dropped] == 1 ? "state" : "states"}] dropped" \
                    "dropped [join $dropped {, }], kept [join [dict get $group screening kept] {, }]" \
                    "dropped where below the slowest by more than 0.2 ps or 0.5 % at all five points" \
                    "the side state never sets the slowest delay of this arc" $command 0]
            }
        }
    }
    return $findings
}

# support cells and the style with its figures
proc yards::findings::extraction {folder stylePath} {
    set paths [lsort [glob -nocomplain -directory $folder *.extract.json]]
    if {[llength $paths] == 0} {
        yards::fail "no extraction records in $folder: run yards::extract first"
    }
    set cells {}
    set added {}
    set styles {}
    set tolerances {}
    set support {}
    foreach path $paths {
        if {[catch {json::json2dict [yards::read_file $path]} record]} {
            yards::fail "extraction record $path cannot be read: $record"
        }
        foreach key {cell role support style tolerance} {
            if {![dict exists $record $key]} {
                yards::fail "extraction record $path has no $key"
            }
        }
        set cell [dict get $record cell]
        lappend cells $cell
        switch -- [dict get $record role] {
            support { lappend added $cell }
            asked {}
            default { yards::fail "extraction record $path has the role '[dict get $record role]'" }
        }
        dict lappend styles [dict get $record style] $cell
        dict lappend tolerances [dict get $record tolerance] $cell
        set support [lsort -unique [concat $support [dict get $record support]]]
    }
    set command "yards::extract ([yards::relative_path $folder [yards::home]]/CELL.extract.json)"
    set findings {}
    if {[llength $added] > 0} {
        lappend findings [finding "support cells added: [join $added {, }]" \
            "[llength $cells] cells extracted: [join $cells {, }]" \
            "the cells asked for, plus the support cells [join $support {, }]" \
            "ABC needs an inverter and a two-input NAND to map a design" $command 1]
    } else {
        lappend findings [finding "no support cells added" \
            "[llength $cells] cells extracted: [join $cells {, }]" \
            "the cells asked for, plus the support cells [expr {[llength $support] ? [join $support {, }] : "(none asked)"}]" \
            [expr {[llength $support] ? "the support cells were in the list already" : "-support was empty"}] $command 1]
    }
    if {[dict size $styles] > 1 || [dict size $tolerances] > 1} {
        set parts {}
        dict for {name list} $styles {
            lappend parts "style $name: [join $list {, }]"
        }
        dict for {name list} $tolerances {
            lappend parts "tolerance $name: [join $list {, }]"
        }
        lappend findings [finding "the extracted netlists mix styles or tolerances" [join $parts "; "] \
            "one style and tolerance for every cell of a library" "cells extracted by different runs" $command 2]
    }

    set style [lindex [dict keys $styles] 0]
    set record [dict create tolerance [lindex [dict keys $tolerances] 0]]
    set study [yards::read_file $stylePath]
    if {![regexp -line {^Made by: (.*) at commit ([^\s,]+)} $study -> studyCommand studyCommit]} {
        yards::fail "$stylePath has no 'Made by:' line"
    }
    set header [regexp -line -inline {^figure\s+(.*)$} $study]
    set overall [regexp -line -inline {^overall \(sign-off\)\s+(.*)$} $study]
    if {[llength $header] == 0 || [llength $overall] == 0} {
        yards::fail "$stylePath has no figure table with its overall line"
    }
    set studied [regexp -all -inline {style (\S+)} [lindex $header 1]]
    set values [regexp -all -inline {\S+} [lindex $overall 1]]
    set names [lmap {all name} $studied {set name}]
    if {[llength $names] != [llength $values] || [llength $names] == 0} {
        yards::fail "$stylePath: the overall line does not give one figure per style"
    }
    set parts {}
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            yards::fail "$stylePath: the overall figure of style $name is '$value'"
        }
        lappend parts "style $name $value %"
    }
    if {$style ni $names} {
        yards::fail "$stylePath does not study style $style, which the extraction used"
    }
    lappend findings [finding "extraction style $style, tolerance [dict get $record tolerance] %" \
        "kit median error [join $parts {, }]" "10 % against the kit" \
        "the style sets the parasitics that every table carries (the study was made at commit $studyCommit)" \
        "$studyCommand ([yards::relative_path $stylePath [yards::home]])" 0]
    return $findings
}

# one defect report or screen summary: per arc, smallest open caught by each screen, undecided
# verdicts, and arcs whose screens differ by more than one resistance step
proc yards::findings::defect {path} {
    set text [yards::read_file $path]
    if {![regexp -line {^Defect screen of (\S+), open on (\S+)} $text -> cell net]} {
        yards::fail "$path has no 'Defect screen of' line"
    }
    if {![regexp -line {(\d+) instances of seed} $text -> instances]} {
        yards::fail "$path does not give its instance count"
    }
    set command "yards::defect_screen ([yards::relative_path $path [yards::home]])"
    if {[regexp -line {^Command: (.*)$} $text -> made]} {
        set command "$made ([yards::relative_path $path [yards::home]])"
    }
    set lines [split $text \n]
    set findings {}
    set arcs 0
    set index 0
    foreach line $lines {
        incr index
        if {![regexp {^(\S+), the screens compared} $line -> arc]} {
            continue
        }
        incr arcs
        set rows {}
        set least ""
        foreach row [lrange $lines $index end] {
            if {[string trim $row] eq ""} {
                break
            }
            if {[regexp {^  smallest open caught: threshold (.+), kNN (.+)$} $row -> thresholdLeast knnLeast]} {
                set least [list $thresholdLeast $knnLeast]
                break
            }
            if {[regexp {^  open\s+threshold\s+kNN$} $row]} {
                continue
            }
            if {![regexp {^  (control|[0-9.]+ [a-zA-Z]*Ohm)\s+(\d+) \+ (\d+), (caught|not caught|undecided)\s+(\d+) \+ (\d+), (caught|not caught|undecided)$} \
                    $row -> open thresholdOverkills thresholdEscapes thresholdVerdict knnOverkills knnEscapes knnVerdict]} {
                yards::fail "$path: cannot read the line '$row' of $arc"
            }
            lappend rows [dict create open $open threshold [list $thresholdOverkills $thresholdEscapes $thresholdVerdict] \
                knn [list $knnOverkills $knnEscapes $knnVerdict]]
        }
        if {$least eq ""} {
            yards::fail "$path: $arc has no 'smallest open caught' line"
        }
        set opens [lmap row $rows {expr {[dict get $row open] eq "control" ? [continue] : [dict get $row open]}}]
        if {[llength $opens] == 0} {
            yards::fail "$path: $arc screens no open"
        }
        set positions {}
        set named {}
        foreach screen {threshold knn} title {threshold kNN} value $least {
            if {$value eq "none"} {
                lappend positions [llength $opens]
                lappend named "$title none"
                continue
            }
            set position [lsearch -exact $opens $value]
            if {$position < 0} {
                yards::fail "$path: $arc names $value as the smallest open caught, which is not in its table"
            }
            set counts [dict get [lindex [lmap row $rows {expr {[dict get $row open] eq $value ? $row : [continue]}}] 0] $screen]
            lappend positions $position
            lappend named "$title $value ([count [lindex $counts 0] overkill], [count [lindex $counts 1] escape])"
        }
        lassign $positions thresholdAt knnAt
        if {$thresholdAt == $knnAt} {
            set cause [expr {$thresholdAt == [llength $opens] ? "no open of the list shifts the delay far enough beyond the defect-free spread: larger opens are needed" \
                : "the open's delay shift against the defect-free spread, which the delay at the nominal supply shows as well as the delays at every voltage"}]
        } elseif {$knnAt < $thresholdAt} {
            set cause "the open's delay shift against the defect-free spread, which the delays at every voltage separate at a smaller open than the delay at the nominal supply"
        } else {
            set cause "the open's delay shift against the defect-free spread, which the delay at the nominal supply separates at a smaller open than the kNN vote over every voltage"
        }
        # a missed open weighs most, then the larger open
        lappend findings [finding "$cell $net $arc: smallest open caught" [join $named ", "] \
            "recall at least 90 % and overkill at most 10 % of $instances instances, both decided by their 95 % Wilson interval" \
            $cause $command [expr {max($thresholdAt, $knnAt) + 1.0}]]
        if {abs($thresholdAt - $knnAt) > 1} {
            lappend findings [finding "$cell $net $arc: the screens differ by [expr {abs($thresholdAt - $knnAt)}] resistance steps" \
                [join $named ", "] "one resistance step of the list ([join $opens {, }])" $cause $command \
                [expr {abs($thresholdAt - $knnAt)}]]
        }
        foreach row $rows {
            foreach screen {threshold knn} title {threshold kNN} {
                lassign [dict get $row $screen] overkills escapes verdict
                if {$verdict ne "undecided"} {
                    continue
                }
                lappend findings [finding "$cell $net $arc [dict get $row open], $title screen: undecided" \
                    "[count $overkills overkill] and [count $escapes escape] of $instances instances each way" \
                    "the 95 % Wilson interval of recall and of overkill on one side of 90 % and 10 %" \
                    "the interval straddles its line at $instances instances: more instances decide it" $command 0.5]
            }
        }
    }
    if {$arcs == 0} {
        yards::fail "$path compares no screens"
    }
    return $findings
}
