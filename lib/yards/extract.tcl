namespace eval yards::extract {
    variable finished {}
    variable logs
    array set logs {}
}

proc yards::extract {args} {
    variable state
    set options [yards::options [list \
        -cells {o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8} -with magic -style $state(style) \
        -tolerance $state(tolerance) -support {inv_1 nand2_1} \
        -out [yards::build_dir extract] -cdl "" -jobs $state(jobs)] $args]
    dict with options {}

    if {${-with} ne "magic"} {
        yards::fail "extraction with '${-with}' is not supported (only magic)"
    }
    if {${-style} ni {c rc}} {
        yards::fail "extraction style '${-style}' is neither c nor rc"
    }
    if {![string is double -strict ${-tolerance}] || ${-tolerance} <= 0} {
        yards::fail "-tolerance must be a positive number, not '${-tolerance}'"
    }
    set state(style) ${-style}
    set state(tolerance) ${-tolerance}
    set jobs [yards::jobs ${-jobs}]
    foreach tool {magic netgen} {
        if {[auto_execok $tool] eq ""} {
            yards::fail "$tool is not on PATH, so no cell can be extracted"
        }
    }
    if {${-cdl} eq ""} {
        set -cdl [yards::kit::record cdl]
    }
    set cdl [file normalize ${-cdl}]
    set out [file normalize ${-out}]

    # cell list, support cells last
    set cells {}
    foreach cell ${-cells} {
        set full [yards::kit::full_name $cell]
        if {$full ni $cells} {
            lappend cells $full
        }
    }
    if {![llength $cells]} {
        yards::fail "no cell to extract"
    }
    set added {}
    foreach cell ${-support} {
        set full [yards::kit::full_name $cell]
        if {$full ni $cells} {
            lappend cells $full
            lappend added [yards::kit::short_name $full]
        }
    }
    if {![llength ${-support}]} {
        yards::log "no support cells added (-support is empty)"
    } elseif {[llength $added]} {
        yards::log "adding support cells [join $added {, }]: ABC needs an inverter and a two-input NAND"
    } else {
        yards::log "support cells [join ${-support} {, }] are already in the list"
    }
    foreach cell $cells {
        yards::kit::cell $cell
        set mag [file join [yards::kit::record mag_dir] $cell.mag]
        if {![file exists $mag]} {
            yards::fail "cell [yards::kit::short_name $cell] has no layout at $mag"
        }
    }

    # a characterisation in this build folder reads the netlists that extraction rewrites
    yards::runner::claim
    try {
        set result [extract::cells $cells $cdl $out ${-style} ${-tolerance} $jobs]
        extract::write_record $out $cells ${-support} $added ${-style} ${-tolerance}
        return $result
    } finally {
        yards::runner::release
    }
}

# one record a cell for report_findings: asked for or added as a support cell, and the style
proc yards::extract::write_record {out cells support added style tolerance} {
    foreach cell $cells {
        set short [yards::kit::short_name $cell]
        yards::write_file [file join $out $cell.extract.json] [json::write object \
            cell [json::write string $short] \
            role [json::write string [expr {$short in $added ? "support" : "asked"}]] \
            support [json::write array {*}[lmap name $support {json::write string $name}]] \
            style [json::write string $style] \
            tolerance [json::write string $tolerance]]
    }
}

proc yards::extract::cells {cells cdl out simulated tolerance jobs} {
    set magicrc [yards::kit::record magicrc]
    set setup [yards::kit::record netgen_setup]
    set failures [dict create]
    set cases [dict create]

    # stale outputs go before any run
    foreach cell $cells {
        clear $out $cell
        set work [file join $out work $cell]
        file delete -force $work
        file mkdir [file join $work magic]
        set paths [dict create \
            work $work \
            lvs [file join $work magic $cell.lvs.spice] \
            c [file join $work magic $cell.c.spice] \
            rc [file join $work magic $cell.rc.spice]]
        file copy -force $magicrc [file join $work magic magicrc]
        yards::write_file [file join $work magic extract.tcl] [string map [list \
            @MAG@ [file rootname [file join [yards::kit::record mag_dir] $cell.mag]] \
            @WORK@ [file join $work magic] \
            @LVS@ [dict get $paths lvs] @C@ [dict get $paths c] @RC@ [dict get $paths rc] \
            @TOLERANCE@ $tolerance] [template extract.tcl]]
        dict set cases $cell $paths
    }

    # magic
    set tasks {}
    foreach cell $cells {
        set work [file join [dict get $cases $cell work] magic]
        lappend tasks [dict create dir $work log [file join $work magic.log] \
            command [list magic -dnull -noconsole -rcfile [file join $work magicrc] extract.tcl]]
    }
    set codes [run_all $tasks $jobs]

    # netlists from magic, mapped CDL, reduced simulation netlists
    set tasks {}
    set owners {}
    foreach cell $cells code $codes {
        set paths [dict get $cases $cell]
        if {[catch {
            check_magic $cell $paths $code
            set reference [yards::netlist::read $cdl $cell]
            set mapped [map_cdl $reference]
            set nets [cdl_nets $reference]
            set work [dict get $paths work]
            set mappedPath [yards::netlist::write $mapped [file join $work reference.spice] \
                "[file tail $cdl], models named as in the extracted netlist"]
            set layouts [dict create lvs [dict get $paths lvs]]
            foreach style {c rc} {
                set merged [yards::netlist::merge [yards::netlist::read [dict get $paths $style] $cell]]
                dict set layouts $style [yards::netlist::write $merged \
                    [file join $work $style $cell.merged.spice] \
                    "style $style netlist, nodes joined only through its resistors"]
            }
            dict for {run layout} $layouts {
                lappend tasks [netgen_task [file join $work $run] $cell $mappedPath $layout $setup $nets]
                lappend owners $cell $run
            }
            dict set cases $cell nets $nets
            dict set cases $cell devices [llength [yards::netlist::devices \
                [yards::netlist::read [dict get $paths lvs] $cell]]]
        } message]} {
            dict set failures $cell [strip_prefix $message]
        }
    }

    # netgen
    set codes [run_all $tasks $jobs]
    foreach {cell run} $owners task $tasks code $codes {
        if {[dict exists $failures $cell]} {
            continue
        }
        if {[catch {verdict [dict get $task report] $code} verdict]} {
            dict set failures $cell [strip_prefix $verdict]
        } elseif {![dict get $verdict match]} {
            set what [expr {$run eq "lvs" ? "LVS netlist" : "style $run netlist"}]
            dict set failures $cell "$what does not match the CDL: [dict get $verdict difference]"
        }
    }

    # outputs of the cells that passed
    set result [dict create]
    foreach cell $cells {
        if {[dict exists $failures $cell]} {
            clear $out $cell
            continue
        }
        set paths [dict get $cases $cell]
        set work [dict get $paths work]
        if {[catch {
            set names [read_names [file join $work lvs names.txt] [dict get $paths nets] $cell]
            set written [dict create \
                lvs [file join $out $cell.lvs.spice] \
                c [file join $out $cell.c.spice] \
                rc [file join $out $cell.rc.spice] \
                spice [file join $out $cell.spice] \
                report [file join $out $cell.lvs.txt] \
                names [file join $out $cell.names]]
            file mkdir $out
            foreach style {lvs c rc} {
                yards::write_file [dict get $written $style] [canonical [yards::read_file [dict get $paths $style]]]
            }
            file copy -force [dict get $written $simulated] [dict get $written spice]
            file copy -force [file join $work lvs report.txt] [dict get $written report]
            yards::write_file [dict get $written names] $names
        } message]} {
            clear $out $cell
            dict set failures $cell [strip_prefix $message]
            continue
        }
        dict set result $cell $written
        yards::log "[yards::kit::short_name $cell]: [dict get $paths devices] devices,\
            Netgen match for the LVS, c and rc netlists, style $simulated simulated;\
            [join [lmap key {spice lvs c rc report names} {dict get $written $key}] {, }]"
    }

    if {[dict size $failures]} {
        set lines {}
        set failed {}
        foreach cell $cells {
            if {[dict exists $failures $cell]} {
                lappend failed [yards::kit::short_name $cell]
                lappend lines "[yards::kit::short_name $cell]: [dict get $failures $cell]"
            }
        }
        yards::fail "extraction failed for [join $failed {, }] (no netlist written):\n[join $lines \n]"
    }
    return $result
}

# Magic writes coupling capacitors in hash order, which changes from run to run, so they are
# sorted and renumbered to keep the netlist text, and with it the cache key, repeatable
proc yards::extract::canonical {text} {
    set lines [split $text \n]
    set first -1
    set capacitors {}
    set others {}
    foreach line $lines {
        if {[regexp {^[Cc]\S*\s+(.*)$} $line -> body]} {
            if {$first < 0} {
                set first [llength $others]
            }
            lappend capacitors $body
        } else {
            lappend others $line
        }
    }
    if {$first < 0} {
        return $text
    }
    set sorted {}
    set number 0
    foreach body [lsort $capacitors] {
        lappend sorted "C$number $body"
        incr number
    }
    return [join [linsert $others $first {*}$sorted] \n]
}

proc yards::extract::template {name} {
    return [yards::read_file [file join [yards::home] templates $name]]
}

proc yards::extract::strip_prefix {message} {
    regsub {^yards: } $message {} message
    return $message
}

proc yards::extract::clear {out cell} {
    foreach suffix {.lvs.spice .c.spice .rc.spice .spice .lvs.txt .names .extract.json} {
        file delete -force [file join $out $cell$suffix]
    }
}

# magic reports most problems on its log and still exits 0, so every
# netlist is checked for the cell, its devices and its parasitics
proc yards::extract::check_magic {cell paths code} {
    set log [file join [dict get $paths work] magic magic.log]
    if {$code != 0} {
        yards::fail "Magic exited with status $code (log $log)"
    }
    set text [yards::read_file $log]
    if {![string match "*Cell $cell read from path*" $text]} {
        yards::fail "Magic did not read the layout of $cell (log $log)"
    }
    foreach pattern {{Cannot read extract file} {Error} {No such file}} {
        if {[string first $pattern $text] >= 0} {
            yards::fail "Magic reported '$pattern' (log $log)"
        }
    }
    foreach style {lvs c rc} {
        if {![file exists [dict get $paths $style]]} {
            yards::fail "Magic wrote no $style netlist (log $log)"
        }
        set netlist [yards::netlist::read [dict get $paths $style] $cell]
        set counts [dict create]
        foreach kind {device resistor capacitor instance} {
            dict set counts $kind [llength [yards::netlist::elements $netlist $kind]]
        }
        set expected [dict get {lvs {0 0} c {0 1} rc {1 1}} $style]
        lassign $expected resistors capacitors
        if {[dict get $counts device] == 0} {
            yards::fail "the $style netlist [dict get $paths $style] holds no device"
        }
        if {[dict get $counts instance]} {
            yards::fail "the $style netlist [dict get $paths $style] holds subcircuit instances"
        }
        if {([dict get $counts resistor] > 0) != $resistors} {
            yards::fail "the $style netlist [dict get $paths $style] has [dict get $counts resistor] resistors"
        }
        if {([dict get $counts capacitor] > 0) != $capacitors} {
            yards::fail "the $style netlist [dict get $paths $style] has [dict get $counts capacitor] capacitors"
        }
    }
}

# the kit CDL has M lines with bare model names and magic writes X lines
# with sky130_fd_pr__ names; the netgen setup permutes pins 1 and 3 of
# the X form only, so the CDL devices become X lines too
proc yards::extract::map_cdl {netlist} {
    set elements {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "device"} {
            set model [dict get $element model]
            if {![string match sky130_fd_pr__* $model]} {
                dict set element model sky130_fd_pr__$model
            }
            if {[string toupper [string index [dict get $element name] 0]] ne "X"} {
                dict set element name X[dict get $element name]
            }
        } elseif {[dict get $element kind] ne "instance"} {
            yards::fail "CDL subcircuit [dict get $netlist name] holds [dict get $element kind]\
                [dict get $element name], which the comparison does not map"
        }
        lappend elements $element
    }
    if {![llength $elements]} {
        yards::fail "CDL subcircuit [dict get $netlist name] holds no device"
    }
    dict set netlist elements $elements
    return $netlist
}

# ports in their order, then internal nets
proc yards::extract::cdl_nets {netlist} {
    set ports [dict get $netlist ports]
    set internal {}
    foreach node [yards::netlist::nodes $netlist] {
        if {$node ni $ports} {
            lappend internal $node
        }
    }
    return [concat $ports [lsort -dictionary $internal]]
}

proc yards::extract::netgen_task {work cell reference layout setup nets} {
    file mkdir $work
    set report [file join $work report.txt]
    yards::write_file [file join $work lvs.tcl] [string map [list \
        @CDL@ [list $reference] @CELL@ [list $cell] @LAYOUT@ [list $layout] \
        @SETUP@ [list $setup] @REPORT@ [list $report] \
        @NAMES@ [list [file join $work names.txt]] @NETS@ $nets] \
        [template lvs.tcl]]
    return [dict create dir $work log [file join $work netgen.log] report $report \
        command [list netgen -batch source lvs.tcl]]
}

# compare one netlist file with a cell's CDL subcircuit
proc yards::extract::check_netlist {args} {
    set options [yards::options {-netlist "" -cdl "" -cell "" -work ""} $args]
    dict with options {}
    foreach key {-netlist -cell -work} {
        if {[set $key] eq ""} {
            yards::fail "check_netlist needs $key"
        }
    }
    if {[auto_execok netgen] eq ""} {
        yards::fail "netgen is not on PATH, so no netlist can be compared"
    }
    if {${-cdl} eq ""} {
        set -cdl [yards::kit::record cdl]
    }
    set cell [yards::kit::full_name ${-cell}]
    set work [file normalize ${-work}]
    file delete -force $work
    file mkdir $work
    set reference [yards::netlist::read [file normalize ${-cdl}] $cell]
    set mappedPath [yards::netlist::write [map_cdl $reference] [file join $work reference.spice]]
    yards::netlist::read ${-netlist} $cell
    set task [netgen_task $work $cell $mappedPath [file normalize ${-netlist}] \
        [yards::kit::record netgen_setup] [cdl_nets $reference]]
    set code [run_all [list $task] 1]
    set verdict [verdict [dict get $task report] [lindex $code 0]]
    dict set verdict report [dict get $task report]
    return $verdict
}

# verdict of one Netgen report: match 0 or 1 and the first difference
proc yards::extract::verdict {report code} {
    if {$code != 0} {
        yards::fail "Netgen exited with status $code (report $report)"
    }
    if {![file exists $report]} {
        yards::fail "Netgen wrote no report at $report"
    }
    set text [yards::read_file $report]
    if {![regexp {Final result: ([^\n]*)} $text -> final]} {
        yards::fail "Netgen report $report has no final result"
    }
    set match [expr {[regexp {^Circuits match (uniquely|correctly)\.} $final]
        && [string first "Property errors were found" $text] < 0
        && [string first "Netlists do not match" $text] < 0}]
    set difference ""
    if {!$match} {
        set difference [first_difference $text]
    }
    return [dict create match $match final $final difference $difference]
}

# netgen compares the top cell last, so its summary is the last one
proc yards::extract::first_difference {text} {
    set start [string last "Subcircuit summary:" $text]
    if {$start < 0} {
        set start 0
    }
    set lines [split [string range $text $start end] \n]
    set index 0
    foreach line $lines {
        if {[string match "* vs. *:" $line]} {
            set detail [string trim [lindex $lines [expr {$index + 1}]]]
            set detail [string map {circuit1: CDL: circuit2: layout:} $detail]
            return "[string trim $line] [regsub -all {\s+} $detail { }]"
        }
        incr index
    }
    foreach line $lines {
        if {[string first "**Mismatch**" $line] >= 0 || [string first "(no matching" $line] >= 0} {
            set cells [split $line |]
            if {[llength $cells] == 2} {
                lassign $cells left right
                set left [regsub -all {\s+} [string trim [string map {**Mismatch** ""} $left]] { }]
                set right [regsub -all {\s+} [string trim [string map {**Mismatch** ""} $right]] { }]
                return "CDL '$left', layout '$right'"
            }
            return [string trim $line]
        }
    }
    if {[regexp {Final result: ([^\n]*)} $text -> final]} {
        return [string trim $final]
    }
    return "no difference named in the report"
}

proc yards::extract::read_names {path nets cell} {
    set text [yards::read_file $path]
    set lines {}
    set seen {}
    foreach line [split [string trim $text] \n] {
        if {[catch {lassign $line net layout}] || [llength $line] != 2} {
            yards::fail "unparsed line '$line' in $path"
        }
        if {$layout eq "?"} {
            yards::fail "Netgen matched no layout net to CDL net $net"
        }
        lappend seen $net
        lappend lines "$net $layout"
    }
    foreach net $nets {
        if {$net ni $seen} {
            yards::fail "Netgen's node matching in $path misses CDL net $net"
        }
    }
    return "[join $lines \n]\n"
}

# at most jobs commands at a time, each in its own folder and with its own
# log; exit codes come back in task order
proc yards::extract::run_all {tasks jobs} {
    variable finished
    set finished {}
    set total [llength $tasks]
    set codes [lrepeat $total ""]
    set next 0
    set active 0
    while {$next < $total || $active > 0} {
        while {$active < $jobs && $next < $total} {
            start $next [lindex $tasks $next]
            incr next
            incr active
        }
        while {![llength $finished]} {
            vwait ::yards::extract::finished
        }
        foreach entry $finished {
            lassign $entry index code
            lset codes $index $code
            incr active -1
        }
        set finished {}
    }
    return $codes
}

proc yards::extract::start {index task} {
    variable logs
    set here [pwd]
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [yards::kit::record pdk_root]
    cd [dict get $task dir]
    try {
        set channel [open |[list {*}[dict get $task command] < /dev/null 2>@1] r]
    } finally {
        cd $here
        if {$saved eq ""} {
            unset -nocomplain ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $saved
        }
    }
    set logs($channel) [open [dict get $task log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list yards::extract::collect $index $channel]
}

proc yards::extract::collect {index channel} {
    variable logs
    variable finished
    puts -nonewline $logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($channel)
    unset logs($channel)
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } elseif {[lindex $error 0] eq "CHILDKILLED"} {
            set code "killed by [lindex $error 2]"
        } else {
            set code $message
        }
    }
    lappend finished [list $index $code]
}
