namespace eval yards::char {
    variable cells {o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8 inv_1 nand2_1}
    # disable pull to the opposite rail, ohms
    variable pull_resistance 10000
    variable deck_points 50
    # sample count from which the second method and the estimator check are judged
    variable judged_samples 50
    # write_lvf's default input, the last -out of characterize, else the build folder's lib
    variable out ""
}

proc yards::characterize {args} {
    set options [yards::options [dict create \
        -cells "" -mc 100 -seed 11 -points full -out [yards::build_dir lib] -jobs 0 -netlists "" \
        -style $::yards::state(style) -refine 2 -launcher "" -corner "" -records ""] $args]
    dict with options {}

    # options before any simulation
    if {![string is integer -strict ${-mc}] || ${-mc} < 0} {
        yards::fail "-mc takes a sample count, not '${-mc}'"
    }
    if {${-mc} == 1} {
        yards::fail "-mc 1 gives no spread: use 0 for nominal tables only, or two samples or more"
    }
    if {![string is integer -strict ${-seed}] || ${-seed} < 0} {
        yards::fail "-seed takes a whole number, not '${-seed}'"
    }
    if {${-points} ni {ci full}} {
        yards::fail "-points must be ci or full, not '${-points}'"
    }
    if {${-style} ni {c rc plain}} {
        yards::fail "-style must be c, rc or plain, not '${-style}'"
    }
    if {${-style} eq "plain" && ${-mc} != 0} {
        yards::fail "-style plain gives nominal tables only: use -mc 0, not ${-mc}"
    }
    if {![string is integer -strict ${-refine}] || ${-refine} < 0 || ${-refine} > 2} {
        yards::fail "-refine takes 0, 1 or 2 rounds, not '${-refine}'"
    }
    set jobs [yards::jobs ${-jobs}]
    if {${-launcher} ne "" && [auto_execok [lindex ${-launcher} 0]] eq ""} {
        yards::fail "-launcher: [lindex ${-launcher} 0] is not a command on PATH"
    }
    if {${-corner} ne ""} {
        yards::kit::parse_corner ${-corner}
    }
    if {${-records} eq ""} {
        set -records [yards::build_dir char]
    }
    foreach {option path} [list -out ${-out} -records ${-records}] {
        if {[file exists $path] && ![file isdirectory $path]} {
            yards::fail "$option $path is a file, not a folder"
        }
    }
    if {${-cells} eq ""} {
        set -cells [yards::char::default_cells]
    }
    if {${-netlists} eq ""} {
        set -netlists [yards::build_dir [expr {${-style} eq "plain" ? "plain" : "extract"}]]
    }
    set netlists {}
    foreach cell ${-cells} {
        set full [yards::kit::full_name $cell]
        if {[dict get [yards::kit::cell $full] sequential]} {
            yards::fail "[yards::kit::short_name $full] is a sequential cell, and sequential cells are not characterised yet (signoff/pending row statement:flip_flop_arcs)"
        }
        set netlist [file join ${-netlists} $full.${-style}.spice]
        if {![file exists $netlist]} {
            yards::fail "no ${-style} netlist for [yards::kit::short_name $full] at $netlist: run [expr {${-style} eq "plain" ? "yards::plain::netlists" : "yards::extract"}] first"
        }
        dict set netlists $full $netlist
    }
    set before [yards::kit::record corner]
    if {${-corner} ne "" && ${-corner} ne $before} {
        yards::load_kit -pdk [yards::kit::record pdk] -lib [yards::kit::record lib] -corner ${-corner}
    }
    set ::yards::state(style) ${-style}
    set ::yards::char::out ${-out}
    set corner [yards::kit::record corner]

    # a failed run restores the session's corner
    foreach key {-records -out -refine -launcher -mc -seed -points} {
        dict set options $key [set $key]
    }
    yards::runner::claim
    try {
        if {${-mc} > 0} {
            yards::char::sample_floor $netlists ${-mc}
        }
        return [yards::char::run_cells $netlists $options $jobs $corner]
    } on error {message options} {
        if {$corner ne $before} {
            yards::load_kit -pdk [yards::kit::record pdk] -lib [yards::kit::record lib] -corner $before
        }
        return -options $options $message
    } finally {
        yards::runner::release
    }
}

# The sigma fit takes one regressor per group of parallel transistors, and too few samples for
# them would fail only after every sample deck has run.
proc yards::char::sample_floor {netlists samples} {
    set short {}
    dict for {full netlist} $netlists {
        set regressors [llength [yards::mc::parallel_groups [yards::mc::devices $netlist]]]
        set least [yards::sigma::least_samples $regressors]
        if {$samples < $least} {
            lappend short [list [yards::kit::short_name $full] $least $regressors]
        }
    }
    if {[llength $short] == 0} {
        return
    }
    set short [lsort -integer -decreasing -index 1 [lsort -index 0 $short]]
    set needs [lmap entry $short {
        lassign $entry cell least regressors
        format "%s needs -mc %d at least for its %d regressors" $cell $least $regressors
    }]
    yards::fail "-mc $samples is too few for the sigma fit: [join $needs {; }] (a regressor is a group of\
        parallel transistors). Use -mc [lindex $short 0 1] or more, or -mc 0 for nominal tables only"
}

proc yards::char::run_cells {netlists options jobs corner} {
    dict with options {}
    set work {}
    dict for {full netlist} $netlists {
        dict set work $full [yards::char::prepare $full $netlist]
    }

    set work [yards::char::run_tables $work $jobs ${-launcher} ${-refine}]
    set work [yards::char::run_pins $work $jobs ${-launcher}]
    if {${-mc} > 0} {
        set work [yards::mc::run $work ${-mc} ${-seed} ${-points} $jobs ${-launcher}]
        if {${-mc} >= $::yards::char::judged_samples} {
            set work [yards::mc::offset_check $work $jobs ${-launcher}]
        } else {
            yards::log "second method and estimator check of sigma not judged: they need $::yards::char::judged_samples samples at least, not ${-mc}"
        }
    }
    dict for {full state} $work {
        dict set work $full checks [yards::char::sigma_checks $state ${-mc}]
    }

    set written {}
    dict for {full state} $work {
        set path [file join ${-records} $corner $full.json]
        yards::write_file $path [yards::char::record_json $state]
        lappend written $path
        set missing [dict get $state missing]
        set count [llength [dict get $state groups]]
        yards::log "[yards::kit::short_name $full]: $count timing groups, [llength $missing] missing[expr {[llength $missing] ? ": [join $missing {; }]" : ""}]"
    }
    return $written
}

# what the record says of the sigma checks: judged with their figures, or not judged with the count
proc yards::char::sigma_checks {state samples} {
    variable judged_samples
    if {[dict exists $state draws]} {
        set draws [dict create judged 1 samples $samples classes [dict get $state draws]]
    } else {
        set draws [dict create judged 0 samples $samples reason "no Monte Carlo draws: $samples samples"]
    }
    if {$samples < $judged_samples} {
        set reason "not judged: $samples samples, $judged_samples needed"
        return [dict create second_method [dict create judged 0 samples $samples reason $reason] \
            estimator [dict create judged 0 samples $samples reason $reason] draws $draws]
    }
    if {![dict exists $state estimator]} {
        yards::fail "[dict get $state short]: $samples samples but no estimator check was made"
    }
    set ratios {}
    set missed {}
    foreach group [dict get $state groups] {
        if {![dict exists $group sigma]} {
            continue
        }
        if {![dict exists $group sigma check ratio]} {
            yards::fail "[dict get $state short] [dict get $group name]: $samples samples but no second method was made"
        }
        dict for {name ratio} [dict get $group sigma check ratio] {
            dict lappend ratios $name $ratio
            if {[yards::mc::judge_ratio $ratio] ne ""} {
                lappend missed "[dict get $group name] $name"
            }
        }
    }
    set classes {}
    dict for {name list} $ratios {
        dict set classes $name [dict create least [tcl::mathfunc::min {*}$list] greatest [tcl::mathfunc::max {*}$list] \
            median [yards::study::median $list] entries [llength $list]]
    }
    return [dict create second_method [dict create judged 1 samples $samples classes $classes missed $missed] \
        estimator [dict create judged 1 samples $samples classes [dict get $state estimator]] draws $draws]
}

proc yards::char::default_cells {} {
    variable cells
    set extracted [glob -nocomplain -directory [yards::build_dir extract] -tails *.lvs.txt]
    set result {}
    foreach path $extracted {
        lappend result [string range $path 0 end-8]
    }
    if {[llength $result] == 0} {
        set result [lmap cell $cells {yards::kit::full_name $cell}]
    }
    return [lsort $result]
}

# working state of a cell
proc yards::char::prepare {full netlist} {
    set record [yards::kit::cell $full]
    set groups {}
    foreach group [yards::arcs::groups $full] {
        set related [dict get $group related_pin]
        set pin [dict get $group pin]
        set indexes [dict get $record pins $pin indexes]
        set type [dict get $group timing_type]
        if {![dict exists $indexes $related $type cell_rise]} {
            yards::fail "[dict get $record short]: the kit has no $type cell_rise index for $related to $pin"
        }
        lassign [dict get $indexes $related $type cell_rise] index1 index2
        dict set group index_1 $index1
        dict set group kit_index_1 $index1
        dict set group kit_index_2 $index2
        dict set group index_2 $index2
        dict set group missing ""
        lappend groups $group
    }
    return [dict create name $full short [dict get $record short] netlist $netlist \
        groups $groups measured {} missing {} notes {} pins {} leakage {} \
        cell_leakage_power ""]
}

# deck pieces
proc yards::char::node {pin} {
    return n_[string tolower $pin]
}

# one cell instance
proc yards::char::instance {full prefix} {
    set record [yards::kit::cell $full]
    set connections {}
    set sources {}
    set loads {}
    foreach port [yards::kit::ports $full] {
        if {[dict exists $record pg_pins $port]} {
            set type [dict get $record pg_pins $port pg_type]
            lappend connections [expr {$type in {primary_power nwell} ? "vpwr" : "vgnd"}]
            continue
        }
        if {![dict exists $record pins $port]} {
            yards::fail "[dict get $record short]: port $port is neither a pin nor a pg_pin of the kit cell"
        }
        set node $prefix[node $port]
        lappend connections $node
        if {[dict get $record pins $port direction] eq "input"} {
            lappend sources "v$node $node 0 pwl(0 0 1 0)"
        } else {
            # the load hangs on a 0 V source, so its charge is integrated on the supply's own time points
            lappend loads "vload$node $node load$node 0" "c$node load$node 0 1f"
            if {[dict get $record pins $port three_state] ne ""} {
                lappend loads "rpull$node $node pull$node 1e9" "vpull$node pull$node 0 0"
            }
        }
    }
    return [dict create connections $connections sources $sources loads $loads]
}

proc yards::char::deck_frame {full netlist} {
    set instance [instance $full ""]
    set connections [dict get $instance connections]
    set sources [dict get $instance sources]
    set loads [dict get $instance loads]
    return [dict create CELL $full CORNER [yards::kit::record corner] \
        MODELS [yards::decks::models_line [yards::kit::record section]] \
        NETLIST [file normalize $netlist] TEMP [yards::kit::record temp] \
        OPTIONS "nopage" VDD [yards::kit::record vdd] \
        SOURCES [join $sources \n] CONNECTIONS [join $connections " "] \
        LOADS [join $loads \n] STYLE $::yards::state(style)]
}

# Each edge runs as its own transient from the DC solution of the vector before it, because a
# stacked cell's inner nodes drain for about a microsecond after the opposite edge.
proc yards::char::timing {full group slew load {stretch 1}} {
    set record [yards::kit::cell $full]
    set ramp [yards::decks::ramp_time $slew]
    set pin [dict get $group pin]
    set maxLoad [dict get $record pins $pin max_capacitance]
    if {$maxLoad eq "" || $maxLoad <= 0} {
        set maxLoad [lindex [dict get $group index_2] end]
    }
    set settle [expr {$stretch * (0.3 + 4.0 * $load / $maxLoad)}]
    set start 0.05
    set stop [expr {$start + 2.0 * $ramp + $settle}]
    return [dict create ramp $ramp start $start second $stop stop $stop \
        from [expr {$start - 0.01}] to [expr {$stop - 0.001}]]
}

proc yards::char::point_block {full group state slew load tmax stretch id {divisions 20}} {
    set parts [point_parts $full $group $state $slew $load $tmax $stretch "" "" all $divisions]
    set step [yards::decks::number [expr {$tmax * 1e-9}]]
    set lines {}
    foreach phase [dict get $parts phases] {
        lappend lines {*}[dict get $phase alters]
        lappend lines "tran $step [yards::decks::number [expr {[dict get $phase stop] * 1e-9}]] 0 $step"
        lappend lines {*}[dict get $phase measures]
        lappend lines {*}[print_lines $id [dict get $phase names]]
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

# measures printed at full precision, because echo gives six digits and Monte Carlo samples
# that close would look equal
proc yards::char::print_lines {id names} {
    set lines [list "echo \"yards-point $id\""]
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"yards-point-end\""
    return $lines
}

# driven level of a three-state side state
proc yards::char::level_of {group stateIndex} {
    if {![dict exists $group levels]} {
        return ""
    }
    return [lindex [dict get $group levels] $stateIndex]
}

# tables of a group
proc yards::char::group_tables {group} {
    switch -- [dict get $group timing_type] {
        three_state_disable { return {cell_rise cell_fall} }
        default { return {cell_rise cell_fall rise_transition fall_transition} }
    }
}

# transitions that bound the step of a point
proc yards::char::step_times {group values load} {
    variable pull_resistance
    if {[dict get $group timing_type] eq "three_state_disable"} {
        set span [expr {([yards::kit::header slew_upper_threshold_pct_rise] - [yards::kit::header slew_lower_threshold_pct_rise]) / 100.0}]
        set move [expr {-log(0.9) * $pull_resistance * $load * 1e-3}]
        return [list [expr {$move * $span / [yards::kit::header slew_derate_from_library]}]]
    }
    set times {}
    foreach name {rise_transition fall_transition} {
        if {[dict exists $values $name] && [dict get $values $name] > 0} {
            lappend times [dict get $values $name]
        }
    }
    return $times
}

# enable and disable edges
proc yards::char::three_state_parts {full group state slew load tmax stretch prefix suffix {divisions 20}} {
    variable pull_resistance
    set record [yards::kit::cell $full]
    set vdd [yards::kit::record vdd]
    set related [dict get $group related_pin]
    set pin [dict get $group pin]
    set level [lindex [dict get $group levels] [lsearch -exact [dict get $group states] $state]]
    if {$level eq ""} {
        yards::fail "[dict get $record short] [dict get $group name]: side state {$state} is not one of the group"
    }
    set enable [expr {[dict get $group timing_type] eq "three_state_enable"}]
    set window [timing $full $group $slew $load $stretch]
    set start [dict get $window start]
    set ramp [dict get $window ramp]
    if {$enable} {
        set stop [dict get $window second]
    } else {
        set stop [expr {$start + 2.0 * $ramp + $stretch * (0.5 + 3.0 * $pull_resistance * $load * 1e-3)}]
    }
    set rising [expr {[dict get $group sense] eq "positive"}]
    set from [expr {$rising ? 0 : $vdd}]
    set to [expr {$rising ? $vdd : 0}]
    set lines {}
    foreach {name entry} [dict get $record pins] {
        if {[dict get $entry direction] ne "input"} {
            continue
        }
        if {$name eq $related} {
            set points [lmap value [list 0 $from {*}[yards::decks::ramp_points $from $to [expr {$start * 1e-9}] \
                [expr {$ramp * 1e-9}] $divisions] [expr {$stop * 1e-9}] $to] {yards::decks::number $value}]
        } else {
            set points [yards::decks::level [expr {[dict exists $state $name] && [dict get $state $name] ? $vdd : 0}]]
        }
        lappend lines "alter @v$prefix[node $name]\[pwl\] = \[ [join $points { }] \]"
    }
    set out $prefix[node $pin]
    lappend lines {*}[output_alters $full $prefix $pin $load [expr {$level ? 0 : $vdd}] \
        [expr {$enable ? 1e9 : $pull_resistance}]]

    set in $prefix[node $related]
    set inEdge [expr {$rising ? "rise" : "fall"}]
    set inLevel [expr {$vdd * [yards::kit::header input_threshold_pct_$inEdge] / 100.0}]
    set end [yards::decks::number [expr {($stop - 0.001) * 1e-9}]]
    set measures {}
    if {$enable} {
        set outEdge [expr {$level ? "rise" : "fall"}]
        set outLevel [expr {$vdd * [yards::kit::header output_threshold_pct_$outEdge] / 100.0}]
        set low [expr {$vdd * [yards::kit::header slew_lower_threshold_pct_$outEdge] / 100.0}]
        set high [expr {$vdd * [yards::kit::header slew_upper_threshold_pct_$outEdge] / 100.0}]
        lappend measures "meas tran d1$suffix trig v($in) val=$inLevel $inEdge=1 targ v($out) val=$outLevel $outEdge=1"
        if {$outEdge eq "rise"} {
            lappend measures "meas tran t1$suffix trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
        } else {
            lappend measures "meas tran t1$suffix trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
        }
        lappend measures "meas tran v1$suffix find v($out) at=$end"
        set names {d1 t1 v1}
    } else {
        # the output must move a tenth of the supply from the level it was driven to
        set outEdge [expr {$level ? "fall" : "rise"}]
        set move [expr {$level ? -0.1 * $vdd : 0.1 * $vdd}]
        set before [yards::decks::number [expr {($start - 0.001) * 1e-9}]]
        lappend measures "meas tran v0$suffix find v($out) at=$before" \
            "let m0$suffix = v0$suffix + $move" \
            "meas tran d1$suffix trig v($in) val=$inLevel $inEdge=1 targ v($out) val=\$&m0$suffix $outEdge=1"
        set names {d1 v0}
    }
    return [dict create alters $lines stop $stop measures $measures \
        names [lmap name $names {string cat $name $suffix}]]
}

# An alter holds for the rest of the deck, so every output gets its load and pull again at each
# point. Otherwise a point would keep the load of the previous point's output, and its result would
# depend on where the pass was cut into decks.
proc yards::char::output_alters {full prefix pin load {pull 0} {resistance 1e9}} {
    set record [yards::kit::cell $full]
    if {![dict exists $record pins $pin] || [dict get $record pins $pin direction] eq "input"} {
        yards::fail "[dict get $record short]: $pin is not an output of the cell"
    }
    set lines {}
    dict for {name entry} [dict get $record pins] {
        if {[dict get $entry direction] eq "input"} {
            continue
        }
        set node $prefix[node $name]
        set value [expr {$name eq $pin ? $load * 1e-12 : 1e-15}]
        lappend lines "alter c$node c = [yards::decks::number $value]"
        if {[dict get $entry three_state] eq ""} {
            continue
        }
        if {$name eq $pin} {
            lappend lines "alter vpull$node dc = $pull" "alter rpull$node r = $resistance"
        } else {
            lappend lines "alter vpull$node dc = 0" "alter rpull$node r = 1e9"
        }
    }
    return $lines
}

# one point, one transient an edge
proc yards::char::point_parts {full group state slew load tmax stretch prefix suffix kind {divisions 20}} {
    if {[dict get $group timing_type] ne "combinational"} {
        return [dict create phases [list [three_state_parts $full $group $state $slew $load $tmax $stretch $prefix $suffix $divisions]]]
    }
    set record [yards::kit::cell $full]
    set vdd [yards::kit::record vdd]
    set related [dict get $group related_pin]
    set pin [dict get $group pin]
    set window [timing $full $group $slew $load $stretch]
    set start [dict get $window start]
    set ramp [dict get $window ramp]
    set stop [dict get $window stop]
    set in $prefix[node $related]
    set out $prefix[node $pin]

    # side inputs and load
    set fixed {}
    foreach {name entry} [dict get $record pins] {
        if {[dict get $entry direction] ne "input" || $name eq $related} {
            continue
        }
        set level 0
        if {[dict exists $state $name]} {
            set level [expr {[dict get $state $name] ? $vdd : 0}]
        }
        lappend fixed "alter @v$prefix[node $name]\[pwl\] = \[ [join [yards::decks::level $level] { }] \]"
    }
    lappend fixed {*}[output_alters $full $prefix $pin $load]

    set outLevel(rise) [expr {$vdd * [yards::kit::header output_threshold_pct_rise] / 100.0}]
    set outLevel(fall) [expr {$vdd * [yards::kit::header output_threshold_pct_fall] / 100.0}]
    set low(rise) [expr {$vdd * [yards::kit::header slew_lower_threshold_pct_rise] / 100.0}]
    set high(rise) [expr {$vdd * [yards::kit::header slew_upper_threshold_pct_rise] / 100.0}]
    set low(fall) [expr {$vdd * [yards::kit::header slew_lower_threshold_pct_fall] / 100.0}]
    set high(fall) [expr {$vdd * [yards::kit::header slew_upper_threshold_pct_fall] / 100.0}]
    set positive [expr {[dict get $group sense] eq "positive"}]
    set from [yards::decks::number [expr {[dict get $window from] * 1e-9}]]
    set to [yards::decks::number [expr {[dict get $window to] * 1e-9}]]

    set phases {}
    foreach edge {1 2} inEdge {rise fall} v0 [list 0 $vdd] v1 [list $vdd 0] {
        set outEdge [expr {($edge == 1) == $positive ? "rise" : "fall"}]
        set inLevel [expr {$vdd * [yards::kit::header input_threshold_pct_$inEdge] / 100.0}]
        set points [lmap value [list 0 $v0 {*}[yards::decks::ramp_points $v0 $v1 [expr {$start * 1e-9}] \
            [expr {$ramp * 1e-9}] $divisions] [expr {$stop * 1e-9}] $v1] {yards::decks::number $value}]
        set lines [list "alter @v$in\[pwl\] = \[ [join $points { }] \]" {*}$fixed]

        set measures [list "meas tran d$edge$suffix trig v($in) val=$inLevel $inEdge=1 targ v($out) val=$outLevel($outEdge) $outEdge=1"]
        if {$outEdge eq "rise"} {
            lappend measures "meas tran t$edge$suffix trig v($out) val=$low(rise) rise=1 targ v($out) val=$high(rise) rise=1"
        } else {
            lappend measures "meas tran t$edge$suffix trig v($out) val=$high(fall) fall=1 targ v($out) val=$low(fall) fall=1"
        }
        if {$kind eq "all"} {
            # the settled supply current before the edge is the leakage of the vector that the
            # other edge ends in; the current at the window's end still charges a slow load
            lappend measures "meas tran q$edge$suffix integ i(vpwr) from=$from to=$to" \
                "meas tran i$edge$suffix find i(vpwr) at=$from" \
                "meas tran l$edge$suffix integ i(vload$out) from=$from to=$to"
        }
        lappend measures "meas tran v$edge$suffix find v($out) at=$to"
        if {$kind eq "all"} {
            lappend measures "meas tran g$edge$suffix integ i(vgnd) from=$from to=$to"
            set names [list d$edge t$edge q$edge i$edge l$edge v$edge g$edge]
        } else {
            set names [list d$edge t$edge v$edge]
        }
        lappend phases [dict create alters $lines stop $stop measures $measures \
            names [lmap name $names {string cat $name $suffix}]]
    }
    return [dict create phases $phases]
}

# The fine step holds over the whole transient, because a coarser step between the ramp and the
# output edge missed current peaks of internal nodes that the energy tables integrate.
proc yards::char::step_for {slew transitions} {
    set span [expr {([yards::kit::header slew_upper_threshold_pct_rise] - [yards::kit::header slew_lower_threshold_pct_rise]) / 100.0}]
    set derate [yards::kit::header slew_derate_from_library]
    if {[llength $transitions] == 0} {
        yards::fail "step rule: no expected output transition at slew $slew"
    }
    set shortest [yards::decks::ramp_time $slew]
    foreach transition $transitions {
        if {![string is double -strict $transition] || $transition <= 0} {
            yards::fail "step rule: transition '$transition' is not a positive number"
        }
        # a written transition is the threshold time over the derate, so back to full swing
        set shortest [expr {min($shortest, $transition * $derate / $span)}]
    }
    return [expr {$shortest / 20.0}]
}

# a group's halvings of the step rule, which every later deck of the group keeps
proc yards::char::step_level {group} {
    if {[dict exists $group step_level]} {
        return [dict get $group step_level]
    }
    return 0
}

proc yards::char::group_step {group slew transitions} {
    return [expr {[step_for $slew $transitions] / 2.0 ** [step_level $group]}]
}

proc yards::char::divisions {group} {
    return [expr {20 * 2 ** [step_level $group]}]
}

# coarse first step
proc yards::char::first_step {full group slew load stretch} {
    return [expr {[dict get [timing $full $group $slew $load $stretch] stop] / 200.0}]
}

# raw measures to library units
proc yards::char::convert {full group slew load stretch raw {kind all} {level ""}} {
    if {[dict get $group timing_type] ne "combinational"} {
        return [convert_three_state $group $slew $load $raw $level]
    }
    set vdd [yards::kit::record vdd]
    set derate [yards::kit::header slew_derate_from_library]
    set names [expr {$kind eq "all" ? {d1 t1 q1 i1 l1 v1 g1 d2 t2 q2 i2 l2 v2 g2} : {d1 t1 v1 d2 t2 v2}}]
    foreach name $names {
        if {![dict exists $raw $name] || [dict get $raw $name] eq ""} {
            return [dict create failed "measure $name failed at slew $slew, load $load" retry 1]
        }
    }
    set window [timing $full $group $slew $load $stretch]
    set positive [expr {[dict get $group sense] eq "positive"}]
    set result [dict create failed ""]
    foreach edge {1 2} {
        set outEdge [expr {($edge == 1) == $positive ? "rise" : "fall"}]
        set level [dict get $raw v$edge]
        set target [expr {$outEdge eq "rise" ? $vdd : 0.0}]
        if {abs($level - $target) > 0.02 * $vdd} {
            return [dict create failed "output not settled after the $outEdge edge at slew $slew, load $load ([format %.3f $level] V)" retry 1]
        }
        dict set result cell_$outEdge [expr {[dict get $raw d$edge] * 1e9}]
        dict set result ${outEdge}_transition [expr {[dict get $raw t$edge] * 1e9 / $derate}]
        if {$kind ne "all"} {
            continue
        }
        # leakage of the vector this edge ends in, and on a rise the charge the load took
        set other [expr {3 - $edge}]
        set length [expr {[dict get $window to] - [dict get $window from]}]
        set charge [expr {-[dict get $raw q$edge] + [dict get $raw i$other] * $length * 1e-9}]
        if {$outEdge eq "rise"} {
            set charge [expr {$charge - [dict get $raw l$edge]}]
        }
        set energy [expr {$vdd * $charge * 1e12}]
        dict set result ${outEdge}_power $energy
        dict set result ${outEdge}_ground_charge [expr {[dict get $raw g$edge] * 1e12}]
    }
    return $result
}

proc yards::char::convert_three_state {group slew load raw level} {
    set vdd [yards::kit::record vdd]
    set derate [yards::kit::header slew_derate_from_library]
    set arc "[dict get $group related_pin] to [dict get $group pin] ([dict get $group timing_type])"
    if {$level ni {0 1}} {
        yards::fail "$arc: no driven level given for the point at slew $slew, load $load"
    }
    set enable [expr {[dict get $group timing_type] eq "three_state_enable"}]
    foreach name [expr {$enable ? {d1 t1 v1} : {v0 d1}}] {
        if {![dict exists $raw $name] || [dict get $raw $name] eq ""} {
            set what [expr {$enable ? "" : " (the output did not move a tenth of the supply)"}]
            return [dict create failed "$arc: measure $name failed at slew $slew, load $load$what" retry 1]
        }
    }
    set rail [expr {$level ? $vdd : 0.0}]
    if {$enable} {
        set edge [expr {$level ? "rise" : "fall"}]
        if {abs([dict get $raw v1] - $rail) > 0.02 * $vdd} {
            return [dict create failed "$arc: output not settled after the $edge edge at slew $slew, load $load ([format %.3f [dict get $raw v1]] V)" retry 1]
        }
        return [dict create failed "" cell_$edge [expr {[dict get $raw d1] * 1e9}] \
            ${edge}_transition [expr {[dict get $raw t1] * 1e9 / $derate}]]
    }
    set edge [expr {$level ? "fall" : "rise"}]
    # the pull resistor and the driver divide the supply, so a driven output sits a little off its rail
    if {abs([dict get $raw v0] - $rail) > 0.25 * $vdd} {
        return [dict create failed "$arc: output not driven to its level before the edge at slew $slew, load $load ([format %.3f [dict get $raw v0]] V)"]
    }
    return [dict create failed "" cell_$edge [expr {[dict get $raw d1] * 1e9}]]
}

# point keys
proc yards::char::point_key {group stateIndex slew load {variant ""}} {
    return [join [list [dict get $group name] $stateIndex [yards::grid::key $slew] [yards::grid::key $load] $variant] |]
}

# points of several cells, with reruns
# ranges of a list of COUNT points cut into decks of at most SIZE, as even as can be
proc yards::char::chunks {count size} {
    if {![string is integer -strict $count] || $count < 0 || ![string is integer -strict $size] || $size < 1} {
        yards::fail "cannot cut $count points into decks of $size"
    }
    if {$count == 0} {
        return {}
    }
    set decks [expr {($count + $size - 1) / $size}]
    set ranges {}
    for {set deck 0} {$deck < $decks} {incr deck} {
        lappend ranges [list [expr {$count * $deck / $decks}] [expr {$count * ($deck + 1) / $decks - 1}]]
    }
    return $ranges
}

# points of a pass over about two decks a worker, so no worker waits on one cell's deck, with at
# least deck_points in a deck, so that loading the models stays a small share of its time
proc yards::char::deck_size {total jobs} {
    variable deck_points
    return [expr {max($deck_points, ($total + 2 * $jobs - 1) / (2 * $jobs))}]
}

proc yards::char::simulate {work requests jobs launcher label} {
    set pending $requests
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set decks {}
        set plan {}
        set total 0
        dict for {full items} $pending {
            incr total [llength $items]
        }
        set size [deck_size $total [yards::jobs $jobs]]
        dict for {full items} $pending {
            if {[llength $items] == 0} {
                continue
            }
            set state [dict get $work $full]
            set frame [deck_frame $full [dict get $state netlist]]
            set blocks {}
            set ids {}
            set serial 0
            foreach item $items {
                lassign $item groupIndex stateIndex slew load variant tmax stretch
                set group [lindex [dict get $state groups] $groupIndex]
                set side [lindex [dict get $group states] $stateIndex]
                set id p[incr serial]
                # a halved step also halves the segments of the input ramp
                set level [expr {$variant eq "" ? 0 : [string range $variant 1 end]}]
                lappend blocks [point_block $full $group $side $slew $load $tmax $stretch $id \
                    [expr {[divisions $group] * 2 ** $level}]]
                lappend ids $id $item
            }
            set ranges [chunks [llength $blocks] $size]
            set part 0
            foreach range $ranges {
                lassign $range first last
                dict set frame POINTS [join [lrange $blocks $first $last] \n\n]
                dict set frame PASS "$label, attempt [expr {$attempt + 1}], part [expr {$part + 1}] of [llength $ranges]"
                set name [dict get $state short].$label.$attempt.$part
                lappend decks [yards::decks::make $name nominal.sp $frame [list [dict get $state netlist]]]
                dict set plan $name [dict create full $full ids [lrange $ids [expr {2 * $first}] [expr {2 * $last + 1}]]]
                incr part
            }
        }
        if {[llength $decks] == 0} {
            break
        }
        set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "$label decks"]
        set pending {}
        dict for {deckName entry} $plan {
            set full [dict get $entry full]
            set deckResults [dict get $results $deckName]
            set state [dict get $work $full]
            dict for {id item} [dict get $entry ids] {
                lassign $item groupIndex stateIndex slew load variant tmax stretch
                set group [lindex [dict get $state groups] $groupIndex]
                set raw {}
                if {[dict exists $deckResults $id]} {
                    set raw [dict get $deckResults $id]
                }
                set values [convert $full $group $slew $load $stretch $raw all [level_of $group $stateIndex]]
                set key [point_key $group $stateIndex $slew $load $variant]
                if {[dict get $values failed] ne "" && [dict exists $values retry] && $attempt < 3} {
                    # a window too short for a slow tail: the same point with a longer one
                    dict lappend pending $full [list $groupIndex $stateIndex $slew $load $variant $tmax [expr {$stretch * 3}]]
                    continue
                }
                if {[dict get $values failed] eq "" && $variant eq ""} {
                    set needed [group_step $group $slew [step_times $group $values $load]]
                    if {$tmax > 1.05 * $needed} {
                        dict lappend pending $full [list $groupIndex $stateIndex $slew $load $variant $needed $stretch]
                        continue
                    }
                }
                dict set values tmax $tmax
                dict set values stretch $stretch
                dict set state measured $key $values
            }
            dict set work $full $state
        }
    }
    dict for {full items} $pending {
        set state [dict get $work $full]
        foreach item $items {
            lassign $item groupIndex stateIndex slew load variant tmax stretch
            set group [lindex [dict get $state groups] $groupIndex]
            dict set state measured [point_key $group $stateIndex $slew $load $variant] \
                [dict create failed "no result within four attempts at slew $slew, load $load"]
        }
        dict set work $full $state
    }
    return $work
}

proc yards::char::measured {state group stateIndex slew load {variant ""}} {
    set key [point_key $group $stateIndex $slew $load $variant]
    if {![dict exists $state measured $key]} {
        return ""
    }
    return [dict get $state measured $key]
}

# requests for every side state
proc yards::char::requests_for {work pointsByGroup variant {scale 1.0}} {
    set requests {}
    dict for {full state} $work {
        set items {}
        set groupIndex 0
        foreach group [dict get $state groups] {
            set name [dict get $group name]
            if {[dict exists $pointsByGroup $full $name]} {
                foreach point [dict get $pointsByGroup $full $name] {
                    lassign $point slew load tmax stretch only
                    if {$stretch eq ""} {
                        set stretch 1
                    }
                    for {set stateIndex 0} {$stateIndex < [llength [dict get $group states]]} {incr stateIndex} {
                        if {[measured $state $group $stateIndex $slew $load $variant] ne ""} {
                            continue
                        }
                        if {[llength $only] > 0 && $stateIndex ni $only} {
                            continue
                        }
                        if {$tmax eq ""} {
                            set tmax [first_step $full $group $slew $load $stretch]
                        }
                        lappend items [list $groupIndex $stateIndex $slew $load $variant [expr {$tmax * $scale}] $stretch]
                    }
                }
            }
            incr groupIndex
        }
        dict set requests $full $items
    }
    return $requests
}

# slowest side state at one point
proc yards::char::slowest {state group slew load {variant ""} {partial 0}} {
    set result [dict create failed ""]
    foreach edge {rise fall} {
        set best ""
        for {set stateIndex 0} {$stateIndex < [llength [dict get $group states]]} {incr stateIndex} {
            set values [measured $state $group $stateIndex $slew $load $variant]
            if {$values eq "" && $partial} {
                continue
            }
            if {$values eq ""} {
                return [dict create failed "no result at slew $slew, load $load"]
            }
            if {[dict get $values failed] ne ""} {
                return $values
            }
            # a three-state side state drives one level, so it gives one output edge only
            if {![dict exists $values cell_$edge]} {
                continue
            }
            set delay [dict get $values cell_$edge]
            if {![string is double -strict $delay] || $delay != $delay} {
                return [dict create failed "cell_$edge '$delay' is not a number at slew $slew, load $load"]
            }
            if {$best eq "" || [dict get $values cell_$edge] > [dict get $best cell_$edge]} {
                set best $values
                set bestIndex $stateIndex
            }
        }
        if {$best eq ""} {
            return [dict create failed "no side state gives an output $edge at slew $slew, load $load"]
        }
        foreach name [list cell_$edge ${edge}_transition ${edge}_power tmax stretch] {
            if {[dict exists $best $name]} {
                dict set result $name [dict get $best $name]
            }
        }
        dict set result state_$edge $bestIndex
    }
    # the smallest step and longest window of the point's side states serve every rerun of it
    for {set stateIndex 0} {$stateIndex < [llength [dict get $group states]]} {incr stateIndex} {
        set values [measured $state $group $stateIndex $slew $load $variant]
        if {$values eq ""} {
            continue
        }
        dict set result tmax [expr {min([dict get $result tmax], [dict get $values tmax])}]
        dict set result stretch [expr {max([dict get $result stretch], [dict get $values stretch])}]
    }
    return $result
}

proc yards::char::pick_slowest {candidates edge} {
    set best ""
    foreach values $candidates {
        if {$best eq "" || [dict get $values cell_$edge] > [dict get $best cell_$edge]} {
            set best $values
        }
    }
    return $best
}

proc yards::char::table {state group name} {
    set rows {}
    foreach slew [dict get $group index_1] {
        set row {}
        foreach load [dict get $group index_2] {
            set values [slowest $state $group $slew $load]
            if {[dict get $values failed] ne ""} {
                return -code error [dict get $values failed]
            }
            lappend row [dict get $values $name]
        }
        lappend rows $row
    }
    return $rows
}

# step from measured neighbours
proc yards::char::expected_step {state group slew load} {
    set transitions {}
    foreach s [dict get $group index_1] {
        if {$s > 2.5 * $slew || $s < $slew / 2.5} {
            continue
        }
        foreach l [dict get $group index_2] {
            if {$l > $load * 1.0000001} {
                continue
            }
            set values [slowest $state $group $s $l]
            if {[dict get $values failed] eq ""} {
                lappend transitions {*}[step_times $group $values $load]
            }
        }
    }
    if {[llength $transitions] == 0} {
        return ""
    }
    return [group_step $group $slew $transitions]
}

# side states slowest at given points
proc yards::char::candidates {state group points} {
    set result {}
    foreach {slew load} $points {
        set values [slowest $state $group $slew $load]
        if {[dict get $values failed] ne ""} {
            continue
        }
        foreach edge {rise fall} {
            if {[dict exists $values state_$edge] && [dict get $values state_$edge] ni $result} {
                lappend result [dict get $values state_$edge]
            }
        }
    }
    return [lsort -integer $result]
}

# window stretch from neighbours
proc yards::char::expected_stretch {state group slew load} {
    set stretch 1
    foreach s [dict get $group index_1] {
        foreach l [dict get $group index_2] {
            if {$l < $load / 3.0 || $l > $load * 3.0} {
                continue
            }
            set values [slowest $state $group $s $l]
            if {[dict get $values failed] eq ""} {
                set stretch [expr {max($stretch, [dict get $values stretch])}]
            }
        }
    }
    return $stretch
}

proc yards::char::group_failure {state group} {
    foreach slew [dict get $group index_1] {
        foreach load [dict get $group index_2] {
            set values [slowest $state $group $slew $load]
            if {[dict get $values failed] ne ""} {
                return "[dict get $group related_pin] to [dict get $group pin] ([dict get $group sense]): [dict get $values failed]"
            }
        }
    }
    return ""
}

# A side state leaves the full grid only where, at all five screening points and for both edges,
# its delay and its transition lie below the slowest state's by more than 0.2 ps or 0.5 %,
# whichever is larger. A sign that holds at the four corners of a bilinear patch holds inside it,
# and the middle point checks for curvature.
proc yards::char::screen_states {values} {
    set count [llength $values]
    if {$count == 0} {
        yards::fail "side-state screening needs at least one state"
    }
    set points [llength [lindex $values 0]]
    set state 0
    foreach list $values {
        if {[llength $list] != $points || $points == 0} {
            yards::fail "side-state screening needs every state at the same points"
        }
        set point 0
        foreach entry $list {
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                if {[catch {dict get $entry $name} value] || ![string is double -strict $value]} {
                    yards::fail "side-state screening: state $state has no $name at point $point"
                }
            }
            incr point
        }
        incr state
    }
    set kept {}
    for {set state 0} {$state < $count} {incr state} {
        set below 1
        for {set point 0} {$point < $points && $below} {incr point} {
            foreach edge {rise fall} {
                set slowest ""
                for {set other 0} {$other < $count} {incr other} {
                    set entry [lindex $values $other $point]
                    if {$slowest eq "" || [dict get $entry cell_$edge] > [dict get $slowest cell_$edge]} {
                        set slowest $entry
                    }
                }
                set entry [lindex $values $state $point]
                foreach name [list cell_$edge ${edge}_transition] {
                    set top [dict get $slowest $name]
                    if {[dict get $entry $name] >= $top - max(0.0002, 0.005 * abs($top))} {
                        set below 0
                    }
                }
            }
        }
        if {!$below} {
            lappend kept $state
        }
    }
    return $kept
}

proc yards::char::screening_points {group} {
    set index1 [dict get $group kit_index_1]
    set index2 [dict get $group kit_index_2]
    set middle [list [lindex $index1 [expr {[llength $index1] / 2}]] [lindex $index2 [expr {[llength $index2] / 2}]]]
    return [list [lindex $index1 0] [lindex $index2 0] [lindex $index1 0] [lindex $index2 end] \
        [lindex $index1 end] [lindex $index2 0] [lindex $index1 end] [lindex $index2 end] {*}$middle]
}

# every side state at five points; the states that the full grid can do without are dropped, and
# the measured points of the others keep their new state numbers
proc yards::char::screen {work jobs launcher} {
    set points {}
    dict for {full state} $work {
        foreach group [dict get $state groups] {
            if {[dict get $group timing_type] ne "combinational" || [llength [dict get $group states]] < 2} {
                continue
            }
            dict set points $full [dict get $group name] [lmap {slew load} [screening_points $group] {list $slew $load ""}]
        }
    }
    if {[dict size $points] == 0} {
        return $work
    }
    set work [simulate $work [requests_for $work $points ""] $jobs $launcher screening]
    dict for {full state} $work {
        set groups {}
        foreach group [dict get $state groups] {
            if {![dict exists $points $full [dict get $group name]]} {
                lappend groups $group
                continue
            }
            set states [dict get $group states]
            set values {}
            set failed ""
            for {set index 0} {$index < [llength $states]} {incr index} {
                set list {}
                foreach {slew load} [screening_points $group] {
                    set entry [measured $state $group $index $slew $load]
                    if {$entry eq "" || [dict get $entry failed] ne ""} {
                        set failed "state [yards::arcs::when [lindex $states $index]] at slew $slew, load $load"
                    }
                    lappend list $entry
                }
                lappend values $list
            }
            set every {}
            for {set index 0} {$index < [llength $states]} {incr index} {
                lappend every $index
            }
            if {$failed ne ""} {
                # a failed screening point decides nothing, so every state stays for the grid to judge
                set kept $every
                yards::log "[dict get $state short] [dict get $group name]: screening kept every state, $failed failed"
            } else {
                set kept [screen_states $values]
            }
            set dropped [lmap index $every {expr {$index in $kept ? [continue] : $index}}]
            set keptWhen [lmap index $kept {yards::arcs::when [lindex $states $index]}]
            set droppedWhen [lmap index $dropped {yards::arcs::when [lindex $states $index]}]
            dict set group screening [dict create kept $keptWhen dropped $droppedWhen]
            yards::log "[dict get $state short] [dict get $group name]: screening keeps [llength $kept] of [llength $states] side states ([join $keptWhen {, }])[expr {[llength $dropped] ? ", drops [join $droppedWhen {, }]" : ""}]"

            # renumber the measured points of the kept states
            set renumber {}
            set new 0
            foreach index $kept {
                dict set renumber $index $new
                incr new
            }
            set measured {}
            dict for {key entry} [dict get $state measured] {
                set parts [split $key |]
                if {[lindex $parts 0] ne [dict get $group name]} {
                    dict set measured $key $entry
                } elseif {[dict exists $renumber [lindex $parts 1]]} {
                    dict set measured [join [lreplace $parts 1 1 [dict get $renumber [lindex $parts 1]]] |] $entry
                }
            }
            dict set state measured $measured
            dict set group states [lmap index $kept {lindex $states $index}]
            lappend groups $group
        }
        dict set state groups $groups
        dict set work $full $state
    }
    return $work
}

proc yards::char::run_tables {work jobs launcher rounds} {
    set work [screen $work $jobs $launcher]

    # kit grid
    set points {}
    dict for {full state} $work {
        foreach group [dict get $state groups] {
            set list {}
            foreach slew [dict get $group index_1] {
                foreach load [dict get $group index_2] {
                    lappend list [list $slew $load ""]
                }
            }
            dict set points $full [dict get $group name] $list
        }
    }
    set work [simulate $work [requests_for $work $points ""] $jobs $launcher grid]

    # step halving at the extreme corners, before refinement, so that refinement runs at the accepted step
    set corners {}
    dict for {full state} $work {
        foreach group [dict get $state groups] {
            if {[group_failure $state $group] eq ""} {
                dict set corners $full [dict get $group name] [extreme_corners $group]
            }
        }
    }
    lassign [accept_steps $work $corners $jobs $launcher] work steps

    # refinement
    for {set round 1} {$round <= $rounds} {incr round} {
        set points {}
        dict for {full state} $work {
            foreach group [dict get $state groups] {
                if {[group_failure $state $group] ne "" || [step_failed $steps $full $group]} {
                    continue
                }
                set index1 [dict get $group index_1]
                set index2 [dict get $group index_2]
                # a test point runs only the side states that were slowest at the grid points beside it
                set list {}
                set i 0
                foreach slew [yards::grid::midpoints $index1] {
                    foreach load $index2 {
                        set only [candidates $state $group [list [lindex $index1 $i] $load [lindex $index1 [expr {$i + 1}]] $load]]
                        lappend list [list $slew $load [expected_step $state $group $slew $load] [expected_stretch $state $group $slew $load] $only]
                    }
                    incr i
                }
                foreach slew $index1 {
                    set j 0
                    foreach load [yards::grid::midpoints $index2] {
                        set only [candidates $state $group [list $slew [lindex $index2 $j] $slew [lindex $index2 [expr {$j + 1}]]]]
                        lappend list [list $slew $load [expected_step $state $group $slew $load] [expected_stretch $state $group $slew $load] $only]
                        incr j
                    }
                }
                dict set points $full [dict get $group name] $list
            }
        }
        set work [simulate $work [requests_for $work $points ""] $jobs $launcher refine$round]

        set split 0
        set fill {}
        dict for {full state} $work {
            set groups {}
            foreach group [dict get $state groups] {
                if {[group_failure $state $group] ne "" || [step_failed $steps $full $group]} {
                    lappend groups $group
                    continue
                }
                set index1 [dict get $group index_1]
                set index2 [dict get $group index_2]
                set tables [group_tables $group]
                set values {}
                foreach name $tables {
                    dict set values $name [table $state $group $name]
                }
                set newSlews {}
                set newLoads {}
                foreach slew [yards::grid::midpoints $index1] {
                    foreach load $index2 {
                        set simulated [slowest $state $group $slew $load "" 1]
                        if {[dict get $simulated failed] ne ""} {
                            continue
                        }
                        foreach name $tables {
                            set guess [yards::grid::bilinear $index1 $index2 [dict get $values $name] $slew $load]
                            if {[yards::grid::misleads $guess [dict get $simulated $name]]} {
                                lappend newSlews $slew
                                break
                            }
                        }
                    }
                }
                foreach slew $index1 {
                    foreach load [yards::grid::midpoints $index2] {
                        set simulated [slowest $state $group $slew $load "" 1]
                        if {[dict get $simulated failed] ne ""} {
                            continue
                        }
                        foreach name $tables {
                            set guess [yards::grid::bilinear $index1 $index2 [dict get $values $name] $slew $load]
                            if {[yards::grid::misleads $guess [dict get $simulated $name]]} {
                                lappend newLoads $load
                                break
                            }
                        }
                    }
                }
                set newSlews [lsort -real -unique $newSlews]
                set newLoads [lsort -real -unique $newLoads]
                if {[llength $newSlews] || [llength $newLoads]} {
                    incr split [expr {[llength $newSlews] + [llength $newLoads]}]
                    dict set group index_1 [yards::grid::insert $index1 $newSlews]
                    dict set group index_2 [yards::grid::insert $index2 $newLoads]
                    set list {}
                    foreach slew [dict get $group index_1] {
                        foreach load [dict get $group index_2] {
                            lappend list [list $slew $load [expected_step $state $group $slew $load] [expected_stretch $state $group $slew $load]]
                        }
                    }
                    dict set fill $full [dict get $group name] $list
                    yards::log "[dict get $state short] [dict get $group name]: round $round adds slews {$newSlews} and loads {$newLoads}"
                }
                lappend groups $group
            }
            dict set state groups $groups
            dict set work $full $state
        }
        if {$split == 0} {
            break
        }
        set work [simulate $work [requests_for $work $fill ""] $jobs $launcher fill$round]
    }

    # verdict per group
    dict for {full state} $work {
        set groups {}
        set missing {}
        foreach group [dict get $state groups] {
            set failure [group_failure $state $group]
            if {$failure eq "" && [dict exists $steps $full [dict get $group name]]} {
                set outcome [dict get $steps $full [dict get $group name]]
                if {[lindex $outcome 0] eq "fail"} {
                    set failure "[dict get $group related_pin] to [dict get $group pin] ([dict get $group sense]): [lindex $outcome 1]"
                }
            }
            if {$failure eq ""} {
                set names [group_tables $group]
                if {[dict get $group timing_type] eq "combinational"} {
                    lappend names rise_power fall_power
                }
                foreach name $names {
                    dict set group $name [table $state $group $name]
                }
                foreach edge {rise fall} {
                    set rows {}
                    foreach slew [dict get $group index_1] {
                        set row {}
                        foreach load [dict get $group index_2] {
                            lappend row [dict get [slowest $state $group $slew $load] state_$edge]
                        }
                        lappend rows $row
                    }
                    dict set group state_$edge $rows
                }
            } else {
                lappend missing $failure
            }
            dict set group missing $failure
            lappend groups $group
        }
        dict set state groups $groups
        dict set state missing $missing
        dict set work $full $state
    }
    return $work
}

# Halve the step at the given points of each group up to three times, then simulate every measured
# point of a group again at the step that it accepted. Returns the work and each group's outcome.
proc yards::char::accept_steps {work corners jobs launcher} {
    set open {}
    dict for {full names} $corners {
        foreach name [dict keys $names] {
            dict set open $full $name 1
        }
    }
    set steps {}
    for {set level 1} {$level <= 3 && [dict size $open] > 0} {incr level} {
        set points {}
        dict for {full names} $open {
            set state [dict get $work $full]
            foreach group [dict get $state groups] {
                if {![dict exists $names [dict get $group name]]} {
                    continue
                }
                set list {}
                foreach {slew load} [dict get $corners $full [dict get $group name]] {
                    set values [slowest $state $group $slew $load]
                    lappend list [list $slew $load [expr {[dict get $values tmax] / 2.0 ** $level}] [dict get $values stretch]]
                }
                dict set points $full [dict get $group name] $list
            }
        }
        set work [simulate $work [requests_for $work $points h$level] $jobs $launcher halving$level]

        set still {}
        dict for {full names} $open {
            set state [dict get $work $full]
            foreach group [dict get $state groups] {
                set name [dict get $group name]
                if {![dict exists $names $name]} {
                    continue
                }
                set outcome [step_outcome $state $group $level [dict get $corners $full $name]]
                if {[lindex $outcome 0] eq "halve"} {
                    dict set still $full $name 1
                    yards::log "[dict get $state short] $name: [lindex $outcome 1], halving again"
                } else {
                    dict set steps $full $name $outcome
                }
            }
        }
        set open $still
    }

    # measured points at the accepted step
    set points {}
    dict for {full state} $work {
        set groups {}
        foreach group [dict get $state groups] {
            set name [dict get $group name]
            if {[dict exists $steps $full $name] && [lindex [dict get $steps $full $name] 0] eq "accept" \
                    && [lindex [dict get $steps $full $name] 1] > 0} {
                set level [lindex [dict get $steps $full $name] 1]
                set list {}
                foreach slew [dict get $group index_1] {
                    foreach load [dict get $group index_2] {
                        if {[dict get [slowest $state $group $slew $load] failed] ne ""} {
                            continue
                        }
                        set values [slowest $state $group $slew $load]
                        lappend list [list $slew $load [expr {[dict get $values tmax] / 2.0 ** $level}] [dict get $values stretch]]
                        for {set stateIndex 0} {$stateIndex < [llength [dict get $group states]]} {incr stateIndex} {
                            dict unset state measured [point_key $group $stateIndex $slew $load]
                        }
                    }
                }
                dict set group step_level $level
                dict set points $full $name $list
                yards::log "[dict get $state short] $name: step halved $level time(s), its points simulated again"
            }
            lappend groups $group
        }
        dict set state groups $groups
        dict set work $full $state
    }
    if {[dict size $points] > 0} {
        set work [simulate $work [requests_for $work $points ""] $jobs $launcher regrid]
    }

    return [list $work $steps]
}

proc yards::char::step_failed {steps full group} {
    set name [dict get $group name]
    return [expr {[dict exists $steps $full $name] && [lindex [dict get $steps $full $name] 0] eq "fail"}]
}

proc yards::char::step_check {full slew load coarse fine} {
    foreach name {cell_rise cell_fall} {
        set a [dict get $coarse $name]
        set b [dict get $fine $name]
        set bound [expr {max(0.0002, 0.005 * abs($b))}]
        if {abs($a - $b) > $bound} {
            return "step test: $name moves [format %.4f [expr {($a - $b) * 1000}]] ps at slew $slew, load $load when the step is halved (bound [format %.3f [expr {$bound * 1000}]] ps)"
        }
    }
    return ""
}

proc yards::char::extreme_corners {group} {
    set index1 [dict get $group index_1]
    set index2 [dict get $group index_2]
    return [list [lindex $index1 end] [lindex $index2 0] [lindex $index1 0] [lindex $index2 end]]
}

proc yards::char::variant_of {level} {
    return [expr {$level == 0 ? "" : "h$level"}]
}

# one halving at every test point
proc yards::char::step_outcome {state group level corners} {
    set verdicts {}
    foreach {slew load} $corners {
        set coarse [slowest $state $group $slew $load [variant_of [expr {$level - 1}]]]
        set fine [slowest $state $group $slew $load [variant_of $level]]
        foreach values [list $coarse $fine] {
            if {[dict get $values failed] ne ""} {
                return [list fail "step test run failed: [dict get $values failed]"]
            }
        }
        lappend verdicts [step_check [dict get $state name] $slew $load $coarse $fine]
    }
    return [step_decision $level $verdicts]
}

# accept, halve again, or fail
proc yards::char::step_decision {level verdicts} {
    if {![string is integer -strict $level] || $level < 1 || $level > 3} {
        yards::fail "step halving level '$level' is not 1, 2 or 3"
    }
    if {[llength $verdicts] == 0} {
        yards::fail "step halving at level $level judged no corner"
    }
    set moved [lsearch -all -inline -not -exact $verdicts ""]
    if {[llength $moved] == 0} {
        return [list accept [expr {$level - 1}]]
    }
    if {$level < 3} {
        return [list halve [lindex $moved 0]]
    }
    return [list fail "[lindex $moved 0], after three halvings"]
}

# pin capacitance and leakage
proc yards::char::run_pins {work jobs launcher} {
    if {[info commands ::yards::pins::capacitance_deck] eq ""} {
        yards::fail "pin capacitance and leakage code (pins.tcl) is not loaded"
    }
    set decks {}
    dict for {full state} $work {
        set netlist [dict get $state netlist]
        set short [dict get $state short]
        lappend decks [dict replace [yards::pins::capacitance_deck $full $netlist] name $short.pincap]
        lappend decks [dict replace [yards::pins::leakage_deck $full $netlist] name $short.leakage]
    }
    set results [yards::runner::run $decks -jobs $jobs -launcher $launcher -label "pin and leakage decks"]
    dict for {full state} $work {
        set short [dict get $state short]
        dict set state pins [yards::pins::capacitance_parse $full [dict get $results $short.pincap]]
        set leakage [yards::pins::leakage_parse $full [dict get $results $short.leakage]]
        dict set state leakage [dict get $leakage states]
        dict set state cell_leakage_power [dict get $leakage cell_leakage_power]
        dict set work $full $state
    }
    return $work
}

# one point of one arc
proc yards::char::measure_point {cell related pin slew load args} {
    set options [yards::options [dict create -netlists [yards::build_dir extract] -style $::yards::state(style) -jobs 1] $args]
    set full [yards::kit::full_name $cell]
    set netlist [file join [dict get $options -netlists] $full.[dict get $options -style].spice]
    if {![file exists $netlist]} {
        yards::fail "no netlist at $netlist"
    }
    set state [prepare $full $netlist]
    set groups {}
    foreach group [dict get $state groups] {
        if {[dict get $group related_pin] eq $related && [dict get $group pin] eq $pin} {
            dict set group index_1 [list $slew]
            dict set group index_2 [list $load]
            lappend groups $group
        }
    }
    if {[llength $groups] == 0} {
        yards::fail "[yards::kit::short_name $full] has no arc from $related to $pin"
    }
    dict set state groups $groups
    set work [dict create $full $state]
    set points {}
    foreach group $groups {
        dict set points $full [dict get $group name] [list [list $slew $load ""]]
    }
    set work [simulate $work [requests_for $work $points ""] [dict get $options -jobs] "" point]
    set state [dict get $work $full]
    set result {}
    foreach group $groups {
        set values [slowest $state $group $slew $load]
        if {[dict get $values failed] ne ""} {
            yards::fail "[yards::kit::short_name $full] $related to $pin: [dict get $values failed]"
        }
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {[dict exists $values $name]} {
                dict set result $name [dict get $values $name]
            }
        }
    }
    return $result
}

# record as JSON
proc yards::char::json_value {value} {
    if {[llength $value] > 1 || ([llength $value] == 1 && [llength [lindex $value 0]] > 1)} {
        return [json::write array {*}[lmap item $value {json_value $item}]]
    }
    if {$value ne "" && [string is double -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

proc yards::char::numbers_json {values} {
    if {[llength [lindex $values 0]] > 1} {
        return [json::write array {*}[lmap row $values {numbers_json $row}]]
    }
    return [json::write array {*}[lmap value $values {format %.7g $value}]]
}

proc yards::char::sigma_json {sigma} {
    set fields [list index_1 [numbers_json [dict get $sigma index_1]] \
        index_2 [numbers_json [dict get $sigma index_2]] \
        samples [dict get $sigma samples] seed [dict get $sigma seed] \
        mode [json::write string [dict get $sigma mode]]]
    dict for {name rows} [dict get $sigma tables] {
        lappend fields $name [numbers_json $rows]
    }
    foreach part {plain errors mean} {
        if {[dict exists $sigma $part]} {
            set tables {}
            dict for {name rows} [dict get $sigma $part] {
                lappend tables $name [numbers_json $rows]
            }
            lappend fields $part [json::write object {*}$tables]
        }
    }
    set check [dict get $sigma check]
    set checkFields [list slew [format %.7g [dict get $check slew]] load [format %.7g [dict get $check load]]]
    foreach part {sigma rss ratio} {
        if {[dict exists $check $part]} {
            set values {}
            dict for {name value} [dict get $check $part] {
                lappend values $name [format %.7g $value]
            }
            lappend checkFields $part [json::write object {*}$values]
        }
    }
    if {[dict exists $check devices]} {
        lappend checkFields devices [dict get $check devices]
    }
    lappend fields check [json::write object {*}$checkFields]
    return [json::write object {*}$fields]
}

proc yards::char::checks_json {checks} {
    set parts {}
    dict for {check fields} $checks {
        set items [list judged [expr {[dict get $fields judged] ? "true" : "false"}] samples [dict get $fields samples]]
        if {[dict exists $fields reason]} {
            lappend items reason [json::write string [dict get $fields reason]]
        }
        if {[dict exists $fields classes]} {
            set classes {}
            dict for {name figures} [dict get $fields classes] {
                set values {}
                dict for {key value} $figures {
                    lappend values $key [expr {[string is double -strict $value] ? [format %.7g $value] : [json::write string $value]}]
                }
                lappend classes $name [json::write object {*}$values]
            }
            lappend items classes [json::write object {*}$classes]
        }
        if {[dict exists $fields missed]} {
            lappend items missed [json::write array {*}[lmap item [dict get $fields missed] {json::write string $item}]]
        }
        lappend parts $check [json::write object {*}$items]
    }
    return [json::write object {*}$parts]
}

proc yards::char::record_json {state} {
    set groups {}
    foreach group [dict get $state groups] {
        set fields [list related_pin [json::write string [dict get $group related_pin]] \
            pin [json::write string [dict get $group pin]] \
            sense [json::write string [dict get $group sense]] \
            timing_sense [json::write string [dict get $group timing_sense]] \
            timing_type [json::write string [dict get $group timing_type]] \
            states [json::write array {*}[lmap side [dict get $group states] {json::write string [yards::arcs::when $side]}]] \
            missing [json::write string [dict get $group missing]] \
            step_level [step_level $group] \
            screening [json::write object {*}[expr {[dict exists $group screening] ? [list \
                kept [json::write array {*}[lmap when [dict get $group screening kept] {json::write string $when}]] \
                dropped [json::write array {*}[lmap when [dict get $group screening dropped] {json::write string $when}]]] : {}}]] \
            index_1 [numbers_json [dict get $group index_1]] \
            index_2 [numbers_json [dict get $group index_2]]]
        if {[dict get $group missing] eq ""} {
            foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power state_rise state_fall} {
                if {[dict exists $group $name]} {
                    lappend fields $name [numbers_json [dict get $group $name]]
                }
            }
            if {[dict exists $group sigma]} {
                lappend fields sigma [sigma_json [dict get $group sigma]]
            }
        }
        lappend groups [json::write object {*}$fields]
    }
    set pins {}
    dict for {pin values} [dict get $state pins] {
        set fields {}
        dict for {key value} $values {
            lappend fields $key [format %.7g $value]
        }
        lappend pins $pin [json::write object {*}$fields]
    }
    set leakage {}
    foreach entry [dict get $state leakage] {
        lappend leakage [json::write object when [json::write string [dict get $entry when]] \
            value [format %.7g [dict get $entry value]]]
    }
    return [json::write object \
        cell [json::write string [dict get $state name]] \
        corner [json::write string [yards::kit::record corner]] \
        style [json::write string $::yards::state(style)] \
        tolerance [json::write string $::yards::state(tolerance)] \
        netlist [json::write string [dict get $state netlist]] \
        simulator [json::write string [yards::runner::version_line]] \
        groups [json::write array {*}$groups] \
        pins [json::write object {*}$pins] \
        leakage [json::write array {*}$leakage] \
        cell_leakage_power [format %.7g [dict get $state cell_leakage_power]] \
        checks [checks_json [expr {[dict exists $state checks] ? [dict get $state checks] : [sigma_checks $state 0]}]] \
        missing [json::write array {*}[lmap item [dict get $state missing] {json::write string $item}]]]
}
