namespace eval yards::shipped {
    # an entry further than this from the kit is a finding
    variable finding_pct 10.0

    # histogram bins, open beyond the edges
    variable bin_pct 2.5
    variable edge_pct 25.0
    variable bar_width 30

    # cause rules, in points of signed error
    variable steady_spread_pct 5.0
    variable trend_pct 5.0
    variable agree_pct 2.5
    variable jump_pct 5.0

    variable classes {cell_rise cell_fall rise_transition fall_transition three_state_enable three_state_disable
        pin_capacitance leakage internal_power}
}

proc yards::compare_shipped {args} {
    set options [yards::options [dict create -config signoff/candidates.toml -plain "" -corner "" -define "" \
        -report [yards::build_dir qa shipped.txt] -root [yards::home] -run 1 -signoff signoff] $args]
    dict with options {}
    if {![string is boolean -strict ${-run}]} {
        yards::fail "-run takes 1 or 0, not '${-run}'"
    }
    if {[llength ${-signoff}] == 0} {
        yards::fail "-signoff names no command"
    }

    set sides [list [yards::shipped::judge extracted ${-config} ${-corner} ${-define} ${-root} ${-run} ${-signoff}]]
    if {${-plain} ne ""} {
        set corner [dict get [lindex $sides 0] corner]
        lappend sides [yards::shipped::judge plain ${-plain} $corner "" ${-root} ${-run} ${-signoff}]
    }

    set sides [yards::compare::attach $sides ${-root}]

    set command [list yards::compare_shipped {*}$args]
    yards::write_file ${-report} [yards::shipped::report $sides $command [yards::study::commit]]
    set picture [file rootname ${-report}].svg
    yards::write_file $picture [yards::shipped::picture $sides]
    yards::log "shipped comparison in ${-report} and $picture"
    return ${-report}
}

# one library: the sign-off's reference group, its figure and its table
proc yards::shipped::judge {label config corner defines root run command} {
    set settings [configuration $root $config $defines]
    set corner [pick_corner $settings $corner $config]
    set libraries [libraries $root $settings $corner $config]
    set parts [lmap library $libraries {yards::merge::check $library}]
    set folder [file join $root build signoff [dict get $settings name]]
    set verdict "not run here (-run 0)"
    if {$run} {
        set verdict [run_signoff $root $command $config $defines $folder]
    }

    set csv [file join $folder models reference.$corner.csv]
    set summary [summary [file join $folder report.json] $label $corner]
    if {![file readable $csv]} {
        yards::fail "cannot read [relative $root $csv], the sign-off's reference table for $config"
    }
    fresh $root $csv $libraries
    judged $root [file join $folder report.json] [dict get $summary inputs] $libraries

    return [dict merge $summary [dict create label $label config $config corner $corner verdict $verdict \
        libraries [lmap path $libraries {relative $root $path}] parts $parts csv [relative $root $csv] \
        entries [read_reference $csv]]]
}

# every entry of the sign-off's reference table, with its signed error in percent
proc yards::shipped::read_reference {path} {
    set lines [split [string trim [yards::read_file $path]] \n]
    set header [split [string trim [lindex $lines 0]] ,]
    foreach name {cell arc timing_type table index own_ps kit_ps} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            yards::fail "$path has no column $name"
        }
    }

    set entries {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        set own [lindex $fields $column(own_ps)]
        set kit [lindex $fields $column(kit_ps)]
        set index [lindex $fields $column(index)]
        if {[llength $fields] != [llength $header] || ![string is double -strict $own]
                || ![string is double -strict $kit] || ![regexp {^\s*(\d+)\s+(\d+)\s*$} $index -> slew load]} {
            yards::fail "$path line $number cannot be read: '$line'"
        }
        if {$kit == 0} {
            yards::fail "$path line $number has a kit value of 0, so it has no relative error"
        }
        set entry [dict create cell [lindex $fields $column(cell)] arc [lindex $fields $column(arc)] \
            timing_type [lindex $fields $column(timing_type)] table [lindex $fields $column(table)] \
            slew $slew load $load own $own kit $kit error [expr {100.0 * ($own - $kit) / abs($kit)}]]

        # A key can hold several tables (unate senses or when states), so an index met again starts the next one.
        set key [list [dict get $entry cell] [dict get $entry arc] [dict get $entry timing_type] [dict get $entry table]]
        if {![dict exists $seen $key]} {
            dict set seen $key [dict create number 1 points {}]
        }
        if {[dict exists $seen $key points "$slew $load"]} {
            dict set seen $key [dict create number [expr {[dict get $seen $key number] + 1}] points {}]
        }
        dict set seen $key points "$slew $load" 1
        dict set entry group [list {*}$key [dict get $seen $key number]]
        lappend entries $entry
    }
    if {[llength $entries] == 0} {
        yards::fail "$path holds no entry"
    }
    return $entries
}

proc yards::shipped::short {cell} {
    if {[regexp {__(.+)$} $cell -> name]} {
        return $name
    }
    return $cell
}

proc yards::shipped::class {entry} {
    if {[dict exists $entry class]} {
        return [dict get $entry class]
    }
    set type [dict get $entry timing_type]
    if {$type in {three_state_enable three_state_disable}} {
        return $type
    }
    return [dict get $entry table]
}

proc yards::shipped::class_order {names} {
    variable classes
    set known [lmap class $classes {expr {$class in $names ? $class : [continue]}}]
    return [concat $known [lsort [lmap name $names {expr {$name in $classes ? [continue] : $name}}]]]
}

# count, median of |error| and median signed error by cell or by class
proc yards::shipped::medians {entries part} {
    set groups {}
    foreach entry $entries {
        set name [expr {$part eq "cell" ? [short [dict get $entry cell]] : [class $entry]}]
        dict lappend groups $name [dict get $entry error]
    }
    set names [expr {$part eq "cell" ? [lsort [dict keys $groups]] : [class_order [dict keys $groups]]}]
    set result {}
    foreach name $names {
        set errors [dict get $groups $name]
        dict set result $name [list [llength $errors] [yards::study::median [lmap error $errors {expr {abs($error)}}]] \
            [yards::study::median $errors]]
    }
    return $result
}

# bin of a signed error, open at both ends
proc yards::shipped::bin {error} {
    variable bin_pct
    variable edge_pct
    set last [expr {int(round($edge_pct / $bin_pct))}]
    set bin [expr {int(floor($error / $bin_pct))}]
    return [expr {max(-$last - 1, min($last, $bin))}]
}

proc yards::shipped::bin_label {bin} {
    variable bin_pct
    variable edge_pct
    set last [expr {int(round($edge_pct / $bin_pct))}]
    if {$bin < -$last} {
        return [format "below %.1f" -$edge_pct]
    }
    if {$bin >= $last} {
        return [format "%.1f and above" $edge_pct]
    }
    return [format "%.1f to %.1f" [expr {$bin * $bin_pct}] [expr {($bin + 1) * $bin_pct}]]
}

# entry of greatest |error|, the first met on a tie
proc yards::shipped::worst {entries} {
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([dict get $entry error]) > abs([dict get $worst error])} {
            set worst $entry
        }
    }
    return $worst
}

# count by bin and worst entry of each class
proc yards::shipped::histogram {entries} {
    set members {}
    foreach entry $entries {
        dict lappend members [class $entry] $entry
    }
    set result {}
    foreach class [class_order [dict keys $members]] {
        set counts {}
        foreach entry [dict get $members $class] {
            dict incr counts [bin [dict get $entry error]]
        }
        dict set result $class [dict create count [llength [dict get $members $class]] bins $counts \
            worst [worst [dict get $members $class]]]
    }
    return $result
}

# one finding per table that has an entry beyond the line
proc yards::shipped::findings {entries} {
    variable finding_pct
    set tables {}
    set cells {}
    foreach entry $entries {
        dict lappend tables [dict get $entry group] $entry
        dict lappend cells [dict get $entry cell] [dict get $entry error]
    }

    set result {}
    dict for {group members} $tables {
        set beyond 0
        foreach entry $members {
            if {abs([dict get $entry error]) > $finding_pct} {
                incr beyond
            }
        }
        if {$beyond == 0} {
            continue
        }
        set worst [worst $members]
        lassign [cause $members $worst $beyond [dict get $cells [dict get $worst cell]]] rule likely evidence
        lappend result [dict create group $group beyond $beyond size [llength $members] worst $worst \
            rule $rule cause $likely evidence $evidence]
    }
    return $result
}

# likely cause from the shape of the error over the table, as {rule cause evidence}
proc yards::shipped::cause {members worst beyond cellErrors} {
    variable steady_spread_pct
    variable trend_pct
    variable agree_pct
    variable jump_pct
    set sign [expr {[dict get $worst error] < 0 ? -1 : 1}]
    foreach entry $members {
        set error([dict get $entry slew],[dict get $entry load]) [dict get $entry error]
    }
    set slews [lsort -integer -unique [lmap entry $members {dict get $entry slew}]]
    set loads [lsort -integer -unique [lmap entry $members {dict get $entry load}]]
    set slew [dict get $worst slew]
    set load [dict get $worst load]

    # one ratio over the whole cell
    set low [tcl::mathfunc::min {*}$cellErrors]
    set high [tcl::mathfunc::max {*}$cellErrors]
    if {($low > 0 || $high < 0) && $high - $low <= $steady_spread_pct} {
        return [list steady "extraction style or model set" \
            [format "every entry of the cell lies between %+.2f and %+.2f %%" $low $high]]
    }

    # a lone entry among agreeing neighbours
    set neighbours {}
    foreach {step across} {-1 0 1 0 0 -1 0 1} {
        set point [expr {$slew + $step}],[expr {$load + $across}]
        if {[info exists error($point)]} {
            lappend neighbours $error($point)
        }
    }
    if {$beyond == 1 && [llength $neighbours] >= 2} {
        set spread [expr {[tcl::mathfunc::max {*}$neighbours] - [tcl::mathfunc::min {*}$neighbours]}]
        set jump [expr {abs([dict get $worst error] - [yards::study::median $neighbours])}]
        if {$spread <= $agree_pct && $jump >= $jump_pct} {
            return [list single "suspect table entry in the kit" \
                [format "%.2f points from its %d neighbours, which agree within %.2f" $jump [llength $neighbours] $spread]]
        }
    }

    # worst at the smallest slew and load, fading to the far corner
    set first [lindex $slews 0],[lindex $loads 0]
    set far [lindex $slews end],[lindex $loads end]
    if {"$slew,$load" eq $first && $far ne $first && [info exists error($far)]} {
        set drop [expr {$sign * ($error($first) - $error($far))}]
        if {$drop >= $trend_pct} {
            return [list intrinsic "intrinsic delay, internal parasitics" \
                [format "largest at the smallest slew and load, %.2f points above the far corner" $drop]]
        }
    }

    # growth along each axis, as the median over the other axis
    set alongLoad [growth $sign $slews $loads error 0]
    set alongSlew [growth $sign $loads $slews error 1]
    if {$alongLoad >= $trend_pct && $alongLoad > $alongSlew} {
        return [list load "output drive or output resistance" \
            [format "growth %+.2f points with load at fixed slew, %+.2f with slew" $alongLoad $alongSlew]]
    }
    if {$alongSlew >= $trend_pct && $alongSlew > $alongLoad} {
        return [list slew "input threshold or slew convention, or side state" \
            [format "growth %+.2f points with slew at fixed load, %+.2f with load" $alongSlew $alongLoad]]
    }
    return [list none "no rule fits" \
        [format "growth %+.2f points with load, %+.2f with slew" $alongLoad $alongSlew]]
}

# median over the fixed axis of the rise from the first to the last point of the other
proc yards::shipped::growth {sign fixed moving errorName swapped} {
    upvar 1 $errorName error
    set rises {}
    foreach outer $fixed {
        set present {}
        foreach inner $moving {
            set point [expr {$swapped ? "$inner,$outer" : "$outer,$inner"}]
            if {[info exists error($point)]} {
                lappend present $error($point)
            }
        }
        if {[llength $present] >= 2} {
            lappend rises [expr {$sign * ([lindex $present end] - [lindex $present 0])}]
        }
    }
    if {[llength $rises] == 0} {
        return 0.0
    }
    return [yards::study::median $rises]
}

# name, vars and corner libraries of a sign-off configuration and its includes
proc yards::shipped::configuration {root path defines} {
    set settings [dict create name "" vars {} corners {}]
    read_configuration $root $path settings 0
    foreach define $defines {
        if {![regexp {^(\w+)=(.*)$} $define -> key value]} {
            yards::fail "-define takes name=value, not '$define'"
        }
        dict set settings vars $key $value
    }
    if {[dict get $settings name] eq ""} {
        dict set settings name [file rootname [file tail $path]]
    } else {
        dict set settings name [substitute [dict get $settings name] [dict get $settings vars] $path]
    }
    return $settings
}

proc yards::shipped::read_configuration {root path settingsName depth} {
    upvar 1 $settingsName settings
    if {$depth > 8} {
        yards::fail "$path: includes nest deeper than 8"
    }
    set section ""
    set corners {}
    set includes {}
    set held ""
    foreach line [split [yards::read_file [file join $root $path]] \n] {
        set line [string trim [strip_comment $line]]

        # arrays may run over several lines
        if {$held ne ""} {
            set line "$held $line"
            set held ""
        }
        if {[regexp {^[\w.-]+\s*=\s*\[} $line] && [open_brackets $line] > 0} {
            set held $line
            continue
        }

        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $line -> section]} {
            if {$section eq "corner"} {
                lappend corners {}
            }
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]$} $line -> section]} {
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $section {
            "" {
                if {$key eq "include"} {
                    lappend includes {*}[strings $value]
                } elseif {$key eq "name" && $depth == 0} {
                    dict set settings name [lindex [strings $value] 0]
                }
            }
            vars {
                dict set settings vars $key [lindex [strings $value] 0]
            }
            corner {
                if {$key in {name lib}} {
                    set last [lindex $corners end]
                    dict set last $key [expr {$key eq "lib" ? [strings $value] : [lindex [strings $value] 0]}]
                    lset corners end $last
                }
            }
        }
    }
    if {$held ne ""} {
        yards::fail "$path ends inside an array"
    }
    dict set settings corners [concat [dict get $settings corners] $corners]
    foreach include $includes {
        read_configuration $root $include settings [expr {$depth + 1}]
    }
}

proc yards::shipped::strip_comment {line} {
    set quote ""
    set position 0
    foreach character [split $line ""] {
        if {$quote ne ""} {
            if {$character eq $quote} {
                set quote ""
            }
        } elseif {$character in {\" '}} {
            set quote $character
        } elseif {$character eq "#"} {
            return [string range $line 0 [expr {$position - 1}]]
        }
        incr position
    }
    return $line
}

proc yards::shipped::open_brackets {text} {
    regsub -all {"[^"]*"|'[^']*'} $text "" bare
    return [expr {[regexp -all {\[} $bare] - [regexp -all {\]} $bare]}]
}

# the strings of a TOML value, one for a string and each for an array
proc yards::shipped::strings {value} {
    set result {}
    foreach {- double single} [regexp -all -inline {"([^"]*)"|'([^']*)'} $value] {
        lappend result [expr {$double ne "" ? $double : $single}]
    }
    return $result
}

# $name and ${name} from [vars], then the environment
proc yards::shipped::substitute {text vars where} {
    set result ""
    while {[regexp -indices {\$\{(\w+)\}|\$(\w+)} $text span braced bare]} {
        set range [expr {[lindex $braced 0] >= 0 ? $braced : $bare}]
        set name [string range $text {*}$range]
        if {[dict exists $vars $name]} {
            set value [dict get $vars $name]
        } elseif {[info exists ::env($name)]} {
            set value $::env($name)
        } else {
            yards::fail "$where uses \$$name, which neither \[vars\] nor the environment defines"
        }
        append result [string range $text 0 [expr {[lindex $span 0] - 1}]] $value
        set text [string range $text [expr {[lindex $span 1] + 1}] end]
    }
    return $result$text
}

proc yards::shipped::pick_corner {settings corner config} {
    set named [lmap entry [dict get $settings corners] {
        expr {[dict exists $entry name] && [dict exists $entry lib] ? [dict get $entry name] : [continue]}
    }]
    if {$corner ne ""} {
        if {$corner ni $named} {
            yards::fail "$config has no \[\[corner\]\] $corner with a lib (corners with a lib: [join $named {, }])"
        }
        return $corner
    }
    if {[llength [lsort -unique $named]] != 1} {
        yards::fail "$config names [llength [lsort -unique $named]] corners with a lib ([join $named {, }]): give -corner"
    }
    return [lindex $named 0]
}

# library files of the corner, as the sign-off resolves them
proc yards::shipped::libraries {root settings corner config} {
    set result {}
    foreach entry [dict get $settings corners] {
        if {![dict exists $entry name] || [dict get $entry name] ne $corner || ![dict exists $entry lib]} {
            continue
        }
        foreach pattern [dict get $entry lib] {
            set pattern [substitute $pattern [dict get $settings vars] $config]
            set found [glob -nocomplain [file join $root $pattern]]
            if {[llength $found] == 0} {
                yards::fail "$config: the library $pattern of corner $corner does not exist under $root"
            }
            lappend result {*}[lmap path $found {file normalize $path}]
        }
    }
    return [lsort -unique $result]
}

proc yards::shipped::run_signoff {root command config defines folder} {
    set arguments [list run $config --only reference]
    foreach define $defines {
        lappend arguments -D $define
    }
    set started [clock seconds]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec {*}$command {*}$arguments 2>@1} output details]
    } finally {
        cd $here
    }
    regsub {\s*child process exited abnormally$} $output "" output
    puts $output
    set verdict "no SIGNOFF line"
    regexp {(?n)^SIGNOFF .*$} $output verdict

    # Exit 1 is a failed check, and its report is still read. Any other failure means the run did not happen.
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            yards::fail "cannot run '$command $arguments' in $root: $output"
        }
        if {[lindex $code 2] != 1} {
            yards::fail "'$command $arguments' stopped with exit [lindex $code 2]: [join [lrange [split $output \n] end-4 end] { / }]"
        }
    }
    set report [file join $folder report.json]
    if {![file exists $report] || [file mtime $report] < $started} {
        yards::fail "'$command $arguments' left no new $report"
    }
    return $verdict
}

# one figure of a sign-off report.json, a number
proc yards::shipped::figure {data path key} {
    if {![dict exists $data figures $key]} {
        set present [expr {[dict exists $data figures] ? [dict keys [dict get $data figures]] : {}}]
        yards::fail "$path has no figure $key (figures: [expr {[llength $present] ? [join $present {, }] : {none}}])"
    }
    set figure [dict get $data figures $key]
    if {![string is double -strict $figure]} {
        yards::fail "$path gives $key as '$figure', not a number"
    }
    return $figure
}

# the sign-off's own figure, its reference check and the inputs it hashed
proc yards::shipped::summary {path label corner} {
    if {[catch {json::json2dict [yards::read_file $path]} data]} {
        yards::fail "$path cannot be read: $data"
    }
    set key kit_median_error_${corner}_${label}_pct
    set figure [figure $data $path $key]
    if {![dict exists $data checks reference status]} {
        yards::fail "$path has no reference check"
    }
    set check [dict get $data checks reference]
    set texts {}
    if {[dict exists $check items]} {
        foreach item [dict get $check items] {
            lappend texts "[dict get $item name]: [dict get $item text]"
        }
    }
    set notes [expr {[dict exists $check notes] ? [dict get $check notes] : {}}]
    if {![dict exists $data inputs]} {
        yards::fail "$path lists no inputs, so the library it judged is unknown"
    }
    return [dict create report $path key $key figure $figure status [dict get $check status] texts $texts \
        notes $notes inputs [dict get $data inputs]]
}

# a reference table older than its library describes an earlier library
proc yards::shipped::fresh {root csv libraries} {
    set when [file mtime $csv]
    foreach library $libraries {
        if {$when < [file mtime $library]} {
            yards::fail "the reference table [relative $root $csv] ([stamp $when]) is older than the library it\
                describes, [relative $root $library] ([stamp [file mtime $library]]): run the sign-off's reference group again"
        }
    }
}

# the library must be the one the sign-off hashed, unchanged since
proc yards::shipped::judged {root report inputs libraries} {
    foreach library $libraries {
        set hash ""
        dict for {name value} $inputs {
            if {[file normalize [file join $root $name]] eq $library} {
                set hash $value
            }
        }
        if {$hash eq ""} {
            yards::fail "$report does not list [relative $root $library] among its inputs, so the sign-off judged another library"
        }
        if {[sha2::sha256 -hex -filename $library] ne $hash} {
            yards::fail "[relative $root $library] has changed since the sign-off judged it ($report)"
        }
    }
}

proc yards::shipped::stamp {seconds} {
    return [clock format $seconds -format "%Y-%m-%d %H:%M:%S"]
}

proc yards::shipped::relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc yards::shipped::signed {value} {
    return [format %+.2f $value]
}

proc yards::shipped::point {entry} {
    return "[short [dict get $entry cell]] [dict get $entry arc] [dict get $entry table], [index $entry]"
}

proc yards::shipped::index {entry} {
    return [format "index %d %d (slew, load), own %.4g ps, kit %.4g ps" [dict get $entry slew] \
        [dict get $entry load] [dict get $entry own] [dict get $entry kit]]
}

proc yards::shipped::table_name {group} {
    lassign $group cell arc type table number
    set name "[short $cell] $arc $table"
    if {$type ni {combinational}} {
        append name " ($type)"
    }
    if {$number > 1} {
        append name " table $number"
    }
    return $name
}

proc yards::shipped::bar {count most} {
    variable bar_width
    if {$count == 0 || $most == 0} {
        return ""
    }
    return [string repeat # [expr {max(1, int(round($bar_width * double($count) / $most)))}]]
}

proc yards::shipped::report {sides command commit} {
    variable finding_pct
    variable bin_pct
    variable edge_pct
    variable steady_spread_pct
    variable trend_pct
    variable agree_pct
    variable jump_pct
    set corner [dict get [lindex $sides 0] corner]
    set labels [lmap side $sides {dict get $side label}]
    set lines [list "Shipped comparison at $corner" "" \
        "Made by: $command at commit $commit." \
        "Errors are (own - kit) / kit in percent, entry by entry, as the sign-off's reference table gives them." \
        "The median against the kit is the sign-off's own figure. Every other figure is counted here from its table."]

    # what the sign-off judged
    foreach side $sides {
        set label [dict get $side label]
        lappend lines "" "[string totitle $label] library"
        foreach library [dict get $side libraries] note [dict get $side parts] {
            lappend lines [format "  %-20s %s" "library judged" $library] [format "  %-20s %s" parts $note]
        }
        lappend lines [format "  %-20s %s" configuration [dict get $side config]] \
            [format "  %-20s %.2f %% (%s)" "sign-off median" [dict get $side figure] [dict get $side key]] \
            [format "  %-20s %s" "reference check" [dict get $side status]]
        foreach text [dict get $side texts] {
            lappend lines [format "  %-20s %s" "" $text]
        }
        foreach note [dict get $side notes] {
            lappend lines [format "  %-20s %s" note $note]
        }
        lappend lines [format "  %-20s %s" "sign-off verdict" [dict get $side verdict]] \
            [format "  %-20s %s (%d entries)" "reference table" [dict get $side csv] [llength [dict get $side entries]]]
    }

    # medians by cell and by class
    foreach part {cell class} title {"Median error by cell, percent" "Median error by class, percent"} {
        set tables [lmap side $sides {medians [dict get $side entries] $part}]
        lappend lines {*}[median_lines $title $part $tables $labels]
    }

    # histograms of signed error
    lappend lines "" [format "Signed error by class, bins of %.1f %%, open beyond %.1f %%" $bin_pct $edge_pct]
    set histograms [lmap side $sides {histogram [dict get $side entries]}]
    lappend lines {*}[histogram_lines $histograms $labels yards::shipped::point]

    # findings
    lappend lines "" [format "Findings: tables with entries beyond %.0f %%, each with its worst entry and the likely cause" $finding_pct]
    foreach side $sides {
        set label [dict get $side label]
        set found [findings [dict get $side entries]]
        if {[llength $found] == 0} {
            lappend lines "  $label: none"
        }
        foreach finding $found {
            set worst [dict get $finding worst]
            lappend lines "  $label [table_name [dict get $finding group]]: [dict get $finding beyond] of\
                [dict get $finding size] entries beyond, worst [signed [dict get $worst error]] % at [index $worst]" \
                "      [dict get $finding cause]: [dict get $finding evidence]"
        }
    }

    # the rules, in the order tried
    lappend lines "" "Cause rules, tried in this order on the table of each finding (points of signed error):" \
        [format "  extraction style or model set: every entry of the cell has one sign and they lie within %.1f points" $steady_spread_pct] \
        [format "  suspect table entry in the kit: the only entry beyond %.0f %%, at least %.1f points from the median of its\
            2 to 4 neighbours, which agree within %.1f" $finding_pct $jump_pct $agree_pct] \
        [format "  intrinsic delay, internal parasitics: the worst entry is at the smallest slew and load and at least %.1f\
            points above the far corner" $trend_pct] \
        [format "  output drive or output resistance: growth with load at least %.1f points and above the growth with slew" $trend_pct] \
        [format "  input threshold or slew convention, or side state: growth with slew at least %.1f points and above the\
            growth with load" $trend_pct] \
        "  no rule fits: none of these holds" \
        "Growth along an axis is the median, over the other axis, of the change from its first to its last point,\
            counted positive when the error moves away from the kit in the direction of the worst entry."
    if {[dict exists [lindex $sides 0] kit]} {
        lappend lines {*}[yards::compare::report_lines $sides]
    }
    return "[join $lines \n]\n"
}

# a table of medians, one row a name and three columns a library
proc yards::shipped::median_lines {title part tables labels} {
    set names {}
    foreach table $tables {
        foreach name [dict keys $table] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    if {$part eq "cell"} {
        set names [lsort $names]
    } else {
        set names [class_order $names]
    }
    set row [format "  %-20s" $part]
    foreach label $labels {
        set prefix [expr {$label eq "plain" ? "plain " : ""}]
        append row [format "%16s%16s%16s" "${prefix}entries" "${prefix}|error|" "${prefix}signed"]
    }
    set lines [list "" $title $row]
    foreach name $names {
        set row [format "  %-20s" $name]
        foreach table $tables {
            if {[dict exists $table $name]} {
                lassign [dict get $table $name] count magnitude middle
                append row [format "%16d%16.2f%16s" $count $magnitude [signed $middle]]
            } else {
                append row [format "%16s%16s%16s" - - -]
            }
        }
        lappend lines $row
    }
    if {[llength $names] == 0} {
        lappend lines "  none"
    }
    return $lines
}

# one histogram a class, one column a library
proc yards::shipped::histogram_lines {histograms labels describe} {
    set lines {}
    foreach class [classes_of $histograms] {
        set bins {}
        set most 0
        foreach histogram $histograms label $labels {
            if {![dict exists $histogram $class]} {
                continue
            }
            dict for {bin count} [dict get $histogram $class bins] {
                lappend bins $bin
                set most [expr {max($most, $count)}]
            }
        }
        set bins [lsort -integer -unique $bins]
        lappend lines "" $class
        foreach histogram $histograms label $labels {
            if {[dict exists $histogram $class]} {
                set worst [dict get $histogram $class worst]
                lappend lines "  $label: [dict get $histogram $class count] entries, worst\
                    [signed [dict get $worst error]] % at [{*}$describe $worst]"
            } else {
                lappend lines "  $label: no entry"
            }
        }
        set row [format "  %16s" "bin, %"]
        foreach label $labels {
            append row [format " %6s %-30s" count $label]
        }
        lappend lines [string trimright $row]
        for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
            set row [format "  %16s" [bin_label $bin]]
            foreach histogram $histograms {
                set count 0
                if {[dict exists $histogram $class bins $bin]} {
                    set count [dict get $histogram $class bins $bin]
                }
                append row [format " %6d %-30s" $count [bar $count $most]]
            }
            lappend lines [string trimright $row]
        }
    }
    return $lines
}

# classes of any of the histograms, in report order
proc yards::shipped::classes_of {histograms} {
    return [class_order [lsort -unique [concat {*}[lmap histogram $histograms {dict keys $histogram}]]]]
}

# bins that every panel shows: those of any panel, and at least the ones around the finding lines
proc yards::shipped::common_bins {histograms} {
    variable finding_pct
    set low [bin -$finding_pct]
    set high [bin [expr {$finding_pct - 1e-9}]]
    foreach histogram $histograms {
        dict for {class data} $histogram {
            foreach bin [dict keys [dict get $data bins]] {
                set low [expr {min($low, $bin)}]
                set high [expr {max($high, $bin)}]
            }
        }
    }
    return [list $low $high]
}

# histograms per class, one column a library, every panel on one x range
proc yards::shipped::picture {sides} {
    variable bin_pct
    variable finding_pct
    set histograms [lmap side $sides {histogram [dict get $side entries]}]
    set rows [lmap class [classes_of $histograms] {list $class timing}]
    if {[dict exists [lindex $sides 0] kit]} {
        set kitHistograms [lmap side $sides {histogram [dict get $side kit entries]}]
        lappend rows {*}[lmap class [classes_of $kitHistograms] {list $class kit}]
    } else {
        set kitHistograms [lmap side $sides {dict create}]
    }
    lassign [common_bins [concat $histograms $kitHistograms]] first last
    set span [expr {$last - $first + 1}]
    set width 420
    set height 185
    set plotWidth 380
    set plotHeight 110
    set step [expr {double($plotWidth) / $span}]
    set total [expr {$width * [llength $sides]}]
    set tall [expr {$height * [llength $rows] + 44}]
    set body [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$total\" height=\"$tall\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$total\" height=\"$tall\" fill=\"white\"/>" \
        "<text x=\"10\" y=\"16\" font-size=\"13\">Signed error (own - kit) / kit, bins of $bin_pct %, [dict get [lindex $sides 0] corner]</text>" \
        "<text x=\"10\" y=\"30\">Every panel has one x range. Dashed lines at -[format %g $finding_pct] % and +[format %g $finding_pct] %.</text>"]
    set row 0
    foreach pair $rows {
        lassign $pair class source
        set most 0
        foreach histogram [expr {$source eq "timing" ? $histograms : $kitHistograms}] {
            if {[dict exists $histogram $class]} {
                dict for {bin count} [dict get $histogram $class bins] {
                    set most [expr {max($most, $count)}]
                }
            }
        }
        set column 0
        foreach histogram [expr {$source eq "timing" ? $histograms : $kitHistograms}] side $sides {
            set left [expr {$column * $width + 30}]
            set top [expr {$row * $height + 54}]
            set base [expr {$top + $plotHeight}]
            set count 0
            if {[dict exists $histogram $class]} {
                set count [dict get $histogram $class count]
            }
            lappend body "<text x=\"$left\" y=\"[expr {$top - 6}]\">[dict get $side label] $class, $count entries</text>" \
                "<line x1=\"$left\" y1=\"$base\" x2=\"[expr {$left + $plotWidth}]\" y2=\"$base\" stroke=\"black\"/>"
            if {$count > 0} {
                foreach bin [lsort -integer [dict keys [dict get $histogram $class bins]]] {
                    set number [dict get $histogram $class bins $bin]
                    set x [expr {$left + ($bin - $first) * $step}]
                    set tallness [expr {double($plotHeight) * $number / $most}]
                    lappend body [format "<rect x=\"%.1f\" y=\"%.1f\" width=\"%.1f\" height=\"%.1f\" fill=\"%s\"><title>%s: %d</title></rect>" \
                        $x [expr {$base - $tallness}] [expr {max(1.0, $step - 1)}] $tallness \
                        [expr {[dict get $side label] eq "plain" ? "#c0504d" : "#4f81bd"}] [bin_label $bin] $number]
                }
            }

            # zero and the finding lines
            foreach mark [list 0 -$finding_pct $finding_pct] {
                set x [expr {$left + ($mark / $bin_pct - $first) * $step}]
                set dash [expr {$mark == 0 ? "" : " stroke-dasharray=\"4,3\""}]
                set text [format %+g $mark]
                if {$mark == 0} {
                    set text 0
                }
                lappend body [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"%s\"%s/>" \
                    $x $top $x $base [expr {$mark == 0 ? "black" : "gray"}] $dash] \
                    [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%s</text>" $x [expr {$base + 14}] $text]
            }
            lappend body "<text x=\"$left\" y=\"[expr {$base + 28}]\">[bin_label $first]</text>" \
                "<text x=\"[expr {$left + $plotWidth / 2}]\" y=\"[expr {$base + 28}]\" text-anchor=\"middle\">signed error, %</text>" \
                "<text x=\"[expr {$left + $plotWidth}]\" y=\"[expr {$base + 28}]\" text-anchor=\"end\">[bin_label $last]</text>"
            incr column
        }
        incr row
    }
    lappend body "</svg>"
    return "[join $body \n]\n"
}
